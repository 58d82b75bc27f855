* ==============================================================================
* sense_amp.spice    Single-ended cascoded-tail dynamic latch
* ==============================================================================

.subckt sense_amp hi_n lo_n rbl refn sae vcas vddp vss

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* wide switch so nearly all of the headroom is left to the cascode
xmtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* twenty times the bias diode, 300 to 400 uA over the corners
xmcas source vcas tail vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* 2 um2 a device for about 4 mV of pair offset sigma
xmin_hi drain_hi rbl  source vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin_lo drain_lo refn source vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
xmn_hi hi_n lo_n drain_hi vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_lo lo_n hi_n drain_lo vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_hi hi_n lo_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_lo lo_n hi_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
xmr_hi  hi_n     sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr_lo  lo_n     sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr_dhi drain_hi sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr_dlo drain_lo sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
