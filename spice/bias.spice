* ==============================================================================
* bias.spice    Cascode bias mirror with wake boost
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
xmswitch ibias bias_en vcas vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* one twentieth of the amplifier cascode
xmdiode  vcas  vcas    foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica of the amplifier tail switch at the same current density
xmfoot   foot  bias_en vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
xmclamp vcas enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wake boost
* ------------------------------------------------------------------------------
* About sixteen times IBIAS into sixteen copies of the diode, so the boosted
* level lands near the final one. The copies are separate 1 um devices, because
* one wide device sits on a lower threshold and would pull the level down.
xmbsrc   vcas   boost_n vddp  vddp sky130_fd_pr__pfet_01v8 w=1.2 l=0.5
+ ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbsw    vcas   boost   xdrain vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxdio0  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio1  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio2  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio3  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio4  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio5  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio6  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio7  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio8  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio9  xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio10 xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio11 xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio12 xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio13 xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio14 xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxdio15 xdrain vcas    xfoot  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxfoot  xfoot  boost   vss    vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
+ ad=1.949 as=1.949 pd=14.06 ps=14.06

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* Sixteen 15 um2 gates rather than a few long ones, so the channel follows
* within the kick. About 2 pF holds the kick of 16 firing cascodes under 30 mV.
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
xmdec12 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec13 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec14 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdec15 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
