* ==============================================================================
* sense_load.inc   15 amplifiers as one, for the column bench
* ==============================================================================
* Written by scripts/write_netlists.py. Edit the script, not this file.
* spice/sense_amp.spice with every device 15 times as wide in 15 fingers
.subckt sense_load hi_n lo_n rbl refn sae vcas vddp vss
xmtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=128.7 ps=128.7 nf=15
xmcas source vcas tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=308.7 ps=308.7 nf=15
xmin_hi drain_hi rbl source vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=128.7 ps=128.7 nf=15
xmin_lo drain_lo refn source vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=128.7 ps=128.7 nf=15
xmn_hi hi_n lo_n drain_hi vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=128.7 ps=128.7 nf=15
xmn_lo lo_n hi_n drain_lo vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=128.7 ps=128.7 nf=15
xmp_hi hi_n lo_n vddp vddp sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=68.7 ps=68.7 nf=15
xmp_lo lo_n hi_n vddp vddp sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=68.7 ps=68.7 nf=15
xmr_hi hi_n sae vddp vddp sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=23.7 ps=23.7 nf=15
xmr_lo lo_n sae vddp vddp sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=23.7 ps=23.7 nf=15
xmr_dhi drain_hi sae vddp vddp sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=23.7 ps=23.7 nf=15
xmr_dlo drain_lo sae vddp vddp sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=23.7 ps=23.7 nf=15
.ends
