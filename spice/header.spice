* ==============================================================================
* header.spice    Periphery sleep header and gate driver
* ==============================================================================

.subckt header vddp hdr_n vdd vss

* ------------------------------------------------------------------------------
* Gate driver
* ------------------------------------------------------------------------------

* buf_2 turns the 1.3 pF header gate on in about 3 ns, so VDDP charges its
* 8 pF with a few mA of inrush on VDD rather than tens of mA.
xdrv hdr_n vss vss vdd vdd gate merged_buf_2

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------

* Eight fingers of 80 um. L = 0.2 um because the 0.15 um pfet leaks about
* 56 nA/um at ff and 85 C against 0.13 nA/um at 0.2 um. 640 um keeps the drop
* at 1 mA under 10 mV at ss, where 300 um gave 18 mV.
xmp0 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp1 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp4 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp5 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp6 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp7 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
