* top_output.sp    Read latch and output isolation

.include $ROOT/spice/dout_latch.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvddp vddp  0 {vdd}
vvdd  vdd   0 {vdd}
vbnch vbnch 0 {vdd}
vvss  vss   0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The amplifier outputs rest high and one falls for a few ns on a decision:
* a 1 at 10 ns, a 0 at 30 ns and a 1 at 50 ns. ISO is high from 55 to 70 ns.
* The latch powers up in no defined state, so the set delay is taken at 50 ns.
vhi  hi_src  0 pwl(0 {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 50n {vdd} 50.1n 0 54n 0 54.1n {vdd})
vlo  lo_src  0 pwl(0 {vdd} 30n {vdd} 30.1n 0 34n 0 34.1n {vdd})
viso iso_src 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0)

xbhi  hi_src  vss vss vbnch vbnch hi_n sky130_fd_sc_hd__buf_1
xblo  lo_src  vss vss vbnch vbnch lo_n sky130_fd_sc_hd__buf_1
xbiso iso_src vss vss vbnch vbnch iso  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Latch and isolation
* ------------------------------------------------------------------------------

xlat q qb hi_n lo_n vddp vss dout_latch
xiso dout qb iso vdd vss iso_out

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* the chip's capture flop, on the bench rail, and about 50 fF of output wire
xcap vss dout vss vss vbnch vbnch dout_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 50f

.tran 0.05n 80n
.save v(hi_n) v(lo_n) v(iso) v(dout) v(vddp) i(vvdd)

.control
run
let half = v(vddp)[0] / 2
meas tran t_set   trig v(hi_n) val=$&half fall=2 targ v(dout) val=$&half rise=1 td=40n
meas tran t_clear trig v(lo_n) val=$&half fall=1 targ v(dout) val=$&half fall=1
meas tran v_iso   find v(dout) at=65n
meas tran v_held  find v(dout) at=78n
meas tran i_iso   avg i(vvdd) from=60n to=70n
let latch_set_ns   = t_set * 1e9
let latch_clear_ns = t_clear * 1e9
let dout_iso_v     = v_iso
let dout_held_v    = v_held
let iso_leak_na    = -i_iso * 1e9
echo "latch_set_ns = $&latch_set_ns"
echo "latch_clear_ns = $&latch_clear_ns"
echo "dout_iso_v = $&dout_iso_v"
echo "dout_held_v = $&dout_held_v"
echo "iso_leak_na = $&iso_leak_na"
.endc

.end
