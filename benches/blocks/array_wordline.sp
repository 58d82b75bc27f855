* ==============================================================================
* array_wordline.sp    Decoder delay and wordline rise
* ==============================================================================

.include $ROOT/spice/row_decoder.spice

* ------------------------------------------------------------------------------
* Wordline load
* ------------------------------------------------------------------------------
* One row of 16 columns. The cells hold 0, so every read stack is on below its
* access device, and their bitlines are held by the bench.

.subckt row_load rwl wwl rbl wbl wblb vdda vss
xc0     wbl wblb rbl wwl rwl vdda vss bitcell
xc1     wbl wblb rbl wwl rwl vdda vss bitcell
xc2     wbl wblb rbl wwl rwl vdda vss bitcell
xc3     wbl wblb rbl wwl rwl vdda vss bitcell
xc4     wbl wblb rbl wwl rwl vdda vss bitcell
xc5     wbl wblb rbl wwl rwl vdda vss bitcell
xc6     wbl wblb rbl wwl rwl vdda vss bitcell
xc7     wbl wblb rbl wwl rwl vdda vss bitcell
xc8     wbl wblb rbl wwl rwl vdda vss bitcell
xc9     wbl wblb rbl wwl rwl vdda vss bitcell
xc10    wbl wblb rbl wwl rwl vdda vss bitcell
xc11    wbl wblb rbl wwl rwl vdda vss bitcell
xc12    wbl wblb rbl wwl rwl vdda vss bitcell
xc13    wbl wblb rbl wwl rwl vdda vss bitcell
xc14    wbl wblb rbl wwl rwl vdda vss bitcell
xc15    wbl wblb rbl wwl rwl vdda vss bitcell
* estimated wire, 0.4 fF per cell
crwl    rwl vss 6.4f
cwwl    wwl vss 6.4f
.ends

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench  vbench 0 {vdd}
vvdda   vdda   0 {vdda}
* VDDP collapses after the last write and comes back in 5 ns, faster than the
* header ever restores it, to stress the clamps while the NAND3 outputs lag.
vvddp   vddp   0 pwl(0 {vdd-0.01} 49n {vdd-0.01} 51n 0 55n 0 60n {vdd-0.01})
vvss    vss    0 0
vrbl    rbl    0 {vdd-0.01}
vwbl    wbl    0 0
vwblb   wblb   0 {vdd-0.01}

* ------------------------------------------------------------------------------
* Clock, address and enables
* ------------------------------------------------------------------------------
* Edges at 1, 11, 21, 31 and 41 ns. The address goes 1111, 0000, 1111, 0000,
* 1111: read row 0, read row 15, write row 0, write row 15. The enables rise
* 1.8 ns after the clock and fall with it.
vclk    clk_in   0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vaddr   addr_in  0 pwl(0 {vdd} 6n {vdd} 6.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd})
vrwlen  rwlen_in 0 pwl(0 0 12.8n 0 12.9n {vdd} 16n {vdd} 16.1n 0 22.8n 0 22.9n {vdd} 26n {vdd} 26.1n 0)
vwwlen  wwlen_in 0 pwl(0 0 32.8n 0 32.9n {vdd} 36n {vdd} 36.1n 0 42.8n 0 42.9n {vdd} 46n {vdd} 46.1n 0)
viso    iso_in   0 pwl(0 0 47.5n 0 47.6n {vdd} 63n {vdd} 63.1n 0)
xbclk   clk_in   vss vss vbench vbench clk   sky130_fd_sc_hd__buf_4
xbaddr  addr_in  vss vss vbench vbench d     sky130_fd_sc_hd__buf_4
* enables from and2_4 as in the control
xbrwlen rwlen_in vbench vss vss vbench vbench rwlen sky130_fd_sc_hd__and2_4
xbwwlen wwlen_in vbench vss vss vbench vbench wwlen sky130_fd_sc_hd__and2_4
xbiso   iso_in   vss vss vbench vbench iso   sky130_fd_sc_hd__buf_2

* address flops as in the control
xff0    clk d vss vss vbench vbench a0 sky130_fd_sc_hd__dfxtp_1
xff1    clk d vss vss vbench vbench a1 sky130_fd_sc_hd__dfxtp_1
xff2    clk d vss vss vbench vbench a2 sky130_fd_sc_hd__dfxtp_1
xff3    clk d vss vss vbench vbench a3 sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Decoder and loads
* ------------------------------------------------------------------------------
xdec    rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+       rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+       wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+       wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+       a0 a1 a2 a3 rwlen wwlen iso vddp vss row_decoder

* rows 0 and 15 carry real cells
xload0  rwl0  wwl0  rbl wbl wblb vdda vss row_load
xload15 rwl15 wwl15 rbl wbl wblb vdda vss row_load

* Loaded rows hold 0, as the comment on row_load says, so the latches never
* start from a metastable operating point.
.ic v(xload0.xc0.q)=0 v(xload0.xc0.qb)={vdda}
.ic v(xload0.xc1.q)=0 v(xload0.xc1.qb)={vdda}
.ic v(xload0.xc2.q)=0 v(xload0.xc2.qb)={vdda}
.ic v(xload0.xc3.q)=0 v(xload0.xc3.qb)={vdda}
.ic v(xload0.xc4.q)=0 v(xload0.xc4.qb)={vdda}
.ic v(xload0.xc5.q)=0 v(xload0.xc5.qb)={vdda}
.ic v(xload0.xc6.q)=0 v(xload0.xc6.qb)={vdda}
.ic v(xload0.xc7.q)=0 v(xload0.xc7.qb)={vdda}
.ic v(xload0.xc8.q)=0 v(xload0.xc8.qb)={vdda}
.ic v(xload0.xc9.q)=0 v(xload0.xc9.qb)={vdda}
.ic v(xload0.xc10.q)=0 v(xload0.xc10.qb)={vdda}
.ic v(xload0.xc11.q)=0 v(xload0.xc11.qb)={vdda}
.ic v(xload0.xc12.q)=0 v(xload0.xc12.qb)={vdda}
.ic v(xload0.xc13.q)=0 v(xload0.xc13.qb)={vdda}
.ic v(xload0.xc14.q)=0 v(xload0.xc14.qb)={vdda}
.ic v(xload0.xc15.q)=0 v(xload0.xc15.qb)={vdda}
.ic v(xload15.xc0.q)=0 v(xload15.xc0.qb)={vdda}
.ic v(xload15.xc1.q)=0 v(xload15.xc1.qb)={vdda}
.ic v(xload15.xc2.q)=0 v(xload15.xc2.qb)={vdda}
.ic v(xload15.xc3.q)=0 v(xload15.xc3.qb)={vdda}
.ic v(xload15.xc4.q)=0 v(xload15.xc4.qb)={vdda}
.ic v(xload15.xc5.q)=0 v(xload15.xc5.qb)={vdda}
.ic v(xload15.xc6.q)=0 v(xload15.xc6.qb)={vdda}
.ic v(xload15.xc7.q)=0 v(xload15.xc7.qb)={vdda}
.ic v(xload15.xc8.q)=0 v(xload15.xc8.qb)={vdda}
.ic v(xload15.xc9.q)=0 v(xload15.xc9.qb)={vdda}
.ic v(xload15.xc10.q)=0 v(xload15.xc10.qb)={vdda}
.ic v(xload15.xc11.q)=0 v(xload15.xc11.qb)={vdda}
.ic v(xload15.xc12.q)=0 v(xload15.xc12.qb)={vdda}
.ic v(xload15.xc13.q)=0 v(xload15.xc13.qb)={vdda}
.ic v(xload15.xc14.q)=0 v(xload15.xc14.qb)={vdda}
.ic v(xload15.xc15.q)=0 v(xload15.xc15.qb)={vdda}

* Rows 1 to 14 never rise in this bench and carry only their wire.
crwl1   rwl1   vss 6.4f
cwwl1   wwl1   vss 6.4f
crwl2   rwl2   vss 6.4f
cwwl2   wwl2   vss 6.4f
crwl3   rwl3   vss 6.4f
cwwl3   wwl3   vss 6.4f
crwl4   rwl4   vss 6.4f
cwwl4   wwl4   vss 6.4f
crwl5   rwl5   vss 6.4f
cwwl5   wwl5   vss 6.4f
crwl6   rwl6   vss 6.4f
cwwl6   wwl6   vss 6.4f
crwl7   rwl7   vss 6.4f
cwwl7   wwl7   vss 6.4f
crwl8   rwl8   vss 6.4f
cwwl8   wwl8   vss 6.4f
crwl9   rwl9   vss 6.4f
cwwl9   wwl9   vss 6.4f
crwl10  rwl10  vss 6.4f
cwwl10  wwl10  vss 6.4f
crwl11  rwl11  vss 6.4f
cwwl11  wwl11  vss 6.4f
crwl12  rwl12  vss 6.4f
cwwl12  wwl12  vss 6.4f
crwl13  rwl13  vss 6.4f
cwwl13  wwl13  vss 6.4f
crwl14  rwl14  vss 6.4f
cwwl14  wwl14  vss 6.4f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(a0) v(a2) v(rwlen) v(wwlen) v(rwl0) v(rwl15) v(wwl0) v(wwl15) v(rwl5) v(wwl5)
+ v(xdec.pl0) v(xdec.pl3) v(xdec.ph0) v(xdec.ph3) v(vddp)
tran 0.05n 64n
meas tran v_rail find v(vddp) at=1n
let half = v_rail/2
let low  = 0.1*v_rail
let high = 0.9*v_rail

* address to predecode, both directions through both paths
meas tran t_lo_a trig v(a0) val=$&half fall=1 td=10n targ v(xdec.pl0) val=$&half rise=1 td=10n
meas tran t_lo_b trig v(a0) val=$&half fall=1 td=10n targ v(xdec.pl3) val=$&half fall=1 td=10n
meas tran t_lo_c trig v(a0) val=$&half rise=1 td=20n targ v(xdec.pl0) val=$&half fall=1 td=20n
meas tran t_lo_d trig v(a0) val=$&half rise=1 td=20n targ v(xdec.pl3) val=$&half rise=1 td=20n
meas tran t_hi_a trig v(a2) val=$&half fall=1 td=10n targ v(xdec.ph0) val=$&half rise=1 td=10n
meas tran t_hi_b trig v(a2) val=$&half fall=1 td=10n targ v(xdec.ph3) val=$&half fall=1 td=10n
meas tran t_hi_c trig v(a2) val=$&half rise=1 td=20n targ v(xdec.ph0) val=$&half fall=1 td=20n
meas tran t_hi_d trig v(a2) val=$&half rise=1 td=20n targ v(xdec.ph3) val=$&half rise=1 td=20n
meas tran t_clk_a trig v(clk) val=$&half rise=1 td=10n targ v(xdec.pl0) val=$&half rise=1 td=10n
meas tran t_clk_b trig v(clk) val=$&half rise=1 td=20n targ v(xdec.pl3) val=$&half rise=1 td=20n
let d1 = (t_lo_a + t_lo_b + abs(t_lo_a - t_lo_b))/2
let d2 = (t_lo_c + t_lo_d + abs(t_lo_c - t_lo_d))/2
let d3 = (t_hi_a + t_hi_b + abs(t_hi_a - t_hi_b))/2
let d4 = (t_hi_c + t_hi_d + abs(t_hi_c - t_hi_d))/2
let d5 = (d1 + d2 + abs(d1 - d2))/2
let d6 = (d3 + d4 + abs(d3 - d4))/2
let predecode_ns = 1e9*(d5 + d6 + abs(d5 - d6))/2
let clk_predecode_ns = 1e9*(t_clk_a + t_clk_b + abs(t_clk_a - t_clk_b))/2

* read wordlines, rows 0 and 15
meas tran t_rwl0_rise  trig v(rwl0)  val=$&low rise=1 td=10n targ v(rwl0)  val=$&high rise=1 td=10n
meas tran t_rwl15_rise trig v(rwl15) val=$&low rise=1 td=20n targ v(rwl15) val=$&high rise=1 td=20n
meas tran t_rwl0_on    trig v(rwlen) val=$&half rise=1 td=10n targ v(rwl0)  val=$&half rise=1 td=10n
meas tran t_rwl15_on   trig v(rwlen) val=$&half rise=1 td=20n targ v(rwl15) val=$&half rise=1 td=20n
meas tran t_rwl0_off   trig v(rwlen) val=$&half fall=1 td=10n targ v(rwl0)  val=$&half fall=1 td=10n
meas tran t_rwl15_off  trig v(rwlen) val=$&half fall=1 td=20n targ v(rwl15) val=$&half fall=1 td=20n

* write wordlines, rows 0 and 15
meas tran t_wwl0_rise  trig v(wwl0)  val=$&low rise=1 td=30n targ v(wwl0)  val=$&high rise=1 td=30n
meas tran t_wwl15_rise trig v(wwl15) val=$&low rise=1 td=40n targ v(wwl15) val=$&high rise=1 td=40n
meas tran t_wwl0_on    trig v(wwlen) val=$&half rise=1 td=30n targ v(wwl0)  val=$&half rise=1 td=30n
meas tran t_wwl15_on   trig v(wwlen) val=$&half rise=1 td=40n targ v(wwl15) val=$&half rise=1 td=40n
meas tran t_wwl0_off   trig v(wwlen) val=$&half fall=1 td=30n targ v(wwl0)  val=$&half fall=1 td=30n
meas tran t_wwl15_off  trig v(wwlen) val=$&half fall=1 td=40n targ v(wwl15) val=$&half fall=1 td=40n

* unselected row during both reads
meas tran v_idle  max v(rwl5)  from=11n to=47n
meas tran v_idlew max v(wwl5)  from=11n to=47n

* every line probed while ISO clamps it, across the VDDP collapse and return
meas tran v_iso_r0  max v(rwl0)  from=48n to=63n
meas tran v_iso_w0  max v(wwl0)  from=48n to=63n
meas tran v_iso_r15 max v(rwl15) from=48n to=63n
meas tran v_iso_w15 max v(wwl15) from=48n to=63n

let r1 = (t_rwl0_rise + t_rwl15_rise + abs(t_rwl0_rise - t_rwl15_rise))/2
let r2 = (t_wwl0_rise + t_wwl15_rise + abs(t_wwl0_rise - t_wwl15_rise))/2
let rwl_rise_ns = r1*1e9
let wwl_rise_ns = r2*1e9
let r3 = (t_rwl0_on + t_rwl15_on + abs(t_rwl0_on - t_rwl15_on))/2
let r4 = (t_wwl0_on + t_wwl15_on + abs(t_wwl0_on - t_wwl15_on))/2
let rwl_delay_ns = r3*1e9
let wwl_delay_ns = r4*1e9
let r5 = (t_rwl0_off + t_rwl15_off + abs(t_rwl0_off - t_rwl15_off))/2
let r6 = (t_wwl0_off + t_wwl15_off + abs(t_wwl0_off - t_wwl15_off))/2
let rwl_off_ns = r5*1e9
let wwl_off_ns = r6*1e9
let wl_rise_ns = (rwl_rise_ns + wwl_rise_ns + abs(rwl_rise_ns - wwl_rise_ns))/2
let idle_mv = 1e3*(v_idle + v_idlew + abs(v_idle - v_idlew))/2
let i1 = (v_iso_r0 + v_iso_w0 + abs(v_iso_r0 - v_iso_w0))/2
let i2 = (v_iso_r15 + v_iso_w15 + abs(v_iso_r15 - v_iso_w15))/2
let iso_wl_mv = 1e3*(i1 + i2 + abs(i1 - i2))/2
echo "predecode_ns = $&predecode_ns"
echo "clk_predecode_ns = $&clk_predecode_ns"
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "wwl_rise_ns = $&wwl_rise_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "rwl_off_ns = $&rwl_off_ns"
echo "wwl_off_ns = $&wwl_off_ns"
echo "idle_wl_mv = $&idle_mv"
echo "iso_wl_mv = $&iso_wl_mv"
.endc
.end
