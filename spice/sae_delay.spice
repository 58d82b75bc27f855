* ==============================================================================
* sae_delay.spice    Current-starved sense enable delay
* ==============================================================================

.subckt sae_delay sae clkb rd vcas vddp vss

* ------------------------------------------------------------------------------
* Starved ramp
* ------------------------------------------------------------------------------
* The ramp node is reset high while CLKB is low and discharged by a copy of the
* bias diode and its foot when CLKB rises, so the delay is set by IBIAS and the
* ramp capacitance rather than by the process.
xmreset ramp    clkb vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink  ramp    vcas sink vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstart sink    clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitance stays in inversion over the whole ramp
xmramp  vss     ramp vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=2.0
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Gate and drive
* ------------------------------------------------------------------------------
xtrip   ramp                vss vss vddp vddp fire sky130_fd_sc_hd__inv_1
xgate   fire rd             vss vss vddp vddp sae_n sky130_fd_sc_hd__nand2_1
xdrive  sae_n               vss vss vddp vddp sae  sky130_fd_sc_hd__clkinv_8
.ends
