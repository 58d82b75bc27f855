* sae_window.sp    Sense enable timing from the clock and the wordline

* ==============================================================================
* Supplies and references
* ==============================================================================
.param tck   = 20n
.param tedge = 10n
.param tin   = {tedge + tck/2}
* the bias turns on at the wake edge and the boost lasts one period
.param twake = {tedge + 0.3n}

vvdd   vdd   0 {vdd}
vvddp  vddp  0 {vdd}
vbench bench 0 {vdd}

iref   pgate 0 10u
xmref  pgate  pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ib_src pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ib_src ibias 0

* ==============================================================================
* Stimulus through kit buffers on the bench supply
* ==============================================================================
* Edge 0 wakes the bias. Edge 2 is the first read after the wake, edges 3 and 4
* are idle, edge 5 is the settled read and edge 6 follows it, after all 16
* amplifiers flipped. Every read is of word 0.
vclk   clk_s   0 pulse(0 {vdd} {tedge} 0.1n 0.1n {tck/2 - 0.1n} {tck})
vrst   rst_s   0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vrdy   rdy_s   0 {vdd}
ven    en_s    0 pwl(0 0 {tin + tck} 0 {tin + tck + 0.1n} {vdd}
+                    {tin + 2*tck} {vdd} {tin + 2*tck + 0.1n} 0
+                    {tin + 4*tck} 0 {tin + 4*tck + 0.1n} {vdd})
vbe    be_s    0 pwl(0 0 {twake} 0 {twake + 0.1n} {vdd})
vbo    bo_s    0 pwl(0 0 {twake} 0 {twake + 0.1n} {vdd} {twake + tck} {vdd} {twake + tck + 0.1n} 0)

xbclk  clk_s   0 0 bench bench clk      merged_buf_4
xbrst  rst_s   0 0 bench bench peri_rst merged_buf_2
xbrdy  rdy_s   0 0 bench bench ready    merged_buf_2
xben   en_s    0 0 bench bench en       merged_buf_2
xbbe   be_s    0 0 bench bench bias_en  merged_buf_2
xbbo   bo_s    0 0 bench bench boost    merged_buf_2

vlow   low   0 0
vsleep sleep 0 0

* ==============================================================================
* Control, decoder, delay and bias
* ==============================================================================
xctl ra0 ra1 ra2 ra3 rwlen wwlen pre_n clkb rd wr_d dclk clk en low low low low low
+ ready sleep peri_rst low vddp vdd 0 control_timing
xrow rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ra0 ra1 ra2 ra3 rwlen wwlen low vddp 0 row_decoder
xbias  vcas vdly vdlyp ibias bias_en boost vddp 0 bias
xsae   sae clkb rd vdly vdlyp vddp 0 sae_delay
cw_vcas vcas 0 30f
cw_pre  pre_n 0 40f
cw_sae  sae 0 40f

* read wordline 0 of 16 columns: 16 access gates and 16 wire pitches
crl0   rwl0 0 18f

* ==============================================================================
* Sixteen amplifiers
* ==============================================================================
* The bitline input toggles every cycle about the reference, so each read
* flips all 16 decisions.
vrefn  refn 0 {vdd - 0.25}
vrbl   rbl  0 pulse({vdd - 0.05} {vdd - 0.65} {tedge + tck/2} 0.1n 0.1n {tck - 0.1n} {2*tck})

xamp   hi_n lo_n rbl refn sae vcas vddp 0 sense_amp
xlat   q qb hi_n lo_n vddp 0 dout_latch
.include benches/sense_load.inc
.include $ROOT/spice/control_timing.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/sae_delay.spice
.include $ROOT/spice/dout_latch.spice
xload  hload lload rbl refn sae vcas vddp 0 sense_load

* ==============================================================================
* Measurements
* ==============================================================================
.save v(clk) v(clkb) v(sae) v(rwl0) v(vcas) v(vdd)
.tran 0.1n {tedge + 6*tck + 8n}

.control
run
let half = v(vdd)[0] / 2

* wake read at edge 2, settled read at edge 5, read after 16 flips at edge 6
meas tran clk_wake   when v(clk)=$&half  rise=3
meas tran wl_wake    when v(rwl0)=$&half rise=1
meas tran sae_wake   when v(sae)=$&half  rise=1
meas tran clk_settle when v(clk)=$&half  rise=6
meas tran wl_settle  when v(rwl0)=$&half rise=2
meas tran sae_settle when v(sae)=$&half  rise=2
meas tran clkb_settle when v(clkb)=$&half rise=6
meas tran clk_flip   when v(clk)=$&half  rise=7
meas tran sae_flip   when v(sae)=$&half  rise=3

let clk_sae_ns = (sae_settle - clk_settle) * 1e9
let wl_sae_ns = (sae_settle - wl_settle) * 1e9
let clk_wl_ns = (wl_settle - clk_settle) * 1e9
let clkb_sae_ns = (sae_settle - clkb_settle) * 1e9
let wake_shift_ns = (sae_wake - clk_wake) * 1e9 - clk_sae_ns
let flip_shift_ns = (sae_flip - clk_flip) * 1e9 - clk_sae_ns
print clk_sae_ns wl_sae_ns clk_wl_ns clkb_sae_ns wake_shift_ns flip_shift_ns

* VCAS at each SAE against its settled level
meas tran vcas_wake   find v(vcas) at=$&sae_wake
meas tran vcas_settle find v(vcas) at=$&sae_settle
meas tran vcas_flip   find v(vcas) at=$&sae_flip
let vcas_wake_mv = (vcas_wake - vcas_settle) * 1000
let vcas_flip_mv = (vcas_flip - vcas_settle) * 1000
print vcas_wake_mv vcas_flip_mv
.endc
.end
