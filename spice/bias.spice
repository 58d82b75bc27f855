* ==============================================================================
* bias.spice    VCAS bias mirror with wake boost
* ==============================================================================

.subckt bias vcas ibias bias_en boost vddp vss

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
* Input switch and diode
* ------------------------------------------------------------------------------
* IBIAS enters the diode drain directly and the switch only closes the gate
* connection, so it carries no DC current. As a series pass device its source
* sat at VCAS, body effect left it no overdrive at ss, and IBIAS fell to 7.8 uA.
xmswitch vcas  bias_en ibias vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* one tenth of the amplifier current source
xmdiode  ibias vcas    vss   vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
* minimum, VCAS only has to be held low
xmclamp vcas enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wake boost
* ------------------------------------------------------------------------------
* About ten times IBIAS into ten copies of the diode, so the boosted level
* lands near the final one at ss. The copies are separate 1 um devices, because
* one wide device sits on a lower threshold and would pull the level down.
* The PMOS feeds the copies rather than VCAS, because its channel charge at
* turn-off would otherwise land on VCAS (about +17 mV at ss, 85 C). Width is
* trimmed to centre the error between 0 and 85 C.
xmbsrc   xdrain boost_n vddp  vddp sky130_fd_pr__pfet_01v8 w=4.1 l=0.5
+ ad=1.189 as=1.189 pd=8.78 ps=8.78
xmbsw    vcas   boost   xdrain vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxdio0  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio1  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio2  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio3  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio4  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio5  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio6  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio7  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio8  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio9  xdrain vcas    vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* four 15 um2 gates rather than one long one, so the channel follows the kick
xmdec0  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec1  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec2  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec3  vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
