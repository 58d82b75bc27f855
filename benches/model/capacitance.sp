* capacitance.sp    RBL and REFN capacitance of the extracted column

.include "@header@"
.include "@netlist@"

* ==============================================================================
* Supplies, bias and reference
* ==============================================================================
vvdd   vdd  0 {vdd}
vvddp  vddp 0 {vdd}
vvdda  vdda 0 {vdda}
vlow   low  0 0
vvref  vref_src 0 {vdd - 0.25}
rvref  vref_src vref 1k
iibias vddp ibias 10u
@bias@
* Without a start on VCAS and IBIAS every operating point falls back on gmin
* stepping, which triples the run.
.nodeset v(vcas)=0.6 v(ibias)=0.7

* ==============================================================================
* Column, idle between reads
* ==============================================================================
* Precharge and sampling are off (PRE_N high), SAE is low and every wordline
* is low. The cells hold the pattern of the column bench's held read.
xcol q qb
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low vddp low vcas vref vddp vdda vdd 0 column

.nodeset v(xcol.xcell0_q)={vdda} v(xcol.xcell0_qb)=0
.nodeset v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdda}
.nodeset v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdda}
.nodeset v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdda}
.nodeset v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdda}
.nodeset v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdda}
.nodeset v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdda}
.nodeset v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdda}
.nodeset v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdda}
.nodeset v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdda}
.nodeset v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdda}
.nodeset v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdda}
.nodeset v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdda}
.nodeset v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdda}
.nodeset v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdda}
.nodeset v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdda}
* stacks held off at both ends
.nodeset v(xcol.xcell0_rn)=0 v(xcol.xref_rn)=0

* ==============================================================================
* Probes on the column's own bitline nodes
* ==============================================================================
* ngspice flattens the column, so a source on xcol.rbl sits on its internal
* RBL node. Each probe holds its node at a bias and carries the AC test
* voltage in turn, while the other stays at AC ground.
vprobe_rbl  xcol.rbl  0 dc {vdd} ac 0
vprobe_refn xcol.refn 0 dc {vdd - 0.25} ac 0

* ==============================================================================
* Sweep
* ==============================================================================
.control
set num_threads=1
let points = @points@
let top = @top@
let refn = @refn@
op
let pattern = v(xcol.xcell0_q) - v(xcol.xcell1_q)
echo "column_state $&pattern"
destroy all

let k = 0
while k < points
  let level = top * k / (points - 1)

  alter vprobe_rbl dc = $&level
  alter vprobe_refn dc = $&refn
  alter vprobe_rbl acmag = 1
  alter vprobe_refn acmag = 0
  ac lin 1 @frequency@ @frequency@
  let current = imag(i(vprobe_rbl))
  echo "rbl_point $&level $&current"
  destroy all

  alter vprobe_rbl dc = $&top
  alter vprobe_refn dc = $&level
  alter vprobe_rbl acmag = 0
  alter vprobe_refn acmag = 1
  ac lin 1 @frequency@ @frequency@
  let current = imag(i(vprobe_refn))
  echo "refn_point $&level $&current"
  destroy all

  let k = k + 1
end
quit
.endc
.end
