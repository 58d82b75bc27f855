* ==============================================================================
* array_read.sp    Bitcell read current with RBL held
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench  vbench 0 {vdd}
vvdda   vdda   0 {vdda}
vvddp   vddp   0 {vdd-0.01}
vvss    vss    0 0
* RBL is held at the supply and its current is the figure
vrbl    rbl    0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------
* Write 0 and read, then write 1 and read. The cell holding 0 with RWL low is
* the worst unselected leaker on a discharging column.
vdata   data_in  0 pwl(0 0 7n 0 7.1n {vdd})
vwwl    wwl_in   0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
vrwl    rwl_in   0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0)
xbdata  data_in  vss vss vbench vbench wdata sky130_fd_sc_hd__buf_2
xbwwl   wwl_in   vss vss vbench vbench wwl   sky130_fd_sc_hd__buf_4
xbrwl   rwl_in   vss vss vbench vbench rwl   sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Cell and write driver
* ------------------------------------------------------------------------------
xdrv    wbl wblb wdata vddp vss write_driver
xcell   wbl wblb rbl wwl rwl vdda vss bitcell

* estimated wire, write bitlines
cwbl    wbl  vss 8f
cwblb   wblb vss 8f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
* Gear integration, because trapezoidal ringing in a source current can swamp
* a nanoamp average.
option method=gear
save i(vrbl)
tran 0.05n 14n
meas tran i_read0 avg i(vrbl) from=5.5n to=5.9n
meas tran i_read1 avg i(vrbl) from=12.5n to=12.9n
meas tran i_unsel avg i(vrbl) from=3.5n to=3.9n
let read_ua = -i_read0*1e6
* read1_na is taken 1.4 ns after RWL rises and is mostly the tail of the
* internal read node charging through the access device, not static leakage.
let read1_na = -i_read1*1e9
let unselected_na = -i_unsel*1e9
echo "read_ua = $&read_ua"
echo "read1_na = $&read1_na"
echo "unselected_na = $&unselected_na"
.endc
.end
