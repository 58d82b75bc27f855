* seq_header.sp    Header static drop and off current

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Each header has its own VDD source, so i(vdd_off) is the off header and its
* driver alone.
vvdd_on  vdd_on  0 {vdd}
vvdd_off vdd_off 0 {vdd}
vbnch    vbnch   0 {vdd}
vvss     vss     0 0

* ------------------------------------------------------------------------------
* Headers
* ------------------------------------------------------------------------------

xbon  vss   vss vss vbnch vbnch hdr_on  sky130_fd_sc_hd__buf_2
xboff vbnch vss vss vbnch vbnch hdr_off sky130_fd_sc_hd__buf_2

xon  vddp_on  hdr_on  vdd_on  vss header
xoff vddp_off hdr_off vdd_off vss header

* The on header carries the periphery's decap and 1 mA, its average read
* current. The off header sees its whole supply, as from a collapsed rail.
cdecap vddp_on 0 8p
iload  vddp_on 0 dc 1m
vrail  vddp_off 0 0

.tran 0.1n 30n
.save v(vdd_on) v(vddp_on) i(vvdd_off)

.control
run
let drop = v(vdd_on) - v(vddp_on)
meas tran drop_v avg drop from=20n to=30n
meas tran off_a  avg i(vvdd_off) from=20n to=30n
let static_drop_mv = drop_v * 1e3
let header_off_ua  = -off_a * 1e6
echo "static_drop_mv = $&static_drop_mv"
echo "header_off_ua = $&header_off_ua"
.endc

.end
