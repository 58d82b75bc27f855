* ==============================================================================
* ref_sample.spice    Reference sampler with dummy bitline load
* ==============================================================================

.subckt ref_sample refn pre_n vref vdd vss

* ------------------------------------------------------------------------------
* Sampling device
* ------------------------------------------------------------------------------
* Same geometry as the precharge device, so its overlap and drain match RBL.
* The n-well is tied to VDD, not VDDP, because VDDP collapses in sleep while
* VREF stays up, and a VDDP well would then forward-bias and back-power VDDP.
xmsample refn pre_n vref vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Dummy bitline
* ------------------------------------------------------------------------------
* read stacks of 16 cells, held off, drawn as in the bitcell
xra0   refn vss  rn0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb0   rn0   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra1   refn vss  rn1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb1   rn1   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra2   refn vss  rn2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb2   rn2   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra3   refn vss  rn3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb3   rn3   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra4   refn vss  rn4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb4   rn4   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra5   refn vss  rn5   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb5   rn5   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra6   refn vss  rn6   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb6   rn6   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra7   refn vss  rn7   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb7   rn7   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra8   refn vss  rn8   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb8   rn8   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra9   refn vss  rn9   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb9   rn9   vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra10  refn vss  rn10  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb10  rn10  vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra11  refn vss  rn11  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb11  rn11  vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra12  refn vss  rn12  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb12  rn12  vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra13  refn vss  rn13  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb13  rn13  vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra14  refn vss  rn14  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb14  rn14  vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra15  refn vss  rn15  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xrb15  rn15  vss  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0609 pd=0.72 ps=0.71
.ends
