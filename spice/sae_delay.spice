* ==============================================================================
* sae_delay.spice    Current-starved sense enable delay
* ==============================================================================

.subckt sae_delay sae clkb rd vcas vddp vss

* ------------------------------------------------------------------------------
* Falling ramp
* ------------------------------------------------------------------------------
* The ramp is reset high while CLKB is low and discharged by a copy of the bias
* diode once CLKB rises, so its slope follows IBIAS rather than the process.

* restores the ramp well inside the low phase
xmreset ramp    clkb vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same geometry as the bias diode, about 10 uA
xmsink  ramp    vcas sink vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, so the sink keeps nearly all of the ramp as drain voltage
xmstart sink    clkb vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp capacitance, inverted down to the hold device threshold
xmramp  vss     ramp vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* PMOS mirror, on only while CLKB is high
* ------------------------------------------------------------------------------
xmpdiode pbias  pbias vddp  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsink  pbias  vcas  pfoot vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpfoot  pfoot  clkb  vss   vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Rising ramp
* ------------------------------------------------------------------------------
* A falling stage followed by a rising one cancels most of the shift of the
* switching thresholds with temperature.

xmpsrc   psrc   pbias vddp  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsw    rise   ramp  psrc  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the rising ramp low until the falling ramp reaches its threshold
xmnhold  rise   ramp  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS gate stays inverted over the low half of the rise
xmrise   vddp   rise  vddp  vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Gate and drive
* ------------------------------------------------------------------------------
* RD is valid long before the ramp trips, so no glitch reaches SAE
xgate   rise rd vss vss vddp vddp sae_n sky130_fd_sc_hd__nand2_1
* 16 amplifier tails and about 30 fF of wire
xdrive  sae_n   vss vss vddp vddp sae   merged_clkinv_8
.ends
