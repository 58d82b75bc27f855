* sense_bias.sp    VCAS settling from 0 V and kick from 16 amplifiers

.include $ROOT/spice/sae_delay.spice
.include $ROOT/spice/dout_latch.spice

* ==============================================================================
* Supplies
* ==============================================================================
.param vddp_level = {vdd - 0.01}
.param vref_level = {vdd - 0.25}
.param t_enable   = 2n
.param t_fire     = 60n

vvdd   vdd   0 {vdd}
vvddp  vddp  0 {vddp_level}
vbench bench 0 {vdd}

* ==============================================================================
* IBIAS from a mirrored 10 uA
* ==============================================================================
iref   pgate 0 10u
xmref  pgate pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ib_src pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ib_src ibias 0

* ==============================================================================
* Wake controls on the always-on supply
* ==============================================================================
vbe    be_in 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd})
vbo    bo_in 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd} {t_enable + 20n} {vdd} {t_enable + 20.1n} 0)
xbe    be_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbo    bo_in 0 0 vdd vdd boost   sky130_fd_sc_hd__buf_2

xbias  vcas vdly vdlyp ibias bias_en boost vddp 0 bias
* estimated VCAS wire across 16 columns
cvcas  vcas 0 20f
* idle SAE delay as the remaining VCAS load
xdelay sae_idle 0 0 vdly vdlyp vddp 0 sae_delay

* ==============================================================================
* Sixteen amplifiers firing together
* ==============================================================================
vrefn  refn 0 {vref_level}
vrbl   rbl  0 {vref_level + 0.06}
vsae   sae_in 0 pwl(0 0 {t_fire} 0 {t_fire + 0.1n} {vdd} {t_fire + 5n} {vdd} {t_fire + 5.1n} 0)
xsae   sae_in 0 0 bench bench sae sky130_fd_sc_hd__buf_8
csae   sae 0 30f

xamp0  hi0 lo0 rbl refn sae vcas vddp 0 sense_amp
xamp1  hi1 lo1 rbl refn sae vcas vddp 0 sense_amp
xamp2  hi2 lo2 rbl refn sae vcas vddp 0 sense_amp
xamp3  hi3 lo3 rbl refn sae vcas vddp 0 sense_amp
xamp4  hi4 lo4 rbl refn sae vcas vddp 0 sense_amp
xamp5  hi5 lo5 rbl refn sae vcas vddp 0 sense_amp
xamp6  hi6 lo6 rbl refn sae vcas vddp 0 sense_amp
xamp7  hi7 lo7 rbl refn sae vcas vddp 0 sense_amp
xamp8  hi8 lo8 rbl refn sae vcas vddp 0 sense_amp
xamp9  hi9 lo9 rbl refn sae vcas vddp 0 sense_amp
xamp10 hi10 lo10 rbl refn sae vcas vddp 0 sense_amp
xamp11 hi11 lo11 rbl refn sae vcas vddp 0 sense_amp
xamp12 hi12 lo12 rbl refn sae vcas vddp 0 sense_amp
xamp13 hi13 lo13 rbl refn sae vcas vddp 0 sense_amp
xamp14 hi14 lo14 rbl refn sae vcas vddp 0 sense_amp
xamp15 hi15 lo15 rbl refn sae vcas vddp 0 sense_amp

xlat0   q0   qb0   hi0   lo0   vddp 0 dout_latch
xlat1   q1   qb1   hi1   lo1   vddp 0 dout_latch
xlat2   q2   qb2   hi2   lo2   vddp 0 dout_latch
xlat3   q3   qb3   hi3   lo3   vddp 0 dout_latch
xlat4   q4   qb4   hi4   lo4   vddp 0 dout_latch
xlat5   q5   qb5   hi5   lo5   vddp 0 dout_latch
xlat6   q6   qb6   hi6   lo6   vddp 0 dout_latch
xlat7   q7   qb7   hi7   lo7   vddp 0 dout_latch
xlat8   q8   qb8   hi8   lo8   vddp 0 dout_latch
xlat9   q9   qb9   hi9   lo9   vddp 0 dout_latch
xlat10  q10  qb10  hi10  lo10  vddp 0 dout_latch
xlat11  q11  qb11  hi11  lo11  vddp 0 dout_latch
xlat12  q12  qb12  hi12  lo12  vddp 0 dout_latch
xlat13  q13  qb13  hi13  lo13  vddp 0 dout_latch
xlat14  q14  qb14  hi14  lo14  vddp 0 dout_latch
xlat15  q15  qb15  hi15  lo15  vddp 0 dout_latch

* ==============================================================================
* Measurements
* ==============================================================================
.tran 0.05n {t_fire + 21n}
.save v(vcas) v(sae) v(hi0) v(vddp) i(vibias)

.control
run
let half = v(vddp)[0] / 2

* wake from 0 V
meas tran vcas_final_v find v(vcas) at=59.5n
meas tran wake_high_v max v(vcas) from=22n to=59.5n
meas tran wake_low_v min v(vcas) from=22n to=59.5n
meas tran ibias_sleep avg i(vibias) from=1n to=1.9n
let vcas_wake_error_mv = max(wake_high_v - vcas_final_v, vcas_final_v - wake_low_v) * 1000
let ibias_sleep_na = ibias_sleep * 1e9

* kick while SAE is high
meas tran vcas_min_v min v(vcas) from=60n to=65n
meas tran vcas_max_v max v(vcas) from=60n to=65n
let vcas_kick_mv = (vcas_final_v - vcas_min_v) * 1000
let vcas_rise_mv = (vcas_max_v - vcas_final_v) * 1000

* reset after SAE falls, and the level at the next SAE of a 50 MHz clock
meas tran reset_min_v min v(vcas) from=65n to=70n
meas tran reset_max_v max v(vcas) from=65n to=70n
meas tran vcas_next_v find v(vcas) at=80n
let vcas_reset_low_mv = (vcas_final_v - reset_min_v) * 1000
let vcas_reset_high_mv = (reset_max_v - vcas_final_v) * 1000
let vcas_next_error_mv = abs(vcas_next_v - vcas_final_v) * 1000

* decision on 60 mV with all 16 firing
meas tran sae_rise when v(sae)=$&half rise=1
meas tran hi_fall  when v(hi0)=$&half fall=1
let decision_ns = (hi_fall - sae_rise) * 1e9

print vcas_final_v vcas_wake_error_mv ibias_sleep_na vcas_kick_mv vcas_rise_mv
print vcas_reset_low_mv vcas_reset_high_mv vcas_next_error_mv decision_ns
.endc
.end
