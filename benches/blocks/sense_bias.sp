* sense_bias.sp    VCAS settling from 0 V and kick from 16 amplifiers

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
xmsrc  ibias pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Wake controls on the always-on supply
* ==============================================================================
vbe    be_in 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd})
vbo    bo_in 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd} {t_enable + 20n} {vdd} {t_enable + 20.1n} 0)
xbe    be_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbo    bo_in 0 0 vdd vdd boost   sky130_fd_sc_hd__buf_2

xbias  vcas ibias bias_en boost vddp 0 bias
* estimated VCAS wire across 16 columns
cvcas  vcas 0 20f
* idle SAE delay as the remaining VCAS load
xdelay sae_idle 0 0 vcas vddp 0 sae_delay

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

xlat0s hi0 qn0 0 0 vddp vddp q0  sky130_fd_sc_hd__nand2_1
xlat0r lo0 q0  0 0 vddp vddp qn0 sky130_fd_sc_hd__nand2_1
xlat1s hi1 qn1 0 0 vddp vddp q1  sky130_fd_sc_hd__nand2_1
xlat1r lo1 q1  0 0 vddp vddp qn1 sky130_fd_sc_hd__nand2_1
xlat2s hi2 qn2 0 0 vddp vddp q2  sky130_fd_sc_hd__nand2_1
xlat2r lo2 q2  0 0 vddp vddp qn2 sky130_fd_sc_hd__nand2_1
xlat3s hi3 qn3 0 0 vddp vddp q3  sky130_fd_sc_hd__nand2_1
xlat3r lo3 q3  0 0 vddp vddp qn3 sky130_fd_sc_hd__nand2_1
xlat4s hi4 qn4 0 0 vddp vddp q4  sky130_fd_sc_hd__nand2_1
xlat4r lo4 q4  0 0 vddp vddp qn4 sky130_fd_sc_hd__nand2_1
xlat5s hi5 qn5 0 0 vddp vddp q5  sky130_fd_sc_hd__nand2_1
xlat5r lo5 q5  0 0 vddp vddp qn5 sky130_fd_sc_hd__nand2_1
xlat6s hi6 qn6 0 0 vddp vddp q6  sky130_fd_sc_hd__nand2_1
xlat6r lo6 q6  0 0 vddp vddp qn6 sky130_fd_sc_hd__nand2_1
xlat7s hi7 qn7 0 0 vddp vddp q7  sky130_fd_sc_hd__nand2_1
xlat7r lo7 q7  0 0 vddp vddp qn7 sky130_fd_sc_hd__nand2_1
xlat8s hi8 qn8 0 0 vddp vddp q8  sky130_fd_sc_hd__nand2_1
xlat8r lo8 q8  0 0 vddp vddp qn8 sky130_fd_sc_hd__nand2_1
xlat9s hi9 qn9 0 0 vddp vddp q9  sky130_fd_sc_hd__nand2_1
xlat9r lo9 q9  0 0 vddp vddp qn9 sky130_fd_sc_hd__nand2_1
xlat10s hi10 qn10 0 0 vddp vddp q10  sky130_fd_sc_hd__nand2_1
xlat10r lo10 q10  0 0 vddp vddp qn10 sky130_fd_sc_hd__nand2_1
xlat11s hi11 qn11 0 0 vddp vddp q11  sky130_fd_sc_hd__nand2_1
xlat11r lo11 q11  0 0 vddp vddp qn11 sky130_fd_sc_hd__nand2_1
xlat12s hi12 qn12 0 0 vddp vddp q12  sky130_fd_sc_hd__nand2_1
xlat12r lo12 q12  0 0 vddp vddp qn12 sky130_fd_sc_hd__nand2_1
xlat13s hi13 qn13 0 0 vddp vddp q13  sky130_fd_sc_hd__nand2_1
xlat13r lo13 q13  0 0 vddp vddp qn13 sky130_fd_sc_hd__nand2_1
xlat14s hi14 qn14 0 0 vddp vddp q14  sky130_fd_sc_hd__nand2_1
xlat14r lo14 q14  0 0 vddp vddp qn14 sky130_fd_sc_hd__nand2_1
xlat15s hi15 qn15 0 0 vddp vddp q15  sky130_fd_sc_hd__nand2_1
xlat15r lo15 q15  0 0 vddp vddp qn15 sky130_fd_sc_hd__nand2_1

* ==============================================================================
* Measurements
* ==============================================================================
.tran 0.05n {t_fire + 12n}
.save v(vcas)

.control
run
meas tran vcas_final_v find v(vcas) at=59.5n
meas tran wake_high_v max v(vcas) from=22n to=59.5n
meas tran wake_low_v min v(vcas) from=22n to=59.5n
meas tran vcas_min_v min v(vcas) from=60n to=66n
let vcas_wake_error_mv = max(wake_high_v - vcas_final_v, vcas_final_v - wake_low_v) * 1000
let vcas_kick_mv = (vcas_final_v - vcas_min_v) * 1000
print vcas_final_v vcas_wake_error_mv vcas_kick_mv
.endc
.end
