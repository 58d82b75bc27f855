* sense_offset.sp    Sense amplifier input offset by bisection

* ==============================================================================
* Supplies
* ==============================================================================
.param vddp_level = {vdd - 0.01}
.param vref_level = {vdd - 0.25}

vvdd   vdd   0 {vdd}
vvdda  vdda  0 {vdda}
vvddp  vddp  0 {vddp_level}
vvref  vref  0 {vref_level}
vbench bench 0 {vdd}

.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/precharge.spice

* ==============================================================================
* Bias from a mirrored 10 uA, enabled from the start
* ==============================================================================
iref   pgate 0 10u
xmref  pgate pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ibias pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbe    bench 0 0 bench bench bias_en sky130_fd_sc_hd__buf_2
xbo    0     0 0 bench bench boost   sky130_fd_sc_hd__buf_2
xbias  vcas vdly vdlyp ibias bias_en boost vddp 0 bias

* ==============================================================================
* Read bitline, precharged from VREF plus the trial difference
* ==============================================================================
vdiff  rbl_level vref 0
vwbl   wbl  0 0
vwblb  wblb 0 {vdda}
xprech rbl pre_n rbl_level precharge
xcell0  wbl wblb rbl 0   0   vdda 0   bitcell
xcell1  wbl wblb rbl 0   0   vdda 0   bitcell
xcell2  wbl wblb rbl 0   0   vdda 0   bitcell
xcell3  wbl wblb rbl 0   0   vdda 0   bitcell
xcell4  wbl wblb rbl 0   0   vdda 0   bitcell
xcell5  wbl wblb rbl 0   0   vdda 0   bitcell
xcell6  wbl wblb rbl 0   0   vdda 0   bitcell
xcell7  wbl wblb rbl 0   0   vdda 0   bitcell
xcell8  wbl wblb rbl 0   0   vdda 0   bitcell
xcell9  wbl wblb rbl 0   0   vdda 0   bitcell
xcell10 wbl wblb rbl 0   0   vdda 0   bitcell
xcell11 wbl wblb rbl 0   0   vdda 0   bitcell
xcell12 wbl wblb rbl 0   0   vdda 0   bitcell
xcell13 wbl wblb rbl 0   0   vdda 0   bitcell
xcell14 wbl wblb rbl 0   0   vdda 0   bitcell
xcell15 wbl wblb rbl 0   0   vdda 0   bitcell
crbl   rbl  0 6f
* matched input capacitor, as in the column
xcap_rbl  0 rbl  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Reference side
* ==============================================================================
xref   refn pre_n vref vdd 0 ref_sample
crefn  refn 0 6f
xcap_refn 0 refn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Precharge release at 2 ns, sense enable at 3 ns
* ==============================================================================
vpre   pre_in 0 pwl(0 0 2n 0 2.1n {vdd})
xpre   pre_in 0 0 bench bench pre_n sky130_fd_sc_hd__buf_4
vsae   sae_in 0 pwl(0 0 3n 0 3.1n {vdd})
xsae   sae_in 0 0 bench bench sae sky130_fd_sc_hd__buf_4

* ==============================================================================
* Amplifier and its output latch
* ==============================================================================
xamp   hi_n lo_n rbl refn sae vcas vddp 0 sense_amp
xlat   q qb hi_n lo_n vddp 0 dout_latch

* ==============================================================================
* Start-up state
* ==============================================================================
* The common source and the tail float while the tail switch is off, and the
* operating point fails on them without a start. The latch holds the previous
* read (latch_state 0 after a discharging read) and every cell holds its read
* stack on, as the 15 leaking cells of a held read.
.param latch_state = 0
.ic v(xamp.source)=0.9 v(xamp.tail)=0.3
.ic v(q)={latch_state * vddp_level} v(qb)={(1 - latch_state) * vddp_level}
.ic v(xcell0.q)=0  v(xcell0.qb)={vdda}  v(xcell1.q)=0  v(xcell1.qb)={vdda}
.ic v(xcell2.q)=0  v(xcell2.qb)={vdda}  v(xcell3.q)=0  v(xcell3.qb)={vdda}
.ic v(xcell4.q)=0  v(xcell4.qb)={vdda}  v(xcell5.q)=0  v(xcell5.qb)={vdda}
.ic v(xcell6.q)=0  v(xcell6.qb)={vdda}  v(xcell7.q)=0  v(xcell7.qb)={vdda}
.ic v(xcell8.q)=0  v(xcell8.qb)={vdda}  v(xcell9.q)=0  v(xcell9.qb)={vdda}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdda} v(xcell11.q)=0 v(xcell11.qb)={vdda}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdda} v(xcell13.q)=0 v(xcell13.qb)={vdda}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdda} v(xcell15.q)=0 v(xcell15.qb)={vdda}
.ic v(xref.rn)=0

* ==============================================================================
* Bisection on the RBL precharge level, once for each latch state
* ==============================================================================
* The held read has the smaller margin, so offset_mv is the offset met with the
* latch still holding a discharging read (state 0). The search in state 1
* starts from that result and spans +-8 mV, so a larger latch shift pins it
* at the edge of its window.
.save v(hi_n) v(lo_n)

.control
let low  = -0.04
let high = 0.04
let steps = 9
let state = 0
while state < 2
  alterparam latch_state = $&state
  reset
  let trial = 0
  while trial < steps
    let middle = (low + high) / 2
    alter vdiff dc = $&middle
    tran 0.05n 4.5n
    let last = length(v(hi_n)) - 1
    if v(hi_n)[last] < v(lo_n)[last]
      let high = middle
    else
      let low = middle
    end
    destroy
    let trial = trial + 1
  end
  if state = 0
    let offset_q0_mv = (low + high) / 2 * 1000
    let low  = (low + high) / 2 - 0.008
    let high = low + 0.016
    let steps = 7
  else
    let offset_q1_mv = (low + high) / 2 * 1000
  end
  let state = state + 1
end
let offset_mv = offset_q0_mv
let latch_shift_mv = offset_q1_mv - offset_q0_mv
print offset_mv offset_q0_mv offset_q1_mv latch_shift_mv
.endc
.end
