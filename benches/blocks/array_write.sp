* ==============================================================================
* array_write.sp    Write through the driver into a loaded column
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench  vbench 0 {vdd}
vvdda   vdda   0 {vdda}
vvddp   vddp   0 {vdd-0.01}
vvss    vss    0 0
vrbl    rbl    0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------
* write 0 into a cell holding 1, then 1; data settles 1 ns before WWL
vdata   data_in  0 pwl(0 0 6n 0 6.1n {vdd})
vwwl    wwl_in   0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0)
vrwl    rwl_in   0 0
xbdata  data_in  vss vss vbench vbench wdata    sky130_fd_sc_hd__buf_2
xbwwl   wwl_in   vss vss vbench vbench wwl      sky130_fd_sc_hd__buf_4
xbhold  rwl_in   vss vss vbench vbench wwl_off  sky130_fd_sc_hd__buf_4
xbrwl   rwl_in   vss vss vbench vbench rwl      sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Driver and column
* ------------------------------------------------------------------------------
xdrv    wbl wblb wdata vddp vss write_driver

* estimated wire, write bitlines
cwbl    wbl  vss 8f
cwblb   wblb vss 8f

* written cell and 15 held cells
xc0     wbl wblb rbl wwl rwl vdda vss bitcell
xc1     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc2     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc3     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc4     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc5     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc6     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc7     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc8     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc9     wbl wblb rbl wwl_off rwl vdda vss bitcell
xc10    wbl wblb rbl wwl_off rwl vdda vss bitcell
xc11    wbl wblb rbl wwl_off rwl vdda vss bitcell
xc12    wbl wblb rbl wwl_off rwl vdda vss bitcell
xc13    wbl wblb rbl wwl_off rwl vdda vss bitcell
xc14    wbl wblb rbl wwl_off rwl vdda vss bitcell
xc15    wbl wblb rbl wwl_off rwl vdda vss bitcell

* ------------------------------------------------------------------------------
* Initial data
* ------------------------------------------------------------------------------
* Held cells alternate, so each one sees both bitline levels against its data.
.ic v(xc0.q)={vdda} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdda}
.ic v(xc2.q)={vdda} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)={vdda}
.ic v(xc4.q)={vdda} v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)={vdda}
.ic v(xc6.q)={vdda} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdda}
.ic v(xc8.q)={vdda} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdda}
.ic v(xc10.q)={vdda} v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qb)={vdda}
.ic v(xc12.q)={vdda} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdda}
.ic v(xc14.q)={vdda} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdda}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdda) v(wdata) v(wwl) v(wbl) v(wblb) v(xc0.q) v(xc0.qb)
save v(xc1.q)
save v(xc2.q)
save v(xc3.q)
save v(xc4.q)
save v(xc5.q)
save v(xc6.q)
save v(xc7.q)
save v(xc8.q)
save v(xc9.q)
save v(xc10.q)
save v(xc11.q)
save v(xc12.q)
save v(xc13.q)
save v(xc14.q)
save v(xc15.q)
tran 0.05n 12n
meas tran v_supply find v(vdda) at=1n
let half = v_supply/2
let qdiff = v(xc0.q) - v(xc0.qb)
meas tran t_write0 trig v(wwl) val=$&half rise=1 targ qdiff val=0 fall=1
meas tran t_write1 trig v(wwl) val=$&half rise=2 targ qdiff val=0 rise=1
let low  = 0.1*v_supply
let high = 0.9*v_supply
meas tran t_settle0 trig v(wwl) val=$&half rise=1 targ v(xc0.q) val=$&low fall=1
meas tran t_settle1 trig v(wwl) val=$&half rise=2 targ v(xc0.q) val=$&high rise=1
meas tran t_drive   trig v(wdata) val=$&half rise=1 targ v(wbl) val=$&half rise=1
let write0_ns = t_write0*1e9
let write1_ns = t_write1*1e9
let write_ns = (write0_ns + write1_ns + abs(write0_ns - write1_ns))/2
let settle0_ns = t_settle0*1e9
let settle1_ns = t_settle1*1e9
let settle_ns = (settle0_ns + settle1_ns + abs(settle0_ns - settle1_ns))/2
let drive_ns = t_drive*1e9
let hold_flips = 0
meas tran q1 find v(xc1.q) at=12n
let hold_flips = hold_flips + abs((q1 gt half) - 0)
meas tran q2 find v(xc2.q) at=12n
let hold_flips = hold_flips + abs((q2 gt half) - 1)
meas tran q3 find v(xc3.q) at=12n
let hold_flips = hold_flips + abs((q3 gt half) - 0)
meas tran q4 find v(xc4.q) at=12n
let hold_flips = hold_flips + abs((q4 gt half) - 1)
meas tran q5 find v(xc5.q) at=12n
let hold_flips = hold_flips + abs((q5 gt half) - 0)
meas tran q6 find v(xc6.q) at=12n
let hold_flips = hold_flips + abs((q6 gt half) - 1)
meas tran q7 find v(xc7.q) at=12n
let hold_flips = hold_flips + abs((q7 gt half) - 0)
meas tran q8 find v(xc8.q) at=12n
let hold_flips = hold_flips + abs((q8 gt half) - 1)
meas tran q9 find v(xc9.q) at=12n
let hold_flips = hold_flips + abs((q9 gt half) - 0)
meas tran q10 find v(xc10.q) at=12n
let hold_flips = hold_flips + abs((q10 gt half) - 1)
meas tran q11 find v(xc11.q) at=12n
let hold_flips = hold_flips + abs((q11 gt half) - 0)
meas tran q12 find v(xc12.q) at=12n
let hold_flips = hold_flips + abs((q12 gt half) - 1)
meas tran q13 find v(xc13.q) at=12n
let hold_flips = hold_flips + abs((q13 gt half) - 0)
meas tran q14 find v(xc14.q) at=12n
let hold_flips = hold_flips + abs((q14 gt half) - 1)
meas tran q15 find v(xc15.q) at=12n
let hold_flips = hold_flips + abs((q15 gt half) - 0)
echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
echo "write_ns = $&write_ns"
echo "settle_ns = $&settle_ns"
echo "drive_ns = $&drive_ns"
echo "hold_flips = $&hold_flips"
.endc
.end
