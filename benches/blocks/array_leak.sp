* ==============================================================================
* array_leak.sp    Bitcell hold leakage with the periphery collapsed
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VDDP falls from the supply to 0 V between 2 and 4 ns as when the header turns
* off, so the write bitlines and RBL are left where the dead periphery puts them.
vbench  vbench 0 {vdd}
vvdda   vdda   0 {vdda}
vvddp   vddp   0 pwl(0 {vdd} 2n {vdd} 4n 0)
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------
* wordlines held low as by the ISO clamps, data input low as from a dead flop
vlow    low_in   0 0
xbwwl   low_in   vss vss vbench vbench wwl   sky130_fd_sc_hd__buf_4
xbrwl   low_in   vss vss vbench vbench rwl   sky130_fd_sc_hd__buf_4
xbdata  low_in   vss vss vbench vbench wdata sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Column periphery and cells
* ------------------------------------------------------------------------------
xpre    rbl pre_n vddp precharge
xbpre   low_in   vss vss vbench vbench pre_n sky130_fd_sc_hd__buf_2
xdrv    wbl wblb wdata vddp vss write_driver

* one cell in each state
xc1     wbl wblb rbl wwl rwl vdda vss bitcell
xc0     wbl wblb rbl wwl rwl vdda vss bitcell

* estimated wire
crbl    rbl  vss 6f
cwbl    wbl  vss 8f
cwblb   wblb vss 8f

.ic v(xc1.q)={vdda} v(xc1.qb)=0
.ic v(xc0.q)=0      v(xc0.qb)={vdda}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
* Gear integration, because trapezoidal ringing in a source current can swamp
* a nanoamp average.
option method=gear
save i(vvdda) v(vdda) v(wbl) v(wblb) v(rbl) v(xc1.q) v(xc1.qb) v(xc0.q) v(xc0.qb)
tran 0.05n 20n
meas tran i_hold  avg i(vvdda) from=15n to=20n
meas tran v_wbl   find v(wbl)  at=20n
meas tran v_wblb  find v(wblb) at=20n
meas tran v_rbl   find v(rbl)  at=20n
meas tran q1_end  find v(xc1.q)  at=20n
meas tran qb1_end find v(xc1.qb) at=20n
meas tran q0_end  find v(xc0.q)  at=20n
meas tran qb0_end find v(xc0.qb) at=20n
meas tran v_cell  find v(vdda) at=20n
let half = v_cell/2
let hold_flips = (q1_end lt half) + (qb1_end gt half) + (q0_end gt half) + (qb0_end lt half)
let leak_na = -i_hold*1e9/2
let array_ua = leak_na*256/1e3
let wbl_mv = v_wbl*1e3
let wblb_mv = v_wblb*1e3
let rbl_mv = v_rbl*1e3
echo "leak_na = $&leak_na"
echo "array_ua = $&array_ua"
echo "wbl_mv = $&wbl_mv"
echo "wblb_mv = $&wblb_mv"
echo "rbl_mv = $&rbl_mv"
echo "hold_flips = $&hold_flips"
.endc
.end
