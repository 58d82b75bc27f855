* sense_refcap.sp    REFN against RBL capacitance and precharge kick

* ==============================================================================
* Supplies
* ==============================================================================
.param vddp_level = {vdd - 0.01}
.param vref_level = {vdd - 0.25}


vvdd   vdd   0 {vdd}
vvdda  vdda  0 {vdda}
vvddp  vddp  0 {vddp_level}
vvref  vref  0 {vref_level}
vbench bench 0 {vdd}

.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/precharge.spice

* ==============================================================================
* Precharge, released at 5 ns
* ==============================================================================
vpre   pre_in 0 pwl(0 0 5n 0 5.1n {vdd})
xpre   pre_in 0 0 bench bench pre_n sky130_fd_sc_hd__buf_4

* ==============================================================================
* Read bitline with 16 idle cells
* ==============================================================================
vwbl   wbl  0 0
vwblb  wblb 0 {vdda}
xprech rbl pre_n vddp precharge
xcell0  wbl wblb rbl vss vss vdda vss bitcell
xcell1  wbl wblb rbl vss vss vdda vss bitcell
xcell2  wbl wblb rbl vss vss vdda vss bitcell
xcell3  wbl wblb rbl vss vss vdda vss bitcell
xcell4  wbl wblb rbl vss vss vdda vss bitcell
xcell5  wbl wblb rbl vss vss vdda vss bitcell
xcell6  wbl wblb rbl vss vss vdda vss bitcell
xcell7  wbl wblb rbl vss vss vdda vss bitcell
xcell8  wbl wblb rbl vss vss vdda vss bitcell
xcell9  wbl wblb rbl vss vss vdda vss bitcell
xcell10 wbl wblb rbl vss vss vdda vss bitcell
xcell11 wbl wblb rbl vss vss vdda vss bitcell
xcell12 wbl wblb rbl vss vss vdda vss bitcell
xcell13 wbl wblb rbl vss vss vdda vss bitcell
xcell14 wbl wblb rbl vss vss vdda vss bitcell
xcell15 wbl wblb rbl vss vss vdda vss bitcell
crbl   rbl  0 6f

* ==============================================================================
* Reference side
* ==============================================================================
xref   refn pre_n vref vdd 0 ref_sample
crefn  refn 0 6f

* ==============================================================================
* Amplifier inputs, held in reset
* ==============================================================================
vsae   sae  0 0
vvcas  vcas 0 0.8
xamp   hi_n lo_n rbl refn sae vcas vddp 0 sense_amp
xlat_s hi_n qn 0 0 vddp vddp q  sky130_fd_sc_hd__nand2_1
xlat_r lo_n q  0 0 vddp vddp qn sky130_fd_sc_hd__nand2_1

* ==============================================================================
* Known charge into each floating input
* ==============================================================================
* 1 fC as 1 uA for 1 ns, RBL at 10 ns and REFN at 14 ns
irbl   0 rbl  pwl(0 0 10n 0 10.01n 1u 11n 1u 11.01n 0)
irefn  0 refn pwl(0 0 14n 0 14.01n 1u 15n 1u 15.01n 0)

* ==============================================================================
* Measurements
* ==============================================================================
.tran 0.05n 18n
.save v(rbl) v(refn)

.control
run
meas tran rbl_before  find v(rbl)  at=4.9n
meas tran refn_before find v(refn) at=4.9n
meas tran rbl_after   find v(rbl)  at=9.9n
meas tran refn_after  find v(refn) at=9.9n
meas tran rbl_step    find v(rbl)  at=11.5n
meas tran refn_start  find v(refn) at=13.9n
meas tran refn_step   find v(refn) at=15.5n
let c_rbl_ff  = 1 / (rbl_step - rbl_after)
let c_refn_ff = 1 / (refn_step - refn_start)
let c_match_pct = (c_refn_ff / c_rbl_ff - 1) * 100
let kick_rbl_mv  = (rbl_after - rbl_before) * 1000
let kick_refn_mv = (refn_after - refn_before) * 1000
let kick_diff_mv = kick_rbl_mv - kick_refn_mv
print c_rbl_ff c_refn_ff c_match_pct kick_rbl_mv kick_refn_mv kick_diff_mv
.endc
.end
