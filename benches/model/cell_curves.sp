* cell_curves.sp    Read and leakage currents of one cell against RBL and RWL

.include "@header@"
.include "@netlist@"

* ==============================================================================
* Supplies
* ==============================================================================
vvdd   vdd  0 {vdd}
vvdda  vdda 0 {vdda}
vlow   low  0 0

* ==============================================================================
* Four cells, each on its own bitline ammeter
* ==============================================================================
* The sweep source sets every bitline. Current into a cell through its
* ammeter is current out of RBL, so a discharging cell reads positive.
vbl    bl   0 0
vfall  bl   rbl_fall  0
vheld  bl   rbl_held  0
vleak1 bl   rbl_leak1 0
vleak0 bl   rbl_leak0 0

* selected, storing the discharging value (read stack on)
xfall  low vdda rbl_fall  low vdd vdda 0 bitcell
* selected, storing the held value
xheld  low vdda rbl_held  low vdd vdda 0 bitcell
* unselected, in both states
xleak1 low vdda rbl_leak1 low low vdda 0 bitcell
xleak0 low vdda rbl_leak0 low low vdda 0 bitcell

* ==============================================================================
* Wordline drive cell
* ==============================================================================
* Stores the discharging value with its RBL held at the REFN level, while
* its own read wordline is swept.
vrefn  blr  0 @refn@
vdrive blr  rbl_drive 0
vwl    wl   0 0
xdrive low vdda rbl_drive low wl vdda 0 bitcell

.nodeset v(xfall.q)=0  v(xfall.qb)={vdda}
.nodeset v(xheld.q)={vdda} v(xheld.qb)=0
.nodeset v(xleak1.q)=0 v(xleak1.qb)={vdda}
.nodeset v(xleak0.q)={vdda} v(xleak0.qb)=0
.nodeset v(xdrive.q)=0 v(xdrive.qb)={vdda}

* ==============================================================================
* Sweeps
* ==============================================================================
* One operating point for each grid voltage, each starting from the last, so
* every latch keeps the state that the nodesets gave it.
.control
set num_threads=1
let top = @top@

* bitline
let points = @points@
let k = 0
while k < points
  let level = top * k / (points - 1)
  alter vbl dc = $&level
  op
  let fall = i(vfall)
  let held = i(vheld)
  let leak1 = i(vleak1)
  let leak0 = i(vleak0)
  let selected = v(xfall.qb) - v(xheld.qb)
  let idle = v(xleak1.qb) - v(xleak0.qb)
  echo "cell_point $&level $&fall $&held $&leak1 $&leak0 $&selected $&idle"
  destroy all
  let k = k + 1
end

* read wordline
let points = @wl_points@
let k = 0
while k < points
  let level = top * k / (points - 1)
  alter vwl dc = $&level
  op
  let drive = i(vdrive)
  let stored = v(xdrive.qb) - v(xdrive.q)
  echo "drive_point $&level $&drive $&stored"
  destroy all
  let k = k + 1
end
quit
.endc
.end
