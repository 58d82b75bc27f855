* seq_reset.sp    Reset release swept across a clock edge on kit cells

.include $ROOT/build/spice/wake_seq.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd  vdd   0 {vdd}
vbnch vbnch 0 {vdd}
vload vload 0 {vdd}
vvss  vss   0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Rising edges at 10 ns + k x 20 ns. SLEEP is low, so the state leaves ASLEEP
* as soon as the release reaches the state flops. The release is swept from
* 1 ns before to 1 ns after the edge at 30 ns.
.param trel = 28.95n
vclk   clk_src   0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
vreset reset_src 0 pwl(0 0 {trel} 0 {trel + 0.1n} {vdd})

xbclk   clk_src   vss vss vbnch vbnch clk     sky130_fd_sc_hd__buf_2
xbreset reset_src vss vss vbnch vbnch reset_n sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Sequencer and its loads
* ------------------------------------------------------------------------------

xdut clk reset_n vss ready hdr_n iso peri_rst bias_en boost vdd vss wake_seq

xlready ready vload vss vss vload vload ready_l sky130_fd_sc_hd__and2_1
xlhdr   hdr_n    vss vss vload vload hdr_l      sky130_fd_sc_hd__buf_2
xliso   iso      vss vss vload vload iso_l      sky130_fd_sc_hd__buf_4
xlrst   peri_rst vss vss vload vload peri_rst_l sky130_fd_sc_hd__buf_2
xlbias  bias_en  vss vss vload vload bias_l     sky130_fd_sc_hd__inv_1
xlboost boost    vss vss vload vload boost_l    sky130_fd_sc_hd__inv_1
cready  ready    0 20f
chdr    hdr_n    0 10f
ciso    iso      0 10f
crst    peri_rst 0 10f
cbias   bias_en  0 10f
cboost  boost    0 10f

.tran 0.05n 136n
.save v(vdd) v(clk) v(reset_n) v(xdut.active) v(xdut.isolated) v(xdut.asleep) v(xdut.waking)

.control
* state code after each edge: 1 ACTIVE, 2 ISOLATED, 4 ASLEEP, 8 WAKING
compose samples values 35n 55n 75n 95n 115n 135n
let step_index = 0
let runs = 0
let not_one_hot = 0
let first_active_min = 99
let first_active_max = 0
echo "release_ps  after 30ns  50ns  70ns  90ns  110ns  130ns"
while step_index < 21
  let release_at = 28.95e-9 + step_index * 0.1e-9
  alterparam trel = $&release_at
  reset
  run

  let vsup = v(vdd)[0]
  let clk_fr = v(clk) / vsup
  let rst_fr = v(reset_n) / vsup
  meas tran t_clk when clk_fr=0.5 rise=2
  meas tran t_rst when rst_fr=0.5 rise=1
  let offset_ps = (t_rst - t_clk) * 1e12

  let codes = vector(6)
  let first_active = 99
  let k = 0
  let index = 0
  while k < 6
    while time[index] < samples[k]
      let index = index + 1
    end
    let a = v(xdut.active)[index] / vsup gt 0.5
    let i = v(xdut.isolated)[index] / vsup gt 0.5
    let s = v(xdut.asleep)[index] / vsup gt 0.5
    let w = v(xdut.waking)[index] / vsup gt 0.5
    let codes[k] = a + 2 * i + 4 * s + 8 * w
    if a + i + s + w <> 1
      let not_one_hot = not_one_hot + 1
    end
    if codes[k] = 1
      if first_active = 99
        let first_active = k
      end
    end
    let k = k + 1
  end
  let c0 = codes[0]
  let c1 = codes[1]
  let c2 = codes[2]
  let c3 = codes[3]
  let c4 = codes[4]
  let c5 = codes[5]
  echo "sweep $&offset_ps ps: $&c0 $&c1 $&c2 $&c3 $&c4 $&c5"
  if first_active < first_active_min
    let first_active_min = first_active
  end
  if first_active > first_active_max
    let first_active_max = first_active
  end
  let runs = runs + 1
  let step_index = step_index + 1
end
let active_edge_first = 30 + 20 * first_active_min
let active_edge_last  = 30 + 20 * first_active_max
echo "sweep_runs = $&runs"
echo "sweep_not_one_hot = $&not_one_hot"
echo "sweep_active_edge_first_ns = $&active_edge_first"
echo "sweep_active_edge_last_ns = $&active_edge_last"
.endc

.end
