* sense_delay.sp    Sense enable delay from the buffered clock

.include $ROOT/spice/sae_delay.spice

* ==============================================================================
* Supplies
* ==============================================================================
.param vddp_level = {vdd - 0.01}
.param vref_level = {vdd - 0.25}
.param t_clock    = 2n

vvdd   vdd   0 {vdd}
vvddp  vddp  0 {vddp_level}
vbench bench 0 {vdd}

* ==============================================================================
* Bias from a mirrored 10 uA, enabled from the operating point
* ==============================================================================
iref   pgate 0 10u
xmref  pgate pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ibias pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbe    bench 0 0 bench bench bias_en sky130_fd_sc_hd__buf_2
xbo    0     0 0 bench bench boost   sky130_fd_sc_hd__buf_2

xbias  vcas vdly vdlyp ibias bias_en boost vddp 0 bias
cvcas  vcas 0 20f

* ==============================================================================
* Clock and read flag
* ==============================================================================
* Second cycle is a write, so SAE must stay low.
vclk   clk_in 0 pulse(0 {vdd} {t_clock} 0.1n 0.1n 9.9n 20n)
vrd    rd_in  0 pwl(0 0 {t_clock + 0.5n} 0 {t_clock + 0.6n} {vdd} {t_clock + 20.5n} {vdd} {t_clock + 20.6n} 0)
xclk   clk_in 0 0 bench bench clkb sky130_fd_sc_hd__clkbuf_4
xrd    rd_in  0 0 bench bench rd   sky130_fd_sc_hd__buf_2

xdelay sae clkb rd vdly vdlyp vddp 0 sae_delay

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
.save v(clkb) v(sae) v(rd) v(vdd) v(vddp)

.control
run
let half_vdd = v(vdd)[0] / 2
let half_vddp = v(vddp)[0] / 2
meas tran rise_at when v(sae)=$&half_vddp rise=1
meas tran clock_at when v(clkb)=$&half_vdd rise=1
meas tran sae_fall_at when v(sae)=$&half_vddp fall=1
meas tran clock_fall_at when v(clkb)=$&half_vdd fall=1
meas tran write_sae_max max v(sae) from=22n to=34n
let sae_delay_ns = (rise_at - clock_at) * 1e9
let sae_reset_ns = (sae_fall_at - clock_fall_at) * 1e9
let write_sae_max_v = write_sae_max
print sae_delay_ns sae_reset_ns write_sae_max_v
.endc
.end
