* ==============================================================================
* write_driver.spice    Inverter-pair write-bitline driver
* ==============================================================================

.subckt write_driver wbl wblb wdata vddp vss

* ------------------------------------------------------------------------------
* WBLB from data
* ------------------------------------------------------------------------------
* NMOS five times the cell access, so the low side stays near VSS while the
* cell's pull-up fights it through the access device
xpb  wblb wdata vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb  wblb wdata vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* WBL from WBLB
* ------------------------------------------------------------------------------
xpt  wbl  wblb  vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt  wbl  wblb  vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
