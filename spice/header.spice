* ==============================================================================
* header.spice    Periphery sleep header and gate driver
* ==============================================================================

.subckt header vddp hdr_n vdd vss

* gate driver on the always-on rail
* buf_8 for the 0.6 pF header gate
xdrv hdr_n vss vss vdd vdd gate sky130_fd_sc_hd__buf_8

* header, six fingers of 50 um
* L = 0.20 um because the 0.15 um pfet leaks about 56 nA/um at ff and 85 C,
* against 0.13 nA/um at 0.20 um; 300 um keeps the static drop near 10 mV at ss
xmp0 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmp1 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmp2 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmp3 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmp4 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmp5 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=7.25 as=7.25 pd=50.58 ps=50.58
.ends
