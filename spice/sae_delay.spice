* ==============================================================================
* sae_delay.spice    Current-starved sense enable delay
* ==============================================================================

.subckt sae_delay sae clkb rd vdly vdlyp vddp vss

* ------------------------------------------------------------------------------
* Falling ramp
* ------------------------------------------------------------------------------
* The ramp is reset high while CLKB is low and discharged by copies of the
* delay diode in the bias block once CLKB rises, so its slope follows IBIAS
* rather than the process. Every sink is a repeated copy of the diode's own
* 4.0/0.6 um, which keeps the mirror ratio and its tracking over the corners
* and averages the sinks' own threshold mismatch.

* restores the ramp well inside the low phase, wide for the larger ramp
xmreset ramp    clkb vddp vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA each
xmsink0 ramp    vdly sink vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink1 ramp    vdly sink vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink2 ramp    vdly sink vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink3 ramp    vdly sink vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide, so the sinks keep nearly all of the ramp as drain voltage
xmstart sink    clkb vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp capacitance, inverted down to the hold device threshold, sized with
* xmrise for the nominal delay at the five corners
xmramp  vss     ramp vss  vss  sky130_fd_pr__nfet_01v8 w=3.8 l=0.5
+ ad=1.102 as=1.102 pd=8.18 ps=8.18

* ------------------------------------------------------------------------------
* Rising ramp
* ------------------------------------------------------------------------------
* A falling stage followed by a rising one cancels most of the shift of the
* switching thresholds with temperature. The sources copy the PMOS diode of the
* bias block, which carries one copy of the delay diode's current.

xmpsrc0  psrc   vdlyp vddp  vddp sky130_fd_pr__pfet_01v8 w=2.0 l=1.0
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsrc1  psrc   vdlyp vddp  vddp sky130_fd_pr__pfet_01v8 w=2.0 l=1.0
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsrc2  psrc   vdlyp vddp  vddp sky130_fd_pr__pfet_01v8 w=2.0 l=1.0
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsrc3  psrc   vdlyp vddp  vddp sky130_fd_pr__pfet_01v8 w=2.0 l=1.0
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times the first size, for the four times larger source current
xmpsw    rise   ramp  psrc  vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the rising ramp low until the falling ramp reaches its threshold
xmnhold  rise   ramp  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS gate stays inverted over the low half of the rise
xmrise   vddp   rise  vddp  vddp sky130_fd_pr__pfet_01v8 w=3.1 l=0.5
+ ad=0.899 as=0.899 pd=6.78 ps=6.78

* ------------------------------------------------------------------------------
* Gate and drive
* ------------------------------------------------------------------------------
* RD is valid long before the ramp trips, so no glitch reaches SAE
xgate   rise rd vss vss vddp vddp sae_n sky130_fd_sc_hd__nand2_1
* 16 amplifier tails and about 30 fF of wire
xdrive  sae_n   vss vss vddp vddp sae   merged_clkinv_8
.ends
