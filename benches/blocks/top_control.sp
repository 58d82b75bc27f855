* top_control.sp    Control timing into the row decoder

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/precharge.spice
.include $ROOT/spice/write_driver.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/control_timing.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDDP from an ideal rail here, the header has its own bench. Inputs come from
* their own bench rail.
vvddp vddp  0 {vdd}
vbnch vbnch 0 {vdd}
vvss  vss   0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 50 MHz, rising edges at 10 ns + k * 20 ns. Inputs move 2 ns after an edge.
* The edge at 10 ns reads address 0000, then
*   30 ns  read  1111, every address flop rises
*   50 ns  read  0000, every address flop falls
*   70 ns  write 0110
*   90 ns  write 1001
vclk  clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
va0   a0_src  0 pwl(0 0 12n 0 12.1n {vdd} 32n {vdd} 32.1n 0 72n 0 72.1n {vdd})
va1   a1_src  0 pwl(0 0 12n 0 12.1n {vdd} 32n {vdd} 32.1n 0 52n 0 52.1n {vdd} 72n {vdd} 72.1n 0)
va2   a2_src  0 pwl(0 0 12n 0 12.1n {vdd} 32n {vdd} 32.1n 0 52n 0 52.1n {vdd} 72n {vdd} 72.1n 0)
va3   a3_src  0 pwl(0 0 12n 0 12.1n {vdd} 32n {vdd} 32.1n 0 72n 0 72.1n {vdd})
vwe   we_src  0 pwl(0 0 52n 0 52.1n {vdd})
vdin  d_src   0 pwl(0 0 52n 0 52.1n {vdd} 72n {vdd} 72.1n 0)
vrst  rst_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)

xbclk clk_src vss vss vbnch vbnch clk      sky130_fd_sc_hd__buf_4
xba0  a0_src  vss vss vbnch vbnch a0       sky130_fd_sc_hd__buf_2
xba1  a1_src  vss vss vbnch vbnch a1       sky130_fd_sc_hd__buf_2
xba2  a2_src  vss vss vbnch vbnch a2       sky130_fd_sc_hd__buf_2
xba3  a3_src  vss vss vbnch vbnch a3       sky130_fd_sc_hd__buf_2
xbwe  we_src  vss vss vbnch vbnch we       sky130_fd_sc_hd__buf_2
xbdin d_src   vss vss vbnch vbnch din      sky130_fd_sc_hd__buf_4
xbrst rst_src vss vss vbnch vbnch peri_rst sky130_fd_sc_hd__buf_2
xbiso rst_src vss vss vbnch vbnch iso      sky130_fd_sc_hd__buf_4
xben  vbnch   vss vss vbnch vbnch en       sky130_fd_sc_hd__buf_2
xbrdy vbnch   vss vss vbnch vbnch ready    sky130_fd_sc_hd__buf_2
xbslp vss     vss vss vbnch vbnch sleep    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

xdut ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ rwlen wwlen pre_n clkb rd clk en we a0 a1 a2 a3
+ din din din din din din din din din din din din din din din din
+ ready sleep peri_rst iso vddp vddp vss control

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

xdec rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ra0 ra1 ra2 ra3 rwlen wwlen iso vddp vss row_decoder

* estimated wordline loads, 16 access gates and wire each
crwl0  rwl0  0 40f
crwl1  rwl1  0 40f
crwl2  rwl2  0 40f
crwl3  rwl3  0 40f
crwl4  rwl4  0 40f
crwl5  rwl5  0 40f
crwl6  rwl6  0 40f
crwl7  rwl7  0 40f
crwl8  rwl8  0 40f
crwl9  rwl9  0 40f
crwl10 rwl10 0 40f
crwl11 rwl11 0 40f
crwl12 rwl12 0 40f
crwl13 rwl13 0 40f
crwl14 rwl14 0 40f
crwl15 rwl15 0 40f
cwwl0  wwl0  0 40f
cwwl1  wwl1  0 40f
cwwl2  wwl2  0 40f
cwwl3  wwl3  0 40f
cwwl4  wwl4  0 40f
cwwl5  wwl5  0 40f
cwwl6  wwl6  0 40f
cwwl7  wwl7  0 40f
cwwl8  wwl8  0 40f
cwwl9  wwl9  0 40f
cwwl10 wwl10 0 40f
cwwl11 wwl11 0 40f
cwwl12 wwl12 0 40f
cwwl13 wwl13 0 40f
cwwl14 wwl14 0 40f
cwwl15 wwl15 0 40f

* 16 read precharge devices and 16 reference samplers on pre_n
xp0  vddp pre_n vddp precharge
xp1  vddp pre_n vddp precharge
xp2  vddp pre_n vddp precharge
xp3  vddp pre_n vddp precharge
xp4  vddp pre_n vddp precharge
xp5  vddp pre_n vddp precharge
xp6  vddp pre_n vddp precharge
xp7  vddp pre_n vddp precharge
xp8  vddp pre_n vddp precharge
xp9  vddp pre_n vddp precharge
xp10 vddp pre_n vddp precharge
xp11 vddp pre_n vddp precharge
xp12 vddp pre_n vddp precharge
xp13 vddp pre_n vddp precharge
xp14 vddp pre_n vddp precharge
xp15 vddp pre_n vddp precharge
xr0  vddp pre_n vddp precharge
xr1  vddp pre_n vddp precharge
xr2  vddp pre_n vddp precharge
xr3  vddp pre_n vddp precharge
xr4  vddp pre_n vddp precharge
xr5  vddp pre_n vddp precharge
xr6  vddp pre_n vddp precharge
xr7  vddp pre_n vddp precharge
xr8  vddp pre_n vddp precharge
xr9  vddp pre_n vddp precharge
xr10 vddp pre_n vddp precharge
xr11 vddp pre_n vddp precharge
xr12 vddp pre_n vddp precharge
xr13 vddp pre_n vddp precharge
xr14 vddp pre_n vddp precharge
xr15 vddp pre_n vddp precharge
cpre pre_n 0 40f

* write data into the write drivers of the first four columns, the others as
* their input capacitance
xw0  wbl0 wblb0 wd0 vddp vss write_driver
xw1  wbl1 wblb1 wd1 vddp vss write_driver
xw2  wbl2 wblb2 wd2 vddp vss write_driver
xw3  wbl3 wblb3 wd3 vddp vss write_driver
cwbl0 wbl0 0 60f
cwbl1 wbl1 0 60f
cwbl2 wbl2 0 60f
cwbl3 wbl3 0 60f
cwd4  wd4  0 5f
cwd5  wd5  0 5f
cwd6  wd6  0 5f
cwd7  wd7  0 5f
cwd8  wd8  0 5f
cwd9  wd9  0 5f
cwd10 wd10 0 5f
cwd11 wd11 0 5f
cwd12 wd12 0 5f
cwd13 wd13 0 5f
cwd14 wd14 0 5f
cwd15 wd15 0 5f

* sense delay input, the dout latch enables and wire
xlclk clkb vss vss vddp vddp clk_l sky130_fd_sc_hd__inv_2
cclkb clkb 0 40f
xlrd  rd   vss vss vddp vddp rd_l  sky130_fd_sc_hd__inv_1
crd   rd   0 20f

.tran 0.2n 96n
.save v(vddp) v(clk) v(clkb) v(pre_n) v(rwlen) v(wwlen) v(rd) v(ra0) v(ra1) v(ra2) v(ra3)
+ v(xdec.pl0) v(xdec.pl1) v(xdec.pl2) v(xdec.pl3) v(xdec.ph0) v(xdec.ph1) v(xdec.ph2) v(xdec.ph3)
+ v(rwl15)

.control
run

* ------------------------------------------------------------------------------
* Clock to enables and precharge
* ------------------------------------------------------------------------------

let vsup = v(vddp)[0]
let half = vsup / 2
let band = 0.1 * vsup

meas tran t_rwlen   trig v(clk) val=$&half rise=2 targ v(rwlen) val=$&half rise=2
meas tran t_wwlen   trig v(clk) val=$&half rise=4 targ v(wwlen) val=$&half rise=1
meas tran t_pre_off trig v(clk) val=$&half rise=2 targ v(pre_n) val=$&half rise=2
meas tran t_pre_on  trig v(clk) val=$&half fall=2 targ v(pre_n) val=$&half fall=2
meas tran t_rwl_off trig v(clk) val=$&half fall=2 targ v(rwl15) val=$&half fall=1

let clk_rwlen_ns  = t_rwlen * 1e9
let clk_wwlen_ns  = t_wwlen * 1e9
let clk_pre_n_ns  = t_pre_off * 1e9
let clk_pre_on_ns = t_pre_on * 1e9
let wl_pre_overlap_ns = (t_rwl_off - t_pre_on) * 1e9
echo "clk_rwlen_ns = $&clk_rwlen_ns"
echo "clk_wwlen_ns = $&clk_wwlen_ns"
echo "clk_pre_n_ns = $&clk_pre_n_ns"
echo "clk_pre_on_ns = $&clk_pre_on_ns"
echo "wl_pre_overlap_ns = $&wl_pre_overlap_ns"

* ------------------------------------------------------------------------------
* Wordline enable margin
* ------------------------------------------------------------------------------

* A predecode line has settled once it stays within 10 % of VDDP of its final
* level. Glitches on lines that end where they started count too.
compose cycles   values 1 2 3 4
compose is_write values 0 0 1 1
let wlen_margin_ns = 1e3
let settle_ns = 0
let k = 0
while k < length(cycles)
  let edge = 10e-9 + cycles[k] * 20e-9
  let tend = edge + 5e-9
  let window = (time gt edge) * (time lt tend)
  let t_last = edge
  foreach line xdec.pl0 xdec.pl1 xdec.pl2 xdec.pl3 xdec.ph0 xdec.ph1 xdec.ph2 xdec.ph3
    meas tran v_final find v($line) at=$&tend
    let outside = abs(v($line) - v_final) gt band
    let t_line = vecmax(time * outside * window)
    if t_line > t_last
      let t_last = t_line
    end
  end
  if is_write[k] > 0.5
    meas tran t_enable when v(wwlen)=$&half rise=1 from=$&edge to=$&tend
  else
    meas tran t_enable when v(rwlen)=$&half rise=1 from=$&edge to=$&tend
  end
  let margin = (t_enable - t_last) * 1e9
  let settle = (t_last - edge) * 1e9
  let at_ns = edge * 1e9
  echo "cycle at $&at_ns ns: predecode settled $&settle ns, margin $&margin ns"
  if margin < wlen_margin_ns
    let wlen_margin_ns = margin
  end
  if settle > settle_ns
    let settle_ns = settle
  end
  let k = k + 1
end

echo "predecode_settle_ns = $&settle_ns"
echo "wlen_margin_ns = $&wlen_margin_ns"
.endc

.end
