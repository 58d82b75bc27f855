* column_alone.sp    Drawn column, held word against a discharging word

* ==============================================================================
* Supplies and references
* ==============================================================================
vvdd   vdd   0 {vdd}
vvddp  vddp  0 {vdd}
vvdda  vdda  0 {vdda}
vbench bench 0 {vdd}

vvref  vref_src 0 {vdd - 0.25}
rvref  vref_src vref 1k

* VCAS comes from a copy of the bias block's diode fed through a PMOS mirror.
* The bias block itself is left out, because an analog configuration judges a
* row on the schematic as soon as its bench holds an undrawn block.
iref   pgate 0 10u
xmref  pgate  pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  vcas   pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdio  vcas   vcas  0     0     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdec  0      vcas  0     0     sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ==============================================================================
* Stimulus through kit buffers on the bench supply
* ==============================================================================
* Precharge until 40 ns, read word 0 (held against 15 leaking cells), restore,
* then read word 1 (discharging). SAE follows the read wordline by 1 ns, about
* the bitline development that the macro allows at ss.
.param tread1 = 40n
.param tread2 = 60n
.param tdev   = 1n
.param tedge  = 0.1n

vpre   pre_s  0 pwl(0 0 {tread1} 0 {tread1 + tedge} {vdd} {tread1 + 9n} {vdd} {tread1 + 9n + tedge} 0
+                   {tread2} 0 {tread2 + tedge} {vdd} {tread2 + 9n} {vdd} {tread2 + 9n + tedge} 0)
vrwl0  rwl0_s 0 pwl(0 0 {tread1 + 1n} 0 {tread1 + 1n + tedge} {vdd} {tread1 + 8n} {vdd} {tread1 + 8n + tedge} 0)
vrwl1  rwl1_s 0 pwl(0 0 {tread2 + 1n} 0 {tread2 + 1n + tedge} {vdd} {tread2 + 8n} {vdd} {tread2 + 8n + tedge} 0)
vsae   sae_s  0 pwl(0 0 {tread1 + 1n + tdev} 0 {tread1 + 1n + tdev + tedge} {vdd}
+                   {tread1 + 8n} {vdd} {tread1 + 8n + tedge} 0
+                   {tread2 + 1n + tdev} 0 {tread2 + 1n + tdev + tedge} {vdd}
+                   {tread2 + 8n} {vdd} {tread2 + 8n + tedge} 0)
vlow_s low_s  0 0

xbpre  pre_s  0 0 bench bench pre_n   sky130_fd_sc_hd__buf_4
xbrwl0 rwl0_s 0 0 bench bench rwl0    sky130_fd_sc_hd__buf_4
xbrwl1 rwl1_s 0 0 bench bench rwl1    sky130_fd_sc_hd__buf_4
xbsae  sae_s  0 0 bench bench sae     sky130_fd_sc_hd__buf_4
xbdata low_s  0 0 bench bench wdata   sky130_fd_sc_hd__buf_2
* every other wordline is held low by one buffer
xbidle low_s  0 0 bench bench idle    sky130_fd_sc_hd__buf_4

* ==============================================================================
* Column under test
* ==============================================================================
cw_vcas vcas  0 30f
cw_vref vref  0 30f
cw_pre  pre_n 0 40f
cw_sae  sae   0 40f

xcol q qb
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ wdata pre_n sae vcas vref vddp vdda vdd 0 column

* Each driven read wordline sees 15 more columns.
crl0 rwl0 0 17f
crl1 rwl1 0 17f

* ==============================================================================
* Stored pattern
* ==============================================================================
.ic v(xcol.xcell0.q)={vdda} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdda}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdda}
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdda}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdda}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdda}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdda}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdda}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdda}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdda}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdda}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdda}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdda}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdda}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdda}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdda}

* ==============================================================================
* Measurements
* ==============================================================================
.save v(sae) v(xcol.rbl) v(xcol.refn) v(q) v(vdd)
.tran 0.05n 72n

.control
run

* bitline difference at sense enable, held (first read) against discharging
let half = v(vdd)[0]/2
meas tran rbl_held find v(xcol.rbl) when v(sae)=$&half rise=1
meas tran rbl_fall find v(xcol.rbl) when v(sae)=$&half rise=2
let rbl_diff_mv = (rbl_held - rbl_fall)*1000
print rbl_diff_mv

* margins against the sampled reference at the same instants
meas tran refn_held find v(xcol.refn) when v(sae)=$&half rise=1
meas tran refn_fall find v(xcol.refn) when v(sae)=$&half rise=2
let held_margin_mv = (rbl_held - refn_held)*1000
let fall_margin_mv = (refn_fall - rbl_fall)*1000
print held_margin_mv fall_margin_mv

* decisions, q high after the held read and low after the discharging one
meas tran q_held find v(q) at=48n
meas tran q_fall find v(q) at=68n
let read_errors = (q_held lt half) + (q_fall gt half)
print read_errors
quit
.endc
.end
