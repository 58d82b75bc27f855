* retention.sp    Wake from a collapsed rail, sleep with data held, wake again

* ==============================================================================
* Timing and fixture
* ==============================================================================
* Rising edges at 10 ns + k x 20 ns. The macro starts asleep with VDDP at 0 V
* and the checkerboard held. SLEEP falls after edge 2, writes at edges 3 and 4
* (READY low) must be ignored, and edges 5 and 6 read words 0 and 1. SLEEP
* rises before edge 7, whose write must be ignored, and the macro sleeps from
* edge 8 to edge 14 with writes presented throughout. After the second release
* the writes at edges 15 and 16 must be ignored, and edges 17 and 18 read words
* 12 and 13, so every column returns a 0 and a 1. Every presented write
* carries the inverse of the stored word. The stored nodes of all 256 cells
* are read at the end of the run, which shows the retention of every word
* without a read cycle for each.
* VDDP takes tens of microseconds to decay at ff, but the header passes only a
* few nA at any VDDP, so the sleep current is taken over the last 0.1 us
* (five clock periods) before the second release without waiting for VDDP to
* settle. The header's turn-off transient ends within the first sleep period.
.param tck = 20n
.param tedge = 10n
.param tin = {tedge + 5n}

.include benches/macro_fixture.inc
.include benches/checkerboard.ic
.include benches/stored_nodes.inc
.ic v(xdut.vddp)=0

* ==============================================================================
* Stimulus through kit buffers (fingers merged) on the bench supply
* ==============================================================================
vclk   clk_s   0 pulse(0 {vdd} {tedge} 0.1n 0.1n {tck/2 - 0.1n} {tck})
vrst   rst_s   0 pwl(0 0 3n 0 3.1n {vdd})
vslp   sleep_s 0 pwl(0 {vdd} {tin + 2*tck} {vdd} {tin + 2*tck + 0.1n} 0
+                    {tin + 6*tck} 0 {tin + 6*tck + 0.1n} {vdd}
+                    {tin + 14*tck} {vdd} {tin + 14*tck + 0.1n} 0)
ven    en_s    0 {vdd}
vwe    we_s    0 pwl(0 {vdd} {tin + 4*tck} {vdd} {tin + 4*tck + 0.1n} 0
+                    {tin + 6*tck} 0 {tin + 6*tck + 0.1n} {vdd}
+                    {tin + 16*tck} {vdd} {tin + 16*tck + 0.1n} 0)
va0    a0_s    0 pulse(0 {vdd} {tin + 5*tck} 0.1n 0.1n {tck - 0.1n} {2*tck})
va1    a1_s    0 pulse(0 {vdd} {tin + 6*tck} 0.1n 0.1n {2*tck - 0.1n} {4*tck})
va2    a2_s    0 pulse(0 {vdd} {tin + 8*tck} 0.1n 0.1n {4*tck - 0.1n} {8*tck})
va3    a3_s    0 pulse(0 {vdd} {tin + 12*tck} 0.1n 0.1n {8*tck - 0.1n} {16*tck})
vinv   inv_s   0 {vdd}

xbclk  clk_s   0 0 bench bench clk     merged_buf_4
xbrst  rst_s   0 0 bench bench reset_n merged_buf_2
xbslp  sleep_s 0 0 bench bench sleep   merged_buf_2
xben   en_s    0 0 bench bench en      merged_buf_2
xbwe   we_s    0 0 bench bench we      merged_buf_2
xba0   a0_s    0 0 bench bench a0      merged_buf_2
xba1   a1_s    0 0 bench bench a1      merged_buf_2
xba2   a2_s    0 0 bench bench a2      merged_buf_2
xba3   a3_s    0 0 bench bench a3      merged_buf_2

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
+ i(vvdda) i(vibias) i(vvref) v(xdut.sae) v(xdut.vcas) v(xdut.bias_en) v(xdut.vddp)

.tran 0.5n {tedge + 19*tck}

* The control block runs the analysis itself and then quits, so batch mode
* does not run it a second time.
.control
set wr_singlescale
set wr_vecnames
run
* every saved vector, with the stored nodes from stored_nodes.inc
wrdata readback.txt all
quit
.endc
.end
