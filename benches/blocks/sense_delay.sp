* sense_delay.sp    Sense enable delay from the buffered clock

* ==============================================================================
* Supplies
* ==============================================================================
.param vddp_level = {vdd - 0.01}
.param vref_level = {vdd - 0.08}
.param t_clock    = 30n

vvdd   vdd   0 {vdd}
vvddp  vddp  0 {vddp_level}
vbench bench 0 {vdd}

* ==============================================================================
* Bias from a mirrored 10 uA, woken with boost
* ==============================================================================
iref   pgate 0 10u
xmref  pgate pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ibias pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vbe    be_in 0 pwl(0 0 0.2n 0 0.3n {vdd})
vbo    bo_in 0 pwl(0 0 0.2n 0 0.3n {vdd} 20.2n {vdd} 20.3n 0)
xbe    be_in 0 0 bench bench bias_en sky130_fd_sc_hd__buf_2
xbo    bo_in 0 0 bench bench boost   sky130_fd_sc_hd__buf_2

xbias  vcas ibias bias_en boost vddp 0 bias
cvcas  vcas 0 20f

* ==============================================================================
* Clock and read flag
* ==============================================================================
* Second cycle is a write, so SAE must stay low.
vclk   clk_in 0 pulse(0 {vdd} {t_clock} 0.1n 0.1n 9.9n 20n)
vrd    rd_in  0 pwl(0 0 {t_clock + 0.5n} 0 {t_clock + 0.6n} {vdd} {t_clock + 20.5n} {vdd} {t_clock + 20.6n} 0)
xclk   clk_in 0 0 bench bench clkb sky130_fd_sc_hd__clkbuf_4
xrd    rd_in  0 0 bench bench rd   sky130_fd_sc_hd__buf_2

xdelay sae clkb rd vcas vddp 0 sae_delay

* ==============================================================================
* Sixteen amplifier tails and the SAE wire
* ==============================================================================
vrefn  refn 0 {vref_level}
vrbl   rbl  0 {vref_level + 0.06}
csae   sae  0 30f

xamp0  hi0  lo0  rbl refn sae vcas vddp 0 sense_amp
xamp1  hi1  lo1  rbl refn sae vcas vddp 0 sense_amp
xamp2  hi2  lo2  rbl refn sae vcas vddp 0 sense_amp
xamp3  hi3  lo3  rbl refn sae vcas vddp 0 sense_amp
xamp4  hi4  lo4  rbl refn sae vcas vddp 0 sense_amp
xamp5  hi5  lo5  rbl refn sae vcas vddp 0 sense_amp
xamp6  hi6  lo6  rbl refn sae vcas vddp 0 sense_amp
xamp7  hi7  lo7  rbl refn sae vcas vddp 0 sense_amp
xamp8  hi8  lo8  rbl refn sae vcas vddp 0 sense_amp
xamp9  hi9  lo9  rbl refn sae vcas vddp 0 sense_amp
xamp10 hi10 lo10 rbl refn sae vcas vddp 0 sense_amp
xamp11 hi11 lo11 rbl refn sae vcas vddp 0 sense_amp
xamp12 hi12 lo12 rbl refn sae vcas vddp 0 sense_amp
xamp13 hi13 lo13 rbl refn sae vcas vddp 0 sense_amp
xamp14 hi14 lo14 rbl refn sae vcas vddp 0 sense_amp
xamp15 hi15 lo15 rbl refn sae vcas vddp 0 sense_amp

* ==============================================================================
* Measurements
* ==============================================================================
.tran 0.05n {t_clock + 32n}
.save v(clkb) v(sae) v(rd) v(vdd) v(vddp) v(vcas) v(xdelay.ramp) v(xdelay.fire) v(xdelay.sink)

.control
run
let half_vdd = v(vdd)[0] / 2
let half_vddp = v(vddp)[0] / 2
meas tran rise_at when v(sae)=$&half_vddp rise=1
meas tran clock_at when v(clkb)=$&half_vdd rise=1
meas tran sae_fall_at when v(sae)=$&half_vddp fall=1
meas tran clock_fall_at when v(clkb)=$&half_vdd fall=1
meas tran write_sae_max max v(sae) from=50n to=62n
let sae_delay_ns = (rise_at - clock_at) * 1e9
let sae_reset_ns = (sae_fall_at - clock_fall_at) * 1e9
let write_sae_max_v = write_sae_max
meas tran dbg_vcas find v(vcas) at=29n
meas tran dbg_ramp find v(xdelay.ramp) at=35n
meas tran dbg_r31 find v(xdelay.ramp) at=31n
meas tran dbg_r32 find v(xdelay.ramp) at=32n
meas tran dbg_r30 find v(xdelay.ramp) at=30.2n
meas tran dbg_v35 find v(vcas) at=35n
meas tran dbg_v31 find v(vcas) at=31n
meas tran dbg_sink find v(xdelay.sink) at=35n
meas tran dbg_fire find v(xdelay.fire) at=35n
meas tran dbg_rd find v(rd) at=35n
meas tran dbg_sae find v(sae) at=35n
print sae_delay_ns sae_reset_ns write_sae_max_v
.endc
.end
