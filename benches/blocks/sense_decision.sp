* sense_decision.sp    Sense amplifier decision time, 60 mV both signs

* ==============================================================================
* Supplies
* ==============================================================================
.param vddp_level = {vdd - 0.01}
.param vref_level = {vdd - 0.08}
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
xbias  vcas ibias bias_en boost vddp 0 bias

vbe    be_in 0 pwl(0 0 0.2n 0 0.3n {vdd})
xbe    be_in 0 0 bench bench bias_en sky130_fd_sc_hd__buf_2
vbo    bo_in 0 pwl(0 0 0.2n 0 0.3n {vdd} 10.2n {vdd} 10.3n 0)
xbo    bo_in 0 0 bench bench boost   sky130_fd_sc_hd__buf_2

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
vsae   sae_in 0 pwl(0 0 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0)
xsae   sae_in 0 0 bench bench sae sky130_fd_sc_hd__buf_4

* ==============================================================================
* Amplifiers and their set-reset latches
* ==============================================================================
xpos   pos_hi pos_lo high refn_pos sae vcas vddp 0 sense_amp
xneg   neg_hi neg_lo low  refn_neg sae vcas vddp 0 sense_amp

xpos_s pos_hi pos_qn 0 0 vddp vddp pos_q  sky130_fd_sc_hd__nand2_1
xpos_r pos_lo pos_q  0 0 vddp vddp pos_qn sky130_fd_sc_hd__nand2_1
xneg_s neg_hi neg_qn 0 0 vddp vddp neg_q  sky130_fd_sc_hd__nand2_1
xneg_r neg_lo neg_q  0 0 vddp vddp neg_qn sky130_fd_sc_hd__nand2_1
cpos_hi pos_hi 0 2f
cpos_lo pos_lo 0 2f
cneg_hi neg_hi 0 2f
cneg_lo neg_lo 0 2f

* ==============================================================================
* Measurements
* ==============================================================================
.tran 5p 33n
.save v(sae) v(pos_hi) v(pos_lo) v(neg_hi) v(neg_lo) v(vcas)

.meas tran decision_pos_ns trig v(sae) val={vddp_level/2} rise=1 targ v(pos_hi) val={vddp_level/2} fall=1
.meas tran decision_neg_ns trig v(sae) val={vddp_level/2} rise=1 targ v(neg_lo) val={vddp_level/2} fall=1
.meas tran loser_pos_min_v min v(pos_lo) from=30n to=32n
.meas tran loser_neg_min_v min v(neg_hi) from=30n to=32n
.meas tran reset_pos_ns trig v(sae) val={vddp_level/2} fall=1 targ v(pos_hi) val={vddp_level/2} rise=1
.meas tran vcas_v find v(vcas) at=29.9n

.control
run
.endc
.end
