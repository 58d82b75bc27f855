* ==============================================================================
* bitcell.spice    8T cell with decoupled read stack
* ==============================================================================
* Junctions are drawn as in a mirrored array: supply and bitline contacts are
* shared with the neighbour (half area), storage nodes are contacted alone.

.subckt bitcell wbl wblb rbl wwl rwl vdda vss

* ------------------------------------------------------------------------------
* Storage latch
* ------------------------------------------------------------------------------
* Pull-ups are drawn at L=0.2. At L=0.15 the off pull-up dominated the hold
* current and cost 0.95 uA across the array at ff and 85 C.
xpu_q   q    qb   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpu_qb  qb   q    vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* minimum pull-down, read stability is not at stake in an 8T cell
xpd_q   q    qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xpd_qb  qb   q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* ------------------------------------------------------------------------------
* Write access
* ------------------------------------------------------------------------------
* minimum width, already stronger than the pull-up at sf
xwa_q   wbl  wwl  q    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xwa_qb  wblb wwl  qb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* ------------------------------------------------------------------------------
* Read stack
* ------------------------------------------------------------------------------
* Keep the read-access drain geometry as it is, because the sense path's dummy
* bitline copies it.
xrb     rn   qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.0630 as=0.0609 pd=0.72 ps=0.71
xra     rbl  rwl  rn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.0630 pd=1.42 ps=0.72
.ends
