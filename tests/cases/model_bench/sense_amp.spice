* ==============================================================================
* sense_amp.spice    Amplifier sizes for the offset test
* ==============================================================================

.subckt sense_amp hi_n lo_n rbl refn sae vcas vddp vss
xmtail tail   sae  vss  vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcas  source vcas tail vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin_hi drain_hi rbl  source vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin_lo drain_lo refn source vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_hi hi_n lo_n drain_hi vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_lo lo_n hi_n drain_lo vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_hi hi_n lo_n vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_lo lo_n hi_n vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_hi  hi_n     sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr_lo  lo_n     sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr_dhi drain_hi sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr_dlo drain_lo sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
