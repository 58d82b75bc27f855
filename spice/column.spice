* ==============================================================================
* column.spice     One read/write column of 16 cells
* ==============================================================================
* Written by scripts/write_netlists.py. Edit the script, not this file.

.subckt column q qb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wdata pre_n sae vcas vref vddp vdda vdd vss

* cells
xcell0   wbl wblb rbl wwl0  rwl0  vdda vss bitcell
xcell1   wbl wblb rbl wwl1  rwl1  vdda vss bitcell
xcell2   wbl wblb rbl wwl2  rwl2  vdda vss bitcell
xcell3   wbl wblb rbl wwl3  rwl3  vdda vss bitcell
xcell4   wbl wblb rbl wwl4  rwl4  vdda vss bitcell
xcell5   wbl wblb rbl wwl5  rwl5  vdda vss bitcell
xcell6   wbl wblb rbl wwl6  rwl6  vdda vss bitcell
xcell7   wbl wblb rbl wwl7  rwl7  vdda vss bitcell
xcell8   wbl wblb rbl wwl8  rwl8  vdda vss bitcell
xcell9   wbl wblb rbl wwl9  rwl9  vdda vss bitcell
xcell10  wbl wblb rbl wwl10 rwl10 vdda vss bitcell
xcell11  wbl wblb rbl wwl11 rwl11 vdda vss bitcell
xcell12  wbl wblb rbl wwl12 rwl12 vdda vss bitcell
xcell13  wbl wblb rbl wwl13 rwl13 vdda vss bitcell
xcell14  wbl wblb rbl wwl14 rwl14 vdda vss bitcell
xcell15  wbl wblb rbl wwl15 rwl15 vdda vss bitcell

* bitline periphery
xpre     rbl  pre_n vddp                        precharge
xref     refn pre_n vref vdd vss                ref_sample
xwrite   wbl  wblb  wdata vddp vss              write_driver
xsense   hi_n lo_n  rbl refn sae vcas vddp vss  sense_amp
xlatch   q    qb    hi_n lo_n vddp vss          dout_latch

* Wire capacitance comes from the extracted layout (layout/column.tcl), so
* the column holds no estimated wire loads.

* matched gate capacitance on both amplifier inputs
* About 25 fF each, so the common-mode kick of the input pair (its gates are
* as large as the bitline) stays small and cannot turn into a differential
* error when the two inputs see slightly different loads.
xcap_rbl  vss rbl  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap_refn vss refn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
