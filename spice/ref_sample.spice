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
* The 16 held-off read stacks of a column are lumped into one stack of the
* same total width and drain area, because every kit device instance adds
* set-up time to each macro simulation.
xra    refn vss  rn    vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.008 pd=22.72 ps=11.52
xrb    rn   vss  vss   vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.008 as=0.9744 pd=11.52 ps=11.36
.ends
