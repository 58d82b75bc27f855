* seq_wake.sp    Wake sequencer reset, sleep and wake on kit cells

.include $ROOT/build/spice/wake_seq.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Inputs come from their own bench rail and the loads sit on another, so
* i(vdd) holds the sequencer alone and i(vhdr) the header and its driver.
vdd   vdd   0 {vdd}
vhdr  vhdr  0 {vdd}
vbnch vbnch 0 {vdd}
vload vload 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 50 MHz, rising edges at 10 ns + k * 20 ns. sleep moves 2 ns after an edge,
* as from a flop on CLK.
vclk   clk_src   0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
vreset reset_src 0 pwl(0 0 25n 0 25.1n {vdd})
vsleep sleep_src 0 pwl(0 {vdd} 232n {vdd} 232.1n 0 312n 0 312.1n {vdd})

xbclk   clk_src   vss vss vbnch vbnch clk     sky130_fd_sc_hd__buf_2
xbreset reset_src vss vss vbnch vbnch reset_n sky130_fd_sc_hd__buf_2
xbsleep sleep_src vss vss vbnch vbnch sleep   sky130_fd_sc_hd__buf_2
vvss vss 0 0

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

xdut clk reset_n sleep ready hdr_n iso peri_rst bias_en boost vdd vss wake_seq

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------

* The periphery is its decap and wire (8 pF) and about 1 mA of average read
* current. The resistor also collapses VDDP in sleep, so the header sees its
* whole supply there.
xhdr   vddp hdr_n vhdr vss header
cdecap vddp 0 8p
rperi  vddp 0 1.8k

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Each output drives one kit gate of its next stage. The capacitors are
* estimated wire and fan-out loads (iso reaches 32 wordline clamps and 16
* output gates). hdr_n drives the header's own driver.
xlready ready vload vss vss vload vload ready_l sky130_fd_sc_hd__and2_1
xliso   iso      vss vss vload vload iso_l      sky130_fd_sc_hd__inv_1
xlrst   peri_rst vss vss vload vload peri_rst_l sky130_fd_sc_hd__inv_1
xlbias  bias_en  vss vss vload vload bias_l     sky130_fd_sc_hd__inv_1
xlboost boost    vss vss vload vload boost_l    sky130_fd_sc_hd__inv_1
cready  ready    0 20f
chdr    hdr_n    0 10f
ciso    iso      0 100f
crst    peri_rst 0 30f
cbias   bias_en  0 10f
cboost  boost    0 10f

.tran 0.1n 380n
.save v(xdut.gated_clk) v(vdd) v(vddp) v(sleep) v(ready) v(hdr_n) v(iso) v(peri_rst) v(bias_en) v(boost)
+ i(vdd) i(vhdr)

.control
run

* ------------------------------------------------------------------------------
* Wake timing
* ------------------------------------------------------------------------------

let vsup     = v(vdd)[0]
let sleep_fr = v(sleep) / vsup
let ready_fr = v(ready) / vsup
let iso_fr   = v(iso) / vsup
let boost_fr = v(boost) / vsup
let hdr_fr   = v(hdr_n) / vsup
let vddp_fr  = v(vddp) / vsup

meas tran t_release when sleep_fr=0.5 fall=1
meas tran t_ready   when ready_fr=0.5 rise=1
meas tran t_iso     when iso_fr=0.5   fall=1
meas tran t_brise   when boost_fr=0.5 rise=1
meas tran t_bfall   when boost_fr=0.5 fall=1
meas tran t_hdr_on  when hdr_fr=0.5   fall=1
meas tran t_vddp    when vddp_fr=0.95 rise=1
* The reset release passes the synchroniser at the edge at 50 ns, so the
* sleep window starts after the gated clock's last fall at 60 ns.
meas tran i_sleep   avg i(vdd) from=70n to=230n
meas tran i_hdr_off avg i(vhdr) from=70n to=230n
meas tran i_inrush  min i(vhdr) from=240n to=270n
meas tran gclk_max  max v(xdut.gated_clk) from=70n to=230n

let wake_ready_ns  = (t_ready - t_release) * 1e9
let iso_release_ns = (t_iso - t_ready) * 1e9
let boost_ns       = (t_bfall - t_brise) * 1e9
let vddp_ramp_ns   = (t_vddp - t_hdr_on) * 1e9
let sleep_ua       = -i_sleep * 1e6
let header_off_ua  = -i_hdr_off * 1e6
let sleep_total_ua = sleep_ua + header_off_ua
let inrush_ma      = -i_inrush * 1e3
let sleep_gclk_v   = gclk_max

echo "wake_ready_ns = $&wake_ready_ns"
echo "iso_release_ns = $&iso_release_ns"
echo "boost_ns = $&boost_ns"
echo "vddp_ramp_ns = $&vddp_ramp_ns"
echo "sleep_ua = $&sleep_ua"
echo "header_off_ua = $&header_off_ua"
echo "sleep_total_ua = $&sleep_total_ua"
echo "inrush_ma = $&inrush_ma"
echo "sleep_gclk_v = $&sleep_gclk_v"

* ------------------------------------------------------------------------------
* Output levels at set instants
* ------------------------------------------------------------------------------

* linearize moves to a new plot, so the levels are sampled after the timing
* figures are printed.
linearize v(vdd) v(vddp) v(ready) v(hdr_n) v(iso) v(peri_rst) v(bias_en) v(boost)
let vsup = v(vdd)[0]

* Instants: reset, asleep, waking high and low phase, active before and after
* the falling edge, isolated high and low phase, asleep again.
compose instants        values 20n  200n 255n 265n 275n 290n 335n 345n 360n
compose ready_expect    values 0    0    0    0    1    1    0    0    0
compose hdr_n_expect    values 1    1    0    0    0    0    0    0    1
compose iso_expect      values 1    1    1    1    1    0    0    1    1
compose peri_rst_expect values 1    1    1    1    1    0    0    1    1
compose bias_en_expect  values 0    0    1    1    1    1    1    1    0
compose boost_expect    values 0    0    1    1    0    0    0    0    0
let step = time[1] - time[0]
let output_errors = 0
foreach out ready hdr_n iso peri_rst bias_en boost
  let k = 0
  while k < length(instants)
    let index = floor(instants[k] / step + 0.5)
    let level = v($out)[index] / vsup
    let expect = {$out}_expect[k]
    if abs(level - expect) > 0.1
      let output_errors = output_errors + 1
      let at_ns = instants[k] * 1e9
      echo "mismatch: $out at $&at_ns ns is $&level of VDD, expected $&expect"
    end
    let k = k + 1
  end
end

echo "output_errors = $&output_errors"

* state trace
let k = 0
while k < length(instants)
  let index = floor(instants[k] / step + 0.5)
  let at_ns = instants[k] * 1e9
  let ready_bit = v(ready)[index] / vsup gt 0.5
  let hdr_n_bit = v(hdr_n)[index] / vsup gt 0.5
  let iso_bit   = v(iso)[index] / vsup gt 0.5
  let rst_bit   = v(peri_rst)[index] / vsup gt 0.5
  let bias_bit  = v(bias_en)[index] / vsup gt 0.5
  let boost_bit = v(boost)[index] / vsup gt 0.5
  let vddp_now  = v(vddp)[index]
  echo "trace $&at_ns ns: ready $&ready_bit hdr_n $&hdr_n_bit iso $&iso_bit peri_rst $&rst_bit bias_en $&bias_bit boost $&boost_bit vddp $&vddp_now V"
  let k = k + 1
end
.endc

.end
