* ==============================================================================
* precharge.spice    Read-bitline precharge
* ==============================================================================

.subckt precharge rbl pre_n vddp
* wide enough to restore RBL within 5 ns at ss
* ref_sample copies this device, so the two must be resized together.
xmp rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
