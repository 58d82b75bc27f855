* macro.sp    Whole macro: checkerboard and inverse written and read at 50 MHz

* ==============================================================================
* Timing and fixture
* ==============================================================================
.param tck = 20n
.param tedge = 10n
.param thold = 0.5n
.param tin = {tedge + 2*tck + thold}

.include benches/macro_fixture.inc

* ==============================================================================
* Stimulus through kit buffers (fingers merged) on the bench supply
* ==============================================================================
* READY rises after edge 3, once the reset release has passed the
* sequencer's synchroniser and the wake. Accesses start at edge 4 (90 ns):
* 16 writes, 16 reads, 16 inverse writes, 16 reads. Every input changes at
* the datasheet's hold time after the rising edge, so each corner also checks
* that hold.
vclk   clk_s   0 pulse(0 {vdd} {tedge} 0.1n 0.1n {tck/2 - 0.1n} {tck})
vrst   rst_s   0 pwl(0 0 3n 0 3.1n {vdd})
vslp   sleep_s 0 0
ven    en_s    0 {vdd}
vwe    we_s    0 pulse({vdd} 0 {tin + 17*tck} 0.1n 0.1n {16*tck - 0.1n} {32*tck})
va0    a0_s    0 pulse(0 {vdd} {tin + 2*tck} 0.1n 0.1n {tck - 0.1n} {2*tck})
va1    a1_s    0 pulse(0 {vdd} {tin + 3*tck} 0.1n 0.1n {2*tck - 0.1n} {4*tck})
va2    a2_s    0 pulse(0 {vdd} {tin + 5*tck} 0.1n 0.1n {4*tck - 0.1n} {8*tck})
va3    a3_s    0 pulse(0 {vdd} {tin + 9*tck} 0.1n 0.1n {8*tck - 0.1n} {16*tck})
vinv   inv_s   0 pulse(0 {vdd} {tin + 33*tck} 0.1n 0.1n {40*tck} {80*tck})

xbclk  clk_s   0 0 bench bench clk     merged_buf_4
xbrst  rst_s   0 0 bench bench reset_n merged_buf_2
xbslp  sleep_s 0 0 bench bench sleep   merged_buf_2
xben   en_s    0 0 bench bench en      merged_buf_2
xbwe   we_s    0 0 bench bench we      merged_buf_2
xba0   a0_s    0 0 bench bench a0      merged_buf_2
xba1   a1_s    0 0 bench bench a1      merged_buf_2
xba2   a2_s    0 0 bench bench a2      merged_buf_2
xba3   a3_s    0 0 bench bench a3      merged_buf_2

* checkerboard: even bits follow a0, odd bits its complement, both flipped by inv
xdeven a0_s inv_s 0 0 bench bench even_s sky130_fd_sc_hd__xor2_1
xdodd  a0_s inv_s 0 0 bench bench odd_s  sky130_fd_sc_hd__xnor2_1
xbd0   even_s 0 0 bench bench d0  merged_buf_2
xbd1   odd_s  0 0 bench bench d1  merged_buf_2
xbd2   even_s 0 0 bench bench d2  merged_buf_2
xbd3   odd_s  0 0 bench bench d3  merged_buf_2
xbd4   even_s 0 0 bench bench d4  merged_buf_2
xbd5   odd_s  0 0 bench bench d5  merged_buf_2
xbd6   even_s 0 0 bench bench d6  merged_buf_2
xbd7   odd_s  0 0 bench bench d7  merged_buf_2
xbd8   even_s 0 0 bench bench d8  merged_buf_2
xbd9   odd_s  0 0 bench bench d9  merged_buf_2
xbd10  even_s 0 0 bench bench d10 merged_buf_2
xbd11  odd_s  0 0 bench bench d11 merged_buf_2
xbd12  even_s 0 0 bench bench d12 merged_buf_2
xbd13  odd_s  0 0 bench bench d13 merged_buf_2
xbd14  even_s 0 0 bench bench d14 merged_buf_2
xbd15  odd_s  0 0 bench bench d15 merged_buf_2

* ==============================================================================
* Run
* ==============================================================================
* Only the vectors that the measurements read are kept, which saves memory.
.save v(clk) v(reset_n) v(sleep) v(ready) v(en) v(we) v(a0) v(a1) v(a2) v(a3) v(d0)
+ v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13)
+ v(d14) v(d15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vvdd)
+ i(vvdda) i(vibias) i(vvref) v(vdd) v(vdda) v(ibias) v(vref) v(xdut.sae)
+ v(xdut.xrow.pl0) v(xdut.xrow.pl1) v(xdut.xrow.pl2) v(xdut.xrow.pl3) v(xdut.xrow.ph0)
+ v(xdut.xrow.ph1) v(xdut.xrow.ph2) v(xdut.xrow.ph3) v(xdut.rwlen) v(xdut.wwlen)

* Device bypass cuts this run by about a fifth. The convergence target checks
* this bench's figures with it against a tight reference without it.
.option bypass=1
.tran 0.5n {tedge + 68*tck}

* The control block runs the analysis itself and then quits, so batch mode
* does not run it a second time.
.control
set wr_singlescale
set wr_vecnames
run
wrdata readback.txt v(clk) v(reset_n) v(sleep) v(ready) v(en) v(we) v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ i(vvdd) i(vvdda) i(vibias) i(vvref) v(vdd) v(vdda) v(ibias) v(vref) v(xdut.sae)
+ v(xdut.xrow.pl0) v(xdut.xrow.pl1) v(xdut.xrow.pl2) v(xdut.xrow.pl3)
+ v(xdut.xrow.ph0) v(xdut.xrow.ph1) v(xdut.xrow.ph2) v(xdut.xrow.ph3)
+ v(xdut.rwlen) v(xdut.wwlen)
quit
.endc
.end
