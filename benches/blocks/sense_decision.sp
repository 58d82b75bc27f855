* sense_decision.sp    Sense amplifier decision time, 60 mV both signs

.include $ROOT/spice/dout_latch.spice

* ==============================================================================
* Supplies
* ==============================================================================
.param vddp_level = {vdd - 0.01}
.param vref_level = {vdd - 0.25}
.param signal     = 0.06

vvdd   vdd   0 {vdd}
vvddp  vddp  0 {vddp_level}
vbench bench 0 {vdd}

* ==============================================================================
* Bias from a mirrored 10 uA
* ==============================================================================
iref   pgate 0 10u
xmref  pgate pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ibias pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias  vcas vdly vdlyp ibias bias_en boost vddp 0 bias

* enabled from the operating point, so no wake transient is simulated
xbe    bench 0 0 bench bench bias_en sky130_fd_sc_hd__buf_2
xbo    0     0 0 bench bench boost   sky130_fd_sc_hd__buf_2

* ==============================================================================
* Inputs on an estimated bitline impedance
* ==============================================================================
vrefn  refn_src 0 {vref_level}
vhigh  high_src 0 {vref_level + signal}
vlow   low_src  0 {vref_level - signal}
rrefn_pos refn_src refn_pos 10k
rrefn_neg refn_src refn_neg 10k
rhigh  high_src high 10k
rlow   low_src  low  10k
crefn_pos refn_pos 0 25f
crefn_neg refn_neg 0 25f
chigh  high 0 25f
clow   low  0 25f

* ==============================================================================
* Sense enable
* ==============================================================================
vsae   sae_in 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0)
xsae   sae_in 0 0 bench bench sae sky130_fd_sc_hd__buf_4

* ==============================================================================
* Amplifiers and their set-reset latches
* ==============================================================================
xpos   pos_hi pos_lo high refn_pos sae vcas vddp 0 sense_amp
xneg   neg_hi neg_lo low  refn_neg sae vcas vddp 0 sense_amp

xpos_lat pos_q pos_qb pos_hi pos_lo vddp 0 dout_latch
xneg_lat neg_q neg_qb neg_hi neg_lo vddp 0 dout_latch
cpos_hi pos_hi 0 2f
cpos_lo pos_lo 0 2f
cneg_hi neg_hi 0 2f
cneg_lo neg_lo 0 2f

* ==============================================================================
* Measurements
* ==============================================================================
.tran 0.05n 5n
.save v(sae) v(pos_hi) v(pos_lo) v(neg_hi) v(neg_lo) v(vcas) v(vddp)


.control
run
let half = v(vddp)[0] / 2
meas tran sae_rise  when v(sae)=$&half rise=1
meas tran sae_fall  when v(sae)=$&half fall=1
meas tran pos_fall  when v(pos_hi)=$&half fall=1
meas tran neg_fall  when v(neg_lo)=$&half fall=1
meas tran pos_reset when v(pos_hi)=$&half rise=1
meas tran loser_pos_min_v min v(pos_lo) from=2n to=4n
meas tran loser_neg_min_v min v(neg_hi) from=2n to=4n
meas tran vcas_v find v(vcas) at=1.9n
let decision_pos_ns = (pos_fall - sae_rise) * 1e9
let decision_neg_ns = (neg_fall - sae_rise) * 1e9
let reset_pos_ns = (pos_reset - sae_fall) * 1e9
print decision_pos_ns decision_neg_ns reset_pos_ns
.endc
.end
