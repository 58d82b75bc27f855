* ==============================================================================
* bias.spice    Delay and VCAS bias mirrors with wake boost
* ==============================================================================

.subckt bias vcas vdly vdlyp ibias bias_en boost vddp vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xmen_p enable_n bias_en vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmen_n enable_n bias_en vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbo_p boost_n  boost   vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbo_n boost_n  boost   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input switch and delay diode
* ------------------------------------------------------------------------------
* IBIAS enters the diode drain directly and the switch only closes the gate
* connection, so it carries no DC current. As a series pass device its source
* sat at VCAS, body effect left it no overdrive at ss, and IBIAS fell to 7.8 uA.
xmswitch vdly  bias_en ibias vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* The delay's sinks copy this diode, so its threshold error is shared by the
* whole macro and sets the spread of SAE between macros. At 4.0/0.6 um it has
* sixteen times the old diode's area and its W/L, so its error is about an
* eighth (2.5 against 20 mV at the kit's size factors) at the same overdrive.
xmdiode  ibias vdly    vss   vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* PMOS reference for the delay's rising ramp
* ------------------------------------------------------------------------------
* one copy of the delay diode, 10 uA into the PMOS diode
xmcopy   vdlyp vdly vss  vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um2, the delay's rising sources copy it
xmpdiode vdlyp vdlyp vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=1.0
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* VCAS diode for the amplifiers
* ------------------------------------------------------------------------------
* The amplifier cascodes stay at L=0.15, so their own diode keeps that length
* and the tail ratio of ten holds at every corner. Its feed comes from the
* delay's PMOS reference, so the amplifiers' kick on VCAS never reaches the
* delay.
xmpfeed  vcas  vdlyp vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=1.0
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* one tenth of the amplifier current source
xmvcas   vcas  vcas  vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
* minimum, the nodes only have to be held off
xmclamp  vcas  enable_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclampd vdly  enable_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclampp vdlyp bias_en  vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wake boost
* ------------------------------------------------------------------------------
* About thirty times IBIAS into thirty copies of the diode, so the boosted
* level lands near the final one at ss with three times the decoupling. The
* copies keep the diode's 1 um width as one device with the multiplier,
* because one wide device sits on a lower threshold and would pull the level
* down. The PMOS feeds the copies rather than VCAS, because its channel charge
* at turn-off would otherwise land on VCAS. Width is trimmed to centre the
* error between 0 and 85 C at ss (8.9 mV at 0 C and 9.9 mV at 85 C).
xmbsrc   xdrain boost_n vddp  vddp sky130_fd_pr__pfet_01v8 w=11.8 l=0.5
+ ad=3.422 as=3.422 pd=24.18 ps=24.18
xmbsw    vcas   boost   xdrain vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xmxdio   xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=30 m=30

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* twelve 15 um2 gates rather than one long one, so the channel follows the
* kick. Three times the first build's four halves the pull of 16 firing
* cascodes (83 to 42 mV at ss) and with it the amplifier's starved decision.
xmdec0  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec1  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec2  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec3  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec4  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec5  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec6  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec7  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec8  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec9  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec10 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec11 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
