* top_hold.sp    Write-data hold after the clock edge

.include $ROOT/spice/control.spice
.include $ROOT/spice/control_timing.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvddp vddp  0 {vdd}
vbnch vbnch 0 {vdd}
vvss  vss   0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Every cycle writes address 0. DIN alternates, so the value presented at edge
* k is k mod 2, and it flips a little later after each edge: 0.1 ns after
* edge 1 (30 ns), then 50 ps more at every edge up to 0.6 ns after edge 11
* (230 ns), all at the sources. A register that takes the flipped value has
* lost its hold.
vclk  clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
vdin  d_src   0 pwl(0 0
+ 12n 0 12.1n {vdd}
+ 30.05n {vdd} 30.15n 0
+ 50.10n 0 50.20n {vdd}
+ 70.15n {vdd} 70.25n 0
+ 90.20n 0 90.30n {vdd}
+ 110.25n {vdd} 110.35n 0
+ 130.30n 0 130.40n {vdd}
+ 150.35n {vdd} 150.45n 0
+ 170.40n 0 170.50n {vdd}
+ 190.45n {vdd} 190.55n 0
+ 210.50n 0 210.60n {vdd}
+ 230.55n {vdd} 230.65n 0)
vrst  rst_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)

xbclk clk_src vss vss vbnch vbnch clk      sky130_fd_sc_hd__buf_4
xbdin d_src   vss vss vbnch vbnch din      sky130_fd_sc_hd__buf_4
xbrst rst_src vss vss vbnch vbnch peri_rst sky130_fd_sc_hd__buf_2
xbiso rst_src vss vss vbnch vbnch iso      sky130_fd_sc_hd__buf_4
xben  vbnch   vss vss vbnch vbnch en       sky130_fd_sc_hd__buf_2
xbwe  vbnch   vss vss vbnch vbnch we       sky130_fd_sc_hd__buf_2
xbrdy vbnch   vss vss vbnch vbnch ready    sky130_fd_sc_hd__buf_2
xbslp vss     vss vss vbnch vbnch sleep    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Control and loads
* ------------------------------------------------------------------------------

xdut ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ rwlen wwlen pre_n clkb rd clk en we vss vss vss vss
+ din din din din din din din din din din din din din din din din
+ ready sleep peri_rst iso vddp vddp vss control

* write driver inputs
cwd0  wd0  0 5f
cwd1  wd1  0 5f
cwd2  wd2  0 5f
cwd3  wd3  0 5f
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

* clock loads of the address path, the sense delay and wire
xlclk clkb vss vss vddp vddp clk_l sky130_fd_sc_hd__inv_2
cclkb clkb 0 40f
cpre  pre_n 0 100f

.tran 0.2n 238n
.save v(vddp) v(clk) v(din) v(clkb) v(xdut.dclk) v(wd0) v(wd15)

.control
run

* ------------------------------------------------------------------------------
* Hold sweep
* ------------------------------------------------------------------------------

* Times are taken at the pins, from CLK to DIN, both at half VDDP.
let vsup = v(vddp)[0]
let half = vsup / 2
let din_hold_ns = 0
let held_ns = 1e3
let k = 1
while k < 12
  let edge = 10e-9 + k * 20e-9
  let early = edge - 2e-9
  let tcheck = edge + 5e-9
  meas tran t_clk when v(clk)=$&half rise=1 from=$&early to=$&tcheck
  meas tran t_din when v(din)=$&half cross=1 from=$&t_clk to=$&tcheck
  meas tran v_wd0 find v(wd0) at=$&tcheck
  meas tran v_wd15 find v(wd15) at=$&tcheck
  let change_ns = (t_din - t_clk) * 1e9
  let expected = k - 2 * floor(k / 2)
  let wrong = abs((v_wd0 gt half) - expected) + abs((v_wd15 gt half) - expected)
  echo "edge $&k: DIN moves $&change_ns ns after CLK, wrong bits $&wrong"
  if wrong > 0
    if change_ns > din_hold_ns
      let din_hold_ns = change_ns
    end
  else
    if change_ns < held_ns
      let held_ns = change_ns
    end
  end
  let k = k + 1
end

* The hold is the latest DIN move that was lost, or, where every move held,
* the earliest one tried, which bounds it from above.
if din_hold_ns = 0
  let din_hold_ns = held_ns
end
meas tran t_clk1 when v(clk)=$&half rise=1 from=28n to=35n
meas tran t_dclk when v(xdut.dclk)=$&half rise=1 from=28n to=35n
meas tran t_clkb when v(clkb)=$&half rise=1 from=28n to=35n
let clk_dclk_ns = (t_dclk - t_clk1) * 1e9
let clk_clkb_ns = (t_clkb - t_clk1) * 1e9
echo "clk_clkb_ns = $&clk_clkb_ns"
echo "clk_dclk_ns = $&clk_dclk_ns"
echo "din_hold_ns = $&din_hold_ns"
.endc

.end
