* ramp_sizing.sp    ISO pull-downs and wordline clamps against their drivers

.include $ROOT/spice/row_decoder.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDDP is swept from 0 V to the corner's supply. ISO sits on the always-on
* supply and is high throughout.
vvdd  vdd  0 {vdd}
vvddp vddp 0 {vdd}
vvss  vss  0 0
viso  iso  0 {vdd}

* ------------------------------------------------------------------------------
* Enable drivers against trial pull-downs
* ------------------------------------------------------------------------------

* Both inputs high, so the and2_4 drives as hard as it can at every VDDP.
xen1  vddp vddp vss vss vddp vddp en1 sky130_fd_sc_hd__and2_4
xen2  vddp vddp vss vss vddp vddp en2 sky130_fd_sc_hd__and2_4
xen4  vddp vddp vss vss vddp vddp en4 sky130_fd_sc_hd__and2_4
xen8  vddp vddp vss vss vddp vddp en8 sky130_fd_sc_hd__and2_4
xpd1  en1 iso vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2  en2 iso vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4  en4 iso vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd8  en8 iso vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Selected wordline driver behind each enable
* ------------------------------------------------------------------------------

* Predecode lines high, so only the enable and the clamp hold the line.
xwl1  wl1 vddp vddp en1 iso vddp vss wordline_driver
xwl2  wl2 vddp vddp en2 iso vddp vss wordline_driver
xwl4  wl4 vddp vddp en4 iso vddp vss wordline_driver
xwl8  wl8 vddp vddp en8 iso vddp vss wordline_driver

* ------------------------------------------------------------------------------
* Clamps against the driver PMOS
* ------------------------------------------------------------------------------

* The driver's gate lags VDDP by up to 0.41 V during the fastest ramp
* (seq_ramp, ss, cold), so its PMOS is held here with the gate 0.45 V below
* VDDP, against the old 0.42 um clamp and the 1 um clamp.
vlag  vddp glag 0.45
xmpa  wla glag vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcla  wla iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb  wlb glag vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclb  wlb iso vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The same PMOS fully on, as if the enable had won
xmpf  wlf vss vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclf  wlf iso vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.dc vvddp 0 {vdd} 0.01

.control
run
meas dc en1_v  max v(en1)
meas dc en2_v  max v(en2)
meas dc en4_v  max v(en4)
meas dc en8_v  max v(en8)
meas dc wl1_v  max v(wl1)
meas dc wl2_v  max v(wl2)
meas dc wl4_v  max v(wl4)
meas dc wl8_v  max v(wl8)
meas dc wl_lag_042_v max v(wla)
meas dc wl_lag_100_v max v(wlb)
meas dc wl_full_on_v max v(wlf)
let en1_mv = en1_v * 1e3
let en2_mv = en2_v * 1e3
let en4_mv = en4_v * 1e3
let en8_mv = en8_v * 1e3
let wl1_mv = wl1_v * 1e3
let wl2_mv = wl2_v * 1e3
let wl4_mv = wl4_v * 1e3
let wl8_mv = wl8_v * 1e3
let clamp_lag_042_mv = wl_lag_042_v * 1e3
let clamp_lag_100_mv = wl_lag_100_v * 1e3
let clamp_full_on_mv = wl_full_on_v * 1e3
echo "enable_pd1_mv = $&en1_mv"
echo "enable_pd2_mv = $&en2_mv"
echo "enable_pd4_mv = $&en4_mv"
echo "enable_pd8_mv = $&en8_mv"
echo "wordline_pd1_mv = $&wl1_mv"
echo "wordline_pd2_mv = $&wl2_mv"
echo "wordline_pd4_mv = $&wl4_mv"
echo "wordline_pd8_mv = $&wl8_mv"
echo "clamp_lag_042_mv = $&clamp_lag_042_mv"
echo "clamp_lag_100_mv = $&clamp_lag_100_mv"
echo "clamp_full_on_mv = $&clamp_full_on_mv"
.endc
.end
