* column.sp    One column with real control, decoder, delay and bias

* ==============================================================================
* Supplies and references
* ==============================================================================
.param tck = 20n
.param tedge = 10n
* Inputs change with the falling clock edge, which already sets the time step,
* so the stimulus adds few time points of its own.
.param tin = {tedge + tck/2}

vvdd   vdd   0 {vdd}
vvddp  vddp  0 {vdd}
vvdda  vdda  0 {vdda}
vbench bench 0 {vdd}

vvref  vref_src 0 {vdd - 0.25}
rvref  vref_src vref 1k

iref   pgate 0 10u
xmref  pgate  pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ib_src pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ib_src ibias 0

* ==============================================================================
* Stimulus through kit buffers (fingers merged) on the bench supply
* ==============================================================================
* The array starts with word 0 set and every other word clear. Edge 1 reads
* word 0 (held against 15 leaking cells) and edge 2 reads word 1
* (discharging). Edges 3 to 11 write the checkerboard into the nine words
* that change (0 and the odd words), because the even words already hold it.
* Edges 12 to 59 read the checkerboard, write its inverse and read it, with
* the address counting from word 0.
* Each address bit is the sum of the first eleven edges' pattern and a
* counter that reads word 0 at edge 12.
vclk   clk_s   0 pulse(0 {vdd} {tedge} 0.1n 0.1n {tck/2 - 0.1n} {tck})
vrst   rst_s   0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vrdy   rdy_s   0 {vdd}
ven    en_s    0 pwl(0 0 {tin} 0 {tin + 0.1n} {vdd})
vwe    we_s    0 pwl(0 0 {tin + 2*tck} 0 {tin + 2*tck + 0.1n} {vdd}
+                    {tin + 11*tck} {vdd} {tin + 11*tck + 0.1n} 0
+                    {tin + 27*tck} 0 {tin + 27*tck + 0.1n} {vdd}
+                    {tin + 43*tck} {vdd} {tin + 43*tck + 0.1n} 0)

* words 0 1 0 1 3 5 7 9 11 13 15 at edges 1 to 11
va0p   a0_s    a0_c pwl(0 0 {tin + tck} 0 {tin + tck + 0.1n} {vdd}
+                    {tin + 2*tck} {vdd} {tin + 2*tck + 0.1n} 0
+                    {tin + 3*tck} 0 {tin + 3*tck + 0.1n} {vdd}
+                    {tin + 11*tck} {vdd} {tin + 11*tck + 0.1n} 0)
va1p   a1_s    a1_c pwl(0 0 {tin + 4*tck} 0 {tin + 4*tck + 0.1n} {vdd}
+                    {tin + 5*tck} {vdd} {tin + 5*tck + 0.1n} 0
+                    {tin + 6*tck} 0 {tin + 6*tck + 0.1n} {vdd}
+                    {tin + 7*tck} {vdd} {tin + 7*tck + 0.1n} 0
+                    {tin + 8*tck} 0 {tin + 8*tck + 0.1n} {vdd}
+                    {tin + 9*tck} {vdd} {tin + 9*tck + 0.1n} 0
+                    {tin + 10*tck} 0 {tin + 10*tck + 0.1n} {vdd}
+                    {tin + 11*tck} {vdd} {tin + 11*tck + 0.1n} 0)
va2p   a2_s    a2_c pwl(0 0 {tin + 5*tck} 0 {tin + 5*tck + 0.1n} {vdd}
+                    {tin + 7*tck} {vdd} {tin + 7*tck + 0.1n} 0
+                    {tin + 9*tck} 0 {tin + 9*tck + 0.1n} {vdd}
+                    {tin + 11*tck} {vdd} {tin + 11*tck + 0.1n} 0)
va3p   a3_s    a3_c pwl(0 0 {tin + 7*tck} 0 {tin + 7*tck + 0.1n} {vdd}
+                    {tin + 11*tck} {vdd} {tin + 11*tck + 0.1n} 0)

* address counter from edge 12
va0c   a0_c    0 pulse(0 {vdd} {tin + 12*tck} 0.1n 0.1n {tck - 0.1n} {2*tck})
va1c   a1_c    0 pulse(0 {vdd} {tin + 13*tck} 0.1n 0.1n {2*tck - 0.1n} {4*tck})
va2c   a2_c    0 pulse(0 {vdd} {tin + 15*tck} 0.1n 0.1n {4*tck - 0.1n} {8*tck})
va3c   a3_c    0 pulse(0 {vdd} {tin + 19*tck} 0.1n 0.1n {8*tck - 0.1n} {16*tck})
vinv   inv_s   0 pulse(0 {vdd} {tin + 27*tck} 0.1n 0.1n {40*tck} {80*tck})

xbclk  clk_s   0 0 bench bench clk     merged_buf_4
xbrst  rst_s   0 0 bench bench peri_rst merged_buf_2
xbrstn rst_s   0 0 bench bench reset_n  sky130_fd_sc_hd__inv_1
xbrdy  rdy_s   0 0 bench bench ready   merged_buf_2
xben   en_s    0 0 bench bench en      merged_buf_2
xbwe   we_s    0 0 bench bench we      merged_buf_2
xba0   a0_s    0 0 bench bench a0      merged_buf_2
xba1   a1_s    0 0 bench bench a1      merged_buf_2
xba2   a2_s    0 0 bench bench a2      merged_buf_2
xba3   a3_s    0 0 bench bench a3      merged_buf_2
* checkerboard: bit 0 of word i is set for odd i, flipped by inv
xdata  a0_s inv_s 0 0 bench bench d_s sky130_fd_sc_hd__xor2_1
xbd0   d_s     0 0 bench bench d0      merged_buf_2

* the sequencer's signals held in the awake state
vlow   low 0 0
vsleep sleep 0 0
vhigh  high_s 0 {vdd}
xbbe   high_s 0 0 bench bench bias_en merged_buf_2

* ==============================================================================
* Control, decoder, delay and bias
* ==============================================================================
.include spice/control_timing.spice
.include spice/row_decoder.spice
.include spice/sae_delay.spice

* the timing part of the control and the one data register this column uses
xctl ra0 ra1 ra2 ra3 rwlen wwlen pre_n clkb rd wr_d dclk clk en we a0 a1 a2 a3
+ ready sleep peri_rst low vddp vdd 0 control_timing
xd0  dclk d0 wr_d 0 0 vddp vddp wd0 sky130_fd_sc_hd__edfxtp_1
xrow rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ra0 ra1 ra2 ra3 rwlen wwlen low vddp 0 row_decoder
xbias  vcas vdly vdlyp ibias bias_en low vddp 0 bias
xsae   sae clkb rd vdly vdlyp vddp 0 sae_delay
cw_vcas vcas 0 30f
cw_vref vref 0 30f
cw_pre  pre_n 0 40f
cw_sae  sae 0 40f

* ==============================================================================
* Column under test
* ==============================================================================
xcol q qb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd0 pre_n sae vcas vref vddp vdda vdd 0 column
xiso dout0 qb low vdd 0 iso_out
xnext dout0 0 0 bench bench cq sky130_fd_sc_hd__inv_1
cw_dout dout0 0 5f

* ==============================================================================
* Loads of the other 15 columns
* ==============================================================================
* Each wordline sees 15 more access gates (about 0.7 fF each) and 15 wire
* pitches of 0.4 fF.
crl0  rwl0  0 17f
crl1  rwl1  0 17f
crl2  rwl2  0 17f
crl3  rwl3  0 17f
crl4  rwl4  0 17f
crl5  rwl5  0 17f
crl6  rwl6  0 17f
crl7  rwl7  0 17f
crl8  rwl8  0 17f
crl9  rwl9  0 17f
crl10 rwl10 0 17f
crl11 rwl11 0 17f
crl12 rwl12 0 17f
crl13 rwl13 0 17f
crl14 rwl14 0 17f
crl15 rwl15 0 17f
cwl0  wwl0  0 27f
cwl1  wwl1  0 27f
cwl2  wwl2  0 27f
cwl3  wwl3  0 27f
cwl4  wwl4  0 27f
cwl5  wwl5  0 27f
cwl6  wwl6  0 27f
cwl7  wwl7  0 27f
cwl8  wwl8  0 27f
cwl9  wwl9  0 27f
cwl10 wwl10 0 27f
cwl11 wwl11 0 27f
cwl12 wwl12 0 27f
cwl13 wwl13 0 27f
cwl14 wwl14 0 27f
cwl15 wwl15 0 27f

* The other 15 amplifiers fire on VCAS and SAE with their inputs on VREF, so
* their kick lands on the shared nodes as in the macro. They are drawn as one
* amplifier whose every device carries the multiplier 15, which gives the same
* load with one device evaluation where there were 15.
* scripts/write_netlists.py types it out from spice/sense_amp.spice.
.include benches/sense_load.inc

xload hload lload vref vref sae vcas vddp 0 sense_load

* ==============================================================================
* Stored pattern
* ==============================================================================
* The column is simulated from its flat extraction, so the cell nodes are
* named xcellN_q.
.ic v(xcol.xcell0_q)={vdda} v(xcol.xcell0_qb)=0
.ic v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdda}
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdda}
.ic v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdda}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdda}
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdda}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdda}
.ic v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdda}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdda}
.ic v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdda}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdda}
.ic v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdda}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdda}
.ic v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdda}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdda}
.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdda}

* ==============================================================================
* Measurements
* ==============================================================================
* Only the vectors that the measurements read are kept, which saves memory.
.save v(clk) v(reset_n) v(sleep) v(ready) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(d0)
+ v(dout0) v(sae) v(xcol.rbl) v(xcol.refn) v(vdd) v(rwl1)

* Device bypass cuts this run by about a fifth, and a 2 ns largest step lets
* the idle half of each cycle pass in a few steps. The convergence target
* checks this bench's figures with both against a tight reference without
* them.
.option bypass=1
.tran 2n {tedge + 60*tck}

* The control block runs the analysis itself and then quits, so batch mode
* does not run it a second time.
.control
set wr_singlescale
set wr_vecnames
run

* bitline difference at sense enable, held (edge 1) against discharging (edge 2)
let half = v(vdd)[0]/2
meas tran rbl_held find v(xcol.rbl) when v(sae)=$&half rise=1 td=30n
meas tran rbl_fall find v(xcol.rbl) when v(sae)=$&half rise=1 td=50n
let rbl_diff_mv = (rbl_held - rbl_fall)*1000
print rbl_diff_mv

* margins against the sampled reference at the same instants
meas tran refn_held find v(xcol.refn) when v(sae)=$&half rise=1 td=30n
meas tran refn_fall find v(xcol.refn) when v(sae)=$&half rise=1 td=50n
let held_margin_mv = (rbl_held - refn_held)*1000
let fall_margin_mv = (refn_fall - rbl_fall)*1000
print held_margin_mv fall_margin_mv

* sense enable timing of the discharging read, from CLK and from its wordline
meas tran clk_fall_read when v(clk)=$&half rise=1 td=49n
meas tran sae_fall_read when v(sae)=$&half rise=1 td=50n
meas tran wl_fall_read when v(rwl1)=$&half rise=1 td=49n
let clk_sae_ns = (sae_fall_read - clk_fall_read)*1e9
let wl_sae_ns = (sae_fall_read - wl_fall_read)*1e9
print clk_sae_ns wl_sae_ns

* differential kick: change of RBL - REFN over the first 0.5 ns of the held
* decision
meas tran t_sae when v(sae)=$&half rise=1 td=30n
let t_end = t_sae + 0.5e-9
let diff = v(xcol.rbl) - v(xcol.refn)
meas tran diff_at_sae find diff at=$&t_sae
meas tran diff_late find diff at=$&t_end
let kick = abs(diff_late - diff_at_sae)
let kick_mv = kick*1000
print kick_mv

wrdata readback.txt v(clk) v(reset_n) v(sleep) v(ready) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(dout0)
quit
.endc
.end
