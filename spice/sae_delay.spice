* ==============================================================================
* sae_delay.spice    Current-starved sense enable delay
* ==============================================================================

.subckt sae_delay sae clkb rd vcas vddp vss

* ------------------------------------------------------------------------------
* Falling ramp
* ------------------------------------------------------------------------------
* The ramp is reset high while CLKB is low and discharged by copies of the bias
* diode once CLKB rises, so its slope follows IBIAS rather than the process.
* Every mirror device is four repeated copies of its first size, which
* averages their own threshold mismatch and keeps the diode's geometry, so the
* delay still tracks over process and temperature.

* restores the ramp well inside the low phase, wide for the larger ramp
xmreset ramp    clkb vddp vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* same geometry as the bias diode, about 10 uA each
xmsink0 ramp    vcas sink vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink1 ramp    vcas sink vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink2 ramp    vcas sink vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink3 ramp    vcas sink vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, so the sinks keep nearly all of the ramp as drain voltage
xmstart sink    clkb vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp capacitance, inverted down to the hold device threshold, sized with
* xmrise for the first build's nominal delay at the five corners
xmramp  vss     ramp vss  vss  sky130_fd_pr__nfet_01v8 w=9.3 l=0.5
+ ad=2.697 as=2.697 pd=19.18 ps=19.18

* ------------------------------------------------------------------------------
* PMOS mirror, on only while CLKB is high
* ------------------------------------------------------------------------------
xmpdiode0 pbias pbias vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdiode1 pbias pbias vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdiode2 pbias pbias vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdiode3 pbias pbias vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsink0  pbias vcas  pfoot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsink1  pbias vcas  pfoot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsink2  pbias vcas  pfoot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsink3  pbias vcas  pfoot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpfoot   pfoot clkb  vss   vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Rising ramp
* ------------------------------------------------------------------------------
* A falling stage followed by a rising one cancels most of the shift of the
* switching thresholds with temperature.

xmpsrc0  psrc   pbias vddp  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsrc1  psrc   pbias vddp  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsrc2  psrc   pbias vddp  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsrc3  psrc   pbias vddp  vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* four times the first size, for the four times larger source current
xmpsw    rise   ramp  psrc  vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the rising ramp low until the falling ramp reaches its threshold
xmnhold  rise   ramp  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS gate stays inverted over the low half of the rise
xmrise   vddp   rise  vddp  vddp sky130_fd_pr__pfet_01v8 w=7.5 l=0.5
+ ad=2.175 as=2.175 pd=15.58 ps=15.58

* ------------------------------------------------------------------------------
* Gate and drive
* ------------------------------------------------------------------------------
* RD is valid long before the ramp trips, so no glitch reaches SAE
xgate   rise rd vss vss vddp vddp sae_n sky130_fd_sc_hd__nand2_1
* 16 amplifier tails and about 30 fF of wire
xdrive  sae_n   vss vss vddp vddp sae   merged_clkinv_8
.ends
