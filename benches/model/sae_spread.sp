* sae_spread.sp    Clock to SAE time of twelve mismatch copies

* ==============================================================================
* One delay path
* ==============================================================================
* The clock's last stage, the bias block, the SAE delay and the load of 16
* amplifiers, with the bench's IBIAS source. Every copy is expanded with its
* own kit mismatch draw, so one seeded run gives twelve macros. The bias is
* woken as the sequencer does it, and the read comes 24 ns later, once the
* delay's own diode has settled.
.subckt delay_path clk_n clkb sae rd bias_en boost bench vdd vss
xclk   clk_n vss vss vdd vdd clkb merged_clkinv_8

* IBIAS from its own bench mirror, as in the column and macro benches
iref   pgate vss 10u
xmref  pgate  pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ib_src pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ib_src ibias 0

xbias  vcas vdly vdlyp ibias bias_en boost vdd vss bias
xsae   sae clkb rd vdly vdlyp vdd vss sae_delay
cw_vcas vcas vss 30f
cw_sae  sae vss 40f

vrefn  refn vss {vdd - 0.25}
vrbl   rbl  vss {vdd - 0.65}
xamp   hi_n lo_n rbl refn sae vcas vdd vss sense_amp
xload  hload lload rbl refn sae vcas vdd vss sense_load
.ends

* ==============================================================================
* Supplies and stimulus
* ==============================================================================
.param twake = 0.5n
.param tedge = 24n

vvdd   vdd   0 {vdd}
vbench bench 0 {vdd}

vclk   clk_s 0 pwl(0 0 {tedge} 0 {tedge + 0.1n} {vdd})
xbclk  clk_s 0 0 bench bench clk  merged_buf_4
xbrd   vdd   0 0 bench bench rd   merged_buf_2
vbe    be_s  0 pwl(0 0 {twake} 0 {twake + 0.1n} {vdd})
vbo    bo_s  0 pwl(0 0 {twake} 0 {twake + 0.1n} {vdd} {twake + 20n} {vdd} {twake + 20.1n} 0)
xbbe   be_s  0 0 bench bench bias_en merged_buf_2
xbbo   bo_s  0 0 bench bench boost   merged_buf_2

.include benches/sense_load.inc
.include spice/sae_delay.spice

* the clock's nand stage of control_timing, one for each copy as in the macro
xnand1  clk vdd 0 0 vdd vdd clk_n1  merged_nand2_4
xnand2  clk vdd 0 0 vdd vdd clk_n2  merged_nand2_4
xnand3  clk vdd 0 0 vdd vdd clk_n3  merged_nand2_4
xnand4  clk vdd 0 0 vdd vdd clk_n4  merged_nand2_4
xnand5  clk vdd 0 0 vdd vdd clk_n5  merged_nand2_4
xnand6  clk vdd 0 0 vdd vdd clk_n6  merged_nand2_4
xnand7  clk vdd 0 0 vdd vdd clk_n7  merged_nand2_4
xnand8  clk vdd 0 0 vdd vdd clk_n8  merged_nand2_4
xnand9  clk vdd 0 0 vdd vdd clk_n9  merged_nand2_4
xnand10 clk vdd 0 0 vdd vdd clk_n10 merged_nand2_4
xnand11 clk vdd 0 0 vdd vdd clk_n11 merged_nand2_4
xnand12 clk vdd 0 0 vdd vdd clk_n12 merged_nand2_4

xpath1  clk_n1  clkb1  sae1  rd bias_en boost bench vdd 0 delay_path
xpath2  clk_n2  clkb2  sae2  rd bias_en boost bench vdd 0 delay_path
xpath3  clk_n3  clkb3  sae3  rd bias_en boost bench vdd 0 delay_path
xpath4  clk_n4  clkb4  sae4  rd bias_en boost bench vdd 0 delay_path
xpath5  clk_n5  clkb5  sae5  rd bias_en boost bench vdd 0 delay_path
xpath6  clk_n6  clkb6  sae6  rd bias_en boost bench vdd 0 delay_path
xpath7  clk_n7  clkb7  sae7  rd bias_en boost bench vdd 0 delay_path
xpath8  clk_n8  clkb8  sae8  rd bias_en boost bench vdd 0 delay_path
xpath9  clk_n9  clkb9  sae9  rd bias_en boost bench vdd 0 delay_path
xpath10 clk_n10 clkb10 sae10 rd bias_en boost bench vdd 0 delay_path
xpath11 clk_n11 clkb11 sae11 rd bias_en boost bench vdd 0 delay_path
xpath12 clk_n12 clkb12 sae12 rd bias_en boost bench vdd 0 delay_path

* ==============================================================================
* Measurements
* ==============================================================================
.save v(clk) v(vdd)
+ v(clkb1) v(clkb2) v(clkb3) v(clkb4) v(clkb5) v(clkb6)
+ v(clkb7) v(clkb8) v(clkb9) v(clkb10) v(clkb11) v(clkb12)
+ v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6)
+ v(sae7) v(sae8) v(sae9) v(sae10) v(sae11) v(sae12)
.tran 0.05n {tedge + 5n}

.control
run
let half = v(vdd)[0] / 2
meas tran clk_at when v(clk)=$&half rise=1
let copy = 1
while copy <= 12
  meas tran clkb_at when v(clkb$&copy)=$&half rise=1
  meas tran sae_at when v(sae$&copy)=$&half rise=1
  let clkb_sae_ns = (sae_at - clkb_at) * 1e9
  let clk_sae_ns = (sae_at - clk_at) * 1e9
  echo "copy $&copy clkb_sae_ns $&clkb_sae_ns clk_sae_ns $&clk_sae_ns"
  let copy = copy + 1
end
.endc
.end
