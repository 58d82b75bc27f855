* ==============================================================================
* array_precharge.sp    RBL restore from 0 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench  vbench 0 {vdd}
vvdda   vdda   0 {vdda}
vvddp   vddp   0 {vdd-0.01}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------
vpre    pre_in   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vlow    low_in   0 0
xbpre   pre_in   vss vss vbench vbench pre_n  sky130_fd_sc_hd__buf_4
xbrwl   low_in   vss vss vbench vbench rwl    sky130_fd_sc_hd__buf_4
xbwwl   low_in   vss vss vbench vbench wwl    sky130_fd_sc_hd__buf_4
xbdata  low_in   vss vss vbench vbench wdata  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
xpre    rbl pre_n vddp precharge
xdrv    wbl wblb wdata vddp vss write_driver
xc0     wbl wblb rbl wwl rwl vdda vss bitcell
xc1     wbl wblb rbl wwl rwl vdda vss bitcell
xc2     wbl wblb rbl wwl rwl vdda vss bitcell
xc3     wbl wblb rbl wwl rwl vdda vss bitcell
xc4     wbl wblb rbl wwl rwl vdda vss bitcell
xc5     wbl wblb rbl wwl rwl vdda vss bitcell
xc6     wbl wblb rbl wwl rwl vdda vss bitcell
xc7     wbl wblb rbl wwl rwl vdda vss bitcell
xc8     wbl wblb rbl wwl rwl vdda vss bitcell
xc9     wbl wblb rbl wwl rwl vdda vss bitcell
xc10    wbl wblb rbl wwl rwl vdda vss bitcell
xc11    wbl wblb rbl wwl rwl vdda vss bitcell
xc12    wbl wblb rbl wwl rwl vdda vss bitcell
xc13    wbl wblb rbl wwl rwl vdda vss bitcell
xc14    wbl wblb rbl wwl rwl vdda vss bitcell
xc15    wbl wblb rbl wwl rwl vdda vss bitcell

* estimated wire, read and write bitlines
crbl    rbl  vss 6f
cwbl    wbl  vss 8f
cwblb   wblb vss 8f

* Sense-amplifier input, estimated as one input device of about 1.3 um2
xsense  sense_d rbl sense_s vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5
+ ad=0.754 as=0.754 pd=6.78 ps=6.78
vsense  sense_d 0 {vdd-0.5}
vtail   sense_s 0 {vdd-1.1}

* ------------------------------------------------------------------------------
* Initial data
* ------------------------------------------------------------------------------
* RBL starts discharged, every cell holds 1 so none pulls against the restore
.ic v(rbl)=0
.ic v(xc0.q)={vdda} v(xc0.qb)=0
.ic v(xc1.q)={vdda} v(xc1.qb)=0
.ic v(xc2.q)={vdda} v(xc2.qb)=0
.ic v(xc3.q)={vdda} v(xc3.qb)=0
.ic v(xc4.q)={vdda} v(xc4.qb)=0
.ic v(xc5.q)={vdda} v(xc5.qb)=0
.ic v(xc6.q)={vdda} v(xc6.qb)=0
.ic v(xc7.q)={vdda} v(xc7.qb)=0
.ic v(xc8.q)={vdda} v(xc8.qb)=0
.ic v(xc9.q)={vdda} v(xc9.qb)=0
.ic v(xc10.q)={vdda} v(xc10.qb)=0
.ic v(xc11.q)={vdda} v(xc11.qb)=0
.ic v(xc12.q)={vdda} v(xc12.qb)=0
.ic v(xc13.q)={vdda} v(xc13.qb)=0
.ic v(xc14.q)={vdda} v(xc14.qb)=0
.ic v(xc15.q)={vdda} v(xc15.qb)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(pre_n) v(rbl) v(vddp)
tran 0.05n 8n
meas tran v_rail find v(vddp) at=1n
let half = v_rail/2
let target = 0.95*v_rail
meas tran t_restore trig v(pre_n) val=$&half fall=1 targ v(rbl) val=$&target rise=1
meas tran rbl_end find v(rbl) at=6.1n
let precharge_ns = t_restore*1e9
let rbl_end_mv = (v_rail - rbl_end)*1e3
echo "precharge_ns = $&precharge_ns"
echo "rbl_short_mv = $&rbl_end_mv"
.endc
.end
