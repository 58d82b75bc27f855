* seq_ramp.sp    Wake ramp of the periphery with ISO high, cold and warm

.include $ROOT/build/spice/wake_seq.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/control.spice
.include $ROOT/spice/control_timing.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/sae_delay.spice
.include $ROOT/spice/dout_latch.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Rising edges at 10 ns + k x 20 ns. RESET_N is released before the first
* edge and SLEEP falls after the edge at 50 ns, so HDR_N falls just after the
* rising edge at 70 ns and VDDP ramps while CLK is high. READY rises at 90 ns
* and ISO falls at 100 ns. EN and WE are high throughout, so a write of all
* ones to word 0 is presented at every edge.
.param tck = 20n
.param tedge = 10n
.param vddp_start = 0

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vvdd   vdd   0 {vdd}
vvdda  vdda  0 {vdda}
vbnch  bench 0 {vdd}
vvss   vss   0 0

vvref  vref_src 0 {vdd - 0.25}
rvref  vref_src vref 1k

iref   pgate 0 10u
xmref  pgate  pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ibias  pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Stimulus through kit buffers on the bench supply
* ------------------------------------------------------------------------------

vclk   clk_s   0 pulse(0 {vdd} {tedge} 0.1n 0.1n {tck/2 - 0.1n} {tck})
vrst   rst_s   0 pwl(0 0 3n 0 3.1n {vdd})
vslp   sleep_s 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)

xbclk  clk_s   vss vss bench bench clk     sky130_fd_sc_hd__buf_4
xbrst  rst_s   vss vss bench bench reset_n sky130_fd_sc_hd__buf_2
xbslp  sleep_s vss vss bench bench sleep   sky130_fd_sc_hd__buf_2
xben   bench   vss vss bench bench en      sky130_fd_sc_hd__buf_2
xbwe   bench   vss vss bench bench we      sky130_fd_sc_hd__buf_2
xba    vss     vss vss bench bench addr    sky130_fd_sc_hd__buf_2
xbd    bench   vss vss bench bench din     sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Always-on domain
* ------------------------------------------------------------------------------

xseq     clk reset_n sleep seq_ready hdr_n seq_iso seq_rst bias_en boost vdd vss wake_seq
xbuf_iso seq_iso   vss vss vdd vdd iso      sky130_fd_sc_hd__buf_4
xbuf_rst seq_rst   vss vss vdd vdd peri_rst sky130_fd_sc_hd__buf_2
xbuf_rdy seq_ready vss vss vdd vdd ready    sky130_fd_sc_hd__buf_2
xhdr     vddp hdr_n vdd vss header

* ------------------------------------------------------------------------------
* Gated periphery
* ------------------------------------------------------------------------------

xctl ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ rwlen wwlen pre_n clkb rd clk en we addr addr addr addr
+ din din din din din din din din din din din din din din din din
+ ready sleep peri_rst iso vddp vdd vss control
xrow rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ra0 ra1 ra2 ra3 rwlen wwlen iso vddp vss row_decoder
xbias vcas vdly vdlyp ibias bias_en boost vddp vss bias
xsae  sae clkb rd vdly vdlyp vddp vss sae_delay

* The macro's VDDP decoupling and wire. The other twelve columns' own load on
* VDDP is left out, which makes the ramp a little faster than in the macro.
xcap0  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap1  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap2  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap3  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap4  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap5  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap6  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap7  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap8  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap9  vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap10 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap11 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_vddp vddp vss 1p
cw_vref vref vss 30f
cw_vcas vcas vss 30f
cw_pre  pre_n vss 40f
cw_sae  sae vss 40f
cw_clkb clkb vss 30f
cw_iso  iso vss 40f

* ------------------------------------------------------------------------------
* Four columns
* ------------------------------------------------------------------------------

xcol0 q0 qb0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd0 pre_n sae vcas vref vddp vdda vdd vss column
xcol1 q1 qb1
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd1 pre_n sae vcas vref vddp vdda vdd vss column
xcol2 q2 qb2
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd2 pre_n sae vcas vref vddp vdda vdd vss column
xcol3 q3 qb3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd3 pre_n sae vcas vref vddp vdda vdd vss column

xiso0 dout0 qb0 iso vdd vss iso_out
xiso1 dout1 qb1 iso vdd vss iso_out
xiso2 dout2 qb2 iso vdd vss iso_out
xiso3 dout3 qb3 iso vdd vss iso_out
cdout0 dout0 vss 5f
cdout1 dout1 vss 5f
cdout2 dout2 vss 5f
cdout3 dout3 vss 5f

* Wordline loads of the other twelve columns, access gates and wire
crl0  rwl0  vss 14f
crl1  rwl1  vss 14f
crl2  rwl2  vss 14f
crl3  rwl3  vss 14f
crl4  rwl4  vss 14f
crl5  rwl5  vss 14f
crl6  rwl6  vss 14f
crl7  rwl7  vss 14f
crl8  rwl8  vss 14f
crl9  rwl9  vss 14f
crl10 rwl10 vss 14f
crl11 rwl11 vss 14f
crl12 rwl12 vss 14f
crl13 rwl13 vss 14f
crl14 rwl14 vss 14f
crl15 rwl15 vss 14f
cwl0  wwl0  vss 22f
cwl1  wwl1  vss 22f
cwl2  wwl2  vss 22f
cwl3  wwl3  vss 22f
cwl4  wwl4  vss 22f
cwl5  wwl5  vss 22f
cwl6  wwl6  vss 22f
cwl7  wwl7  vss 22f
cwl8  wwl8  vss 22f
cwl9  wwl9  vss 22f
cwl10 wwl10 vss 22f
cwl11 wwl11 vss 22f
cwl12 wwl12 vss 22f
cwl13 wwl13 vss 22f
cwl14 wwl14 vss 22f
cwl15 wwl15 vss 22f

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------

* VDDP collapsed (cold) or left at about 0.7 V by a short sleep (warm). The
* columns hold the checkerboard, bit j of word i set when i + j is odd.
.ic v(vddp)={vddp_start}
.ic v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdda}
.ic v(xcol0.xcell1.q)={vdda} v(xcol0.xcell1.qb)=0
.ic v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdda}
.ic v(xcol0.xcell3.q)={vdda} v(xcol0.xcell3.qb)=0
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdda}
.ic v(xcol0.xcell5.q)={vdda} v(xcol0.xcell5.qb)=0
.ic v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdda}
.ic v(xcol0.xcell7.q)={vdda} v(xcol0.xcell7.qb)=0
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdda}
.ic v(xcol0.xcell9.q)={vdda} v(xcol0.xcell9.qb)=0
.ic v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdda}
.ic v(xcol0.xcell11.q)={vdda} v(xcol0.xcell11.qb)=0
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdda}
.ic v(xcol0.xcell13.q)={vdda} v(xcol0.xcell13.qb)=0
.ic v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdda}
.ic v(xcol0.xcell15.q)={vdda} v(xcol0.xcell15.qb)=0
.ic v(xcol1.xcell0.q)={vdda} v(xcol1.xcell0.qb)=0
.ic v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdda}
.ic v(xcol1.xcell2.q)={vdda} v(xcol1.xcell2.qb)=0
.ic v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdda}
.ic v(xcol1.xcell4.q)={vdda} v(xcol1.xcell4.qb)=0
.ic v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdda}
.ic v(xcol1.xcell6.q)={vdda} v(xcol1.xcell6.qb)=0
.ic v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdda}
.ic v(xcol1.xcell8.q)={vdda} v(xcol1.xcell8.qb)=0
.ic v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdda}
.ic v(xcol1.xcell10.q)={vdda} v(xcol1.xcell10.qb)=0
.ic v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdda}
.ic v(xcol1.xcell12.q)={vdda} v(xcol1.xcell12.qb)=0
.ic v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdda}
.ic v(xcol1.xcell14.q)={vdda} v(xcol1.xcell14.qb)=0
.ic v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdda}
.ic v(xcol2.xcell0.q)=0 v(xcol2.xcell0.qb)={vdda}
.ic v(xcol2.xcell1.q)={vdda} v(xcol2.xcell1.qb)=0
.ic v(xcol2.xcell2.q)=0 v(xcol2.xcell2.qb)={vdda}
.ic v(xcol2.xcell3.q)={vdda} v(xcol2.xcell3.qb)=0
.ic v(xcol2.xcell4.q)=0 v(xcol2.xcell4.qb)={vdda}
.ic v(xcol2.xcell5.q)={vdda} v(xcol2.xcell5.qb)=0
.ic v(xcol2.xcell6.q)=0 v(xcol2.xcell6.qb)={vdda}
.ic v(xcol2.xcell7.q)={vdda} v(xcol2.xcell7.qb)=0
.ic v(xcol2.xcell8.q)=0 v(xcol2.xcell8.qb)={vdda}
.ic v(xcol2.xcell9.q)={vdda} v(xcol2.xcell9.qb)=0
.ic v(xcol2.xcell10.q)=0 v(xcol2.xcell10.qb)={vdda}
.ic v(xcol2.xcell11.q)={vdda} v(xcol2.xcell11.qb)=0
.ic v(xcol2.xcell12.q)=0 v(xcol2.xcell12.qb)={vdda}
.ic v(xcol2.xcell13.q)={vdda} v(xcol2.xcell13.qb)=0
.ic v(xcol2.xcell14.q)=0 v(xcol2.xcell14.qb)={vdda}
.ic v(xcol2.xcell15.q)={vdda} v(xcol2.xcell15.qb)=0
.ic v(xcol3.xcell0.q)={vdda} v(xcol3.xcell0.qb)=0
.ic v(xcol3.xcell1.q)=0 v(xcol3.xcell1.qb)={vdda}
.ic v(xcol3.xcell2.q)={vdda} v(xcol3.xcell2.qb)=0
.ic v(xcol3.xcell3.q)=0 v(xcol3.xcell3.qb)={vdda}
.ic v(xcol3.xcell4.q)={vdda} v(xcol3.xcell4.qb)=0
.ic v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdda}
.ic v(xcol3.xcell6.q)={vdda} v(xcol3.xcell6.qb)=0
.ic v(xcol3.xcell7.q)=0 v(xcol3.xcell7.qb)={vdda}
.ic v(xcol3.xcell8.q)={vdda} v(xcol3.xcell8.qb)=0
.ic v(xcol3.xcell9.q)=0 v(xcol3.xcell9.qb)={vdda}
.ic v(xcol3.xcell10.q)={vdda} v(xcol3.xcell10.qb)=0
.ic v(xcol3.xcell11.q)=0 v(xcol3.xcell11.qb)={vdda}
.ic v(xcol3.xcell12.q)={vdda} v(xcol3.xcell12.qb)=0
.ic v(xcol3.xcell13.q)=0 v(xcol3.xcell13.qb)={vdda}
.ic v(xcol3.xcell14.q)={vdda} v(xcol3.xcell14.qb)=0
.ic v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdda}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.1n 116n
.save v(vdd) v(clk) v(clkb) v(vddp) v(iso) v(hdr_n) v(ready) v(rwlen) v(wwlen) v(rd)
+ v(xctl.xtiming.wr) v(xctl.xtiming.wlen) v(xrow.xrwl0.wl_n) v(xrow.xwwl0.wl_n) v(xctl.dclk)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(xcol0.xcell0.q) v(xcol0.xcell1.q) v(xcol0.xcell2.q) v(xcol0.xcell3.q) v(xcol0.xcell4.q)
+ v(xcol0.xcell5.q) v(xcol0.xcell6.q) v(xcol0.xcell7.q) v(xcol0.xcell8.q) v(xcol0.xcell9.q)
+ v(xcol0.xcell10.q) v(xcol0.xcell11.q) v(xcol0.xcell12.q) v(xcol0.xcell13.q) v(xcol0.xcell14.q)
+ v(xcol0.xcell15.q) v(xcol1.xcell0.q) v(xcol1.xcell1.q) v(xcol1.xcell2.q) v(xcol1.xcell3.q)
+ v(xcol1.xcell4.q) v(xcol1.xcell5.q) v(xcol1.xcell6.q) v(xcol1.xcell7.q) v(xcol1.xcell8.q)
+ v(xcol1.xcell9.q) v(xcol1.xcell10.q) v(xcol1.xcell11.q) v(xcol1.xcell12.q) v(xcol1.xcell13.q)
+ v(xcol1.xcell14.q) v(xcol1.xcell15.q) v(xcol2.xcell0.q) v(xcol2.xcell1.q) v(xcol2.xcell2.q)
+ v(xcol2.xcell3.q) v(xcol2.xcell4.q) v(xcol2.xcell5.q) v(xcol2.xcell6.q) v(xcol2.xcell7.q)
+ v(xcol2.xcell8.q) v(xcol2.xcell9.q) v(xcol2.xcell10.q) v(xcol2.xcell11.q) v(xcol2.xcell12.q)
+ v(xcol2.xcell13.q) v(xcol2.xcell14.q) v(xcol2.xcell15.q) v(xcol3.xcell0.q) v(xcol3.xcell1.q)
+ v(xcol3.xcell2.q) v(xcol3.xcell3.q) v(xcol3.xcell4.q) v(xcol3.xcell5.q) v(xcol3.xcell6.q)
+ v(xcol3.xcell7.q) v(xcol3.xcell8.q) v(xcol3.xcell9.q) v(xcol3.xcell10.q) v(xcol3.xcell11.q)
+ v(xcol3.xcell12.q) v(xcol3.xcell13.q) v(xcol3.xcell14.q) v(xcol3.xcell15.q)

.control
let pass = 0
while pass < 2
  if pass > 0
    alterparam vddp_start = 0.7
    reset
  end
  run
  if pass = 0
    set case = cold
  else
    set case = warm
  end

* ------------------------------------------------------------------------------
* ISO window
* ------------------------------------------------------------------------------

  let vsup    = v(vdd)[0]
  let iso_fr  = v(iso) / vsup
  let hdr_fr  = v(hdr_n) / vsup
  meas tran t_iso   when iso_fr=0.5 fall=1
  meas tran t_hdr   when hdr_fr=0.5 fall=1
  meas tran vddp_v0 find v(vddp) at=1n

* VDDP ramp and its steepest slope
  let vddp_slope = deriv(v(vddp))
  meas tran slope_max max vddp_slope from=$&t_hdr to=$&t_iso
  meas tran vddp_at_iso find v(vddp) at=$&t_iso
  let ramp_v_per_ns = slope_max * 1e-9

* CLK edge against HDR_N
  let clk_fr = v(clk) / vsup
  meas tran t_clk_hdr when clk_fr=0.5 rise=4
  let hdr_after_clk_ps = (t_hdr - t_clk_hdr) * 1e12

* ------------------------------------------------------------------------------
* Wordlines and enables while ISO is high
* ------------------------------------------------------------------------------

  let wl_peak = 0
  foreach line rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
    meas tran line_peak max v($line) from=0 to=$&t_iso
    if line_peak > wl_peak
      let wl_peak = line_peak
    end
  end
  meas tran rwlen_peak max v(rwlen) from=0 to=$&t_iso
  meas tran wwlen_peak max v(wwlen) from=0 to=$&t_iso
  meas tran rd_peak    max v(rd) from=0 to=$&t_iso
  meas tran wr_peak    max v(xctl.xtiming.wr) from=0 to=$&t_iso
  meas tran wlen_peak  max v(xctl.xtiming.wlen) from=0 to=$&t_iso

* Gate lag of the word 0 drivers behind VDDP, which turns their PMOS on
  let gate_lag = v(vddp) - v(xrow.xrwl0.wl_n)
  let wgate_lag = v(vddp) - v(xrow.xwwl0.wl_n)
  meas tran rgate_lag_max max gate_lag from=$&t_hdr to=$&t_iso
  meas tran wgate_lag_max max wgate_lag from=$&t_hdr to=$&t_iso

* ------------------------------------------------------------------------------
* Periphery clock while ISO is high
* ------------------------------------------------------------------------------

* Taken against VDDP at the same instant, with VDDP floored at 0.3 V, below
* which no kit flop can be clocked.
  meas tran clkb_peak max v(clkb) from=0 to=$&t_iso
  let vddp_floor = (v(vddp) gt 0.3) * v(vddp) + (v(vddp) le 0.3) * 0.3
  let clkb_share = v(clkb) / vddp_floor
  meas tran clkb_share_max max clkb_share from=0 to=$&t_iso
  let dclk_share = v(xctl.dclk) / vddp_floor
  meas tran dclk_share_max max dclk_share from=0 to=$&t_iso

* Rising crossings of half VDDP while ISO is high. Each one clocks the 8
* flops on clkb, or the 16 write-data flops on dclk.
  let clkb_high = (v(clkb) gt 0.5 * vddp_floor)
  let dclk_high = (v(xctl.dclk) gt 0.5 * vddp_floor)
  let n_points = length(time)
  let k = 1
  let clock_edges = 0
  let data_edges = 0
  while k < n_points
    if time[k] > t_iso
      break
    end
    if clkb_high[k] > clkb_high[k - 1]
      let clock_edges = clock_edges + 1
    end
    if dclk_high[k] > dclk_high[k - 1]
      let data_edges = data_edges + 1
    end
    let k = k + 1
  end
  let flops_clocked = clock_edges * 8 + data_edges * 16

* ------------------------------------------------------------------------------
* Array held through the ramp
* ------------------------------------------------------------------------------

  let index_iso = 0
  while time[index_iso] < t_iso
    let index_iso = index_iso + 1
  end
  let cells_changed = 0
  let bit = 0
  while bit < 4
    let row = 0
    while row < 16
      set b = "$&bit"
      set r = "$&row"
      let q_start = v(xcol{$b}.xcell{$r}.q)[0]
      let q_end   = v(xcol{$b}.xcell{$r}.q)[index_iso]
      if abs(q_end - q_start) > 0.5 * vsup
        let cells_changed = cells_changed + 1
      end
      let row = row + 1
    end
    let bit = bit + 1
  end

* ------------------------------------------------------------------------------
* Clock after the release
* ------------------------------------------------------------------------------

  let clkb_fr = v(clkb) / vddp_floor
  meas tran clk_delay trig clk_fr val=0.5 td=$&t_iso rise=1 targ clkb_fr val=0.5 td=$&t_iso rise=1

  let wl_peak_mv    = wl_peak * 1e3
  let clkb_peak_mv  = clkb_peak * 1e3
  let clkb_pct      = clkb_share_max * 100
  let dclk_pct      = dclk_share_max * 100
  let rwlen_mv      = rwlen_peak * 1e3
  let wwlen_mv      = wwlen_peak * 1e3
  let rd_mv         = rd_peak * 1e3
  let wr_mv         = wr_peak * 1e3
  let wlen_mv       = wlen_peak * 1e3
  let gate_lag_mv   = rgate_lag_max * 1e3
  if wgate_lag_max > rgate_lag_max
    let gate_lag_mv = wgate_lag_max * 1e3
  end
  let clk_delay_ps  = clk_delay * 1e12
  echo "{$case}_vddp_start_v = $&vddp_v0"
  echo "{$case}_vddp_at_iso_v = $&vddp_at_iso"
  echo "{$case}_ramp_v_per_ns = $&ramp_v_per_ns"
  echo "{$case}_hdr_after_clk_ps = $&hdr_after_clk_ps"
  echo "{$case}_wordline_peak_mv = $&wl_peak_mv"
  echo "{$case}_rwlen_peak_mv = $&rwlen_mv"
  echo "{$case}_wwlen_peak_mv = $&wwlen_mv"
  echo "{$case}_rd_peak_mv = $&rd_mv"
  echo "{$case}_wr_peak_mv = $&wr_mv"
  echo "{$case}_wlen_peak_mv = $&wlen_mv"
  echo "{$case}_driver_gate_lag_mv = $&gate_lag_mv"
  echo "{$case}_clkb_peak_mv = $&clkb_peak_mv"
  echo "{$case}_clkb_peak_pct = $&clkb_pct"
  echo "{$case}_dclk_peak_pct = $&dclk_pct"
  echo "{$case}_flops_clocked = $&flops_clocked"
  echo "{$case}_cells_changed = $&cells_changed"
  echo "{$case}_clk_to_clkb_ps = $&clk_delay_ps"
  let pass = pass + 1
end
.endc

.end
