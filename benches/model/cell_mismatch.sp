* cell_mismatch.sp    Read current of 32 cells with their own mismatch

* ngspice keeps the first seed option, so this one stands ahead of the header's.
* The kit then draws each instance's own threshold shift.
.option seed=@seed@
.include "@header@"
.param MC_MM_SWITCH=1
.include "@netlist@"

* ==============================================================================
* Supplies
* ==============================================================================
vvdd   vdd  0 {vdd}
vvdda  vdda 0 {vdda}
vlow   low  0 0
vbl    bl   0 @level@

* ==============================================================================
* Selected cells storing the discharging value, each on its own ammeter
* ==============================================================================
vcell0   bl rbl0   0
vcell1   bl rbl1   0
vcell2   bl rbl2   0
vcell3   bl rbl3   0
vcell4   bl rbl4   0
vcell5   bl rbl5   0
vcell6   bl rbl6   0
vcell7   bl rbl7   0
vcell8   bl rbl8   0
vcell9   bl rbl9   0
vcell10  bl rbl10  0
vcell11  bl rbl11  0
vcell12  bl rbl12  0
vcell13  bl rbl13  0
vcell14  bl rbl14  0
vcell15  bl rbl15  0
vcell16  bl rbl16  0
vcell17  bl rbl17  0
vcell18  bl rbl18  0
vcell19  bl rbl19  0
vcell20  bl rbl20  0
vcell21  bl rbl21  0
vcell22  bl rbl22  0
vcell23  bl rbl23  0
vcell24  bl rbl24  0
vcell25  bl rbl25  0
vcell26  bl rbl26  0
vcell27  bl rbl27  0
vcell28  bl rbl28  0
vcell29  bl rbl29  0
vcell30  bl rbl30  0
vcell31  bl rbl31  0

xcell0   low vdda rbl0   low vdd vdda 0 bitcell
xcell1   low vdda rbl1   low vdd vdda 0 bitcell
xcell2   low vdda rbl2   low vdd vdda 0 bitcell
xcell3   low vdda rbl3   low vdd vdda 0 bitcell
xcell4   low vdda rbl4   low vdd vdda 0 bitcell
xcell5   low vdda rbl5   low vdd vdda 0 bitcell
xcell6   low vdda rbl6   low vdd vdda 0 bitcell
xcell7   low vdda rbl7   low vdd vdda 0 bitcell
xcell8   low vdda rbl8   low vdd vdda 0 bitcell
xcell9   low vdda rbl9   low vdd vdda 0 bitcell
xcell10  low vdda rbl10  low vdd vdda 0 bitcell
xcell11  low vdda rbl11  low vdd vdda 0 bitcell
xcell12  low vdda rbl12  low vdd vdda 0 bitcell
xcell13  low vdda rbl13  low vdd vdda 0 bitcell
xcell14  low vdda rbl14  low vdd vdda 0 bitcell
xcell15  low vdda rbl15  low vdd vdda 0 bitcell
xcell16  low vdda rbl16  low vdd vdda 0 bitcell
xcell17  low vdda rbl17  low vdd vdda 0 bitcell
xcell18  low vdda rbl18  low vdd vdda 0 bitcell
xcell19  low vdda rbl19  low vdd vdda 0 bitcell
xcell20  low vdda rbl20  low vdd vdda 0 bitcell
xcell21  low vdda rbl21  low vdd vdda 0 bitcell
xcell22  low vdda rbl22  low vdd vdda 0 bitcell
xcell23  low vdda rbl23  low vdd vdda 0 bitcell
xcell24  low vdda rbl24  low vdd vdda 0 bitcell
xcell25  low vdda rbl25  low vdd vdda 0 bitcell
xcell26  low vdda rbl26  low vdd vdda 0 bitcell
xcell27  low vdda rbl27  low vdd vdda 0 bitcell
xcell28  low vdda rbl28  low vdd vdda 0 bitcell
xcell29  low vdda rbl29  low vdd vdda 0 bitcell
xcell30  low vdda rbl30  low vdd vdda 0 bitcell
xcell31  low vdda rbl31  low vdd vdda 0 bitcell

.nodeset v(xcell0.q)=0 v(xcell0.qb)={vdda} v(xcell1.q)=0 v(xcell1.qb)={vdda}
.nodeset v(xcell2.q)=0 v(xcell2.qb)={vdda} v(xcell3.q)=0 v(xcell3.qb)={vdda}
.nodeset v(xcell4.q)=0 v(xcell4.qb)={vdda} v(xcell5.q)=0 v(xcell5.qb)={vdda}
.nodeset v(xcell6.q)=0 v(xcell6.qb)={vdda} v(xcell7.q)=0 v(xcell7.qb)={vdda}
.nodeset v(xcell8.q)=0 v(xcell8.qb)={vdda} v(xcell9.q)=0 v(xcell9.qb)={vdda}
.nodeset v(xcell10.q)=0 v(xcell10.qb)={vdda} v(xcell11.q)=0 v(xcell11.qb)={vdda}
.nodeset v(xcell12.q)=0 v(xcell12.qb)={vdda} v(xcell13.q)=0 v(xcell13.qb)={vdda}
.nodeset v(xcell14.q)=0 v(xcell14.qb)={vdda} v(xcell15.q)=0 v(xcell15.qb)={vdda}
.nodeset v(xcell16.q)=0 v(xcell16.qb)={vdda} v(xcell17.q)=0 v(xcell17.qb)={vdda}
.nodeset v(xcell18.q)=0 v(xcell18.qb)={vdda} v(xcell19.q)=0 v(xcell19.qb)={vdda}
.nodeset v(xcell20.q)=0 v(xcell20.qb)={vdda} v(xcell21.q)=0 v(xcell21.qb)={vdda}
.nodeset v(xcell22.q)=0 v(xcell22.qb)={vdda} v(xcell23.q)=0 v(xcell23.qb)={vdda}
.nodeset v(xcell24.q)=0 v(xcell24.qb)={vdda} v(xcell25.q)=0 v(xcell25.qb)={vdda}
.nodeset v(xcell26.q)=0 v(xcell26.qb)={vdda} v(xcell27.q)=0 v(xcell27.qb)={vdda}
.nodeset v(xcell28.q)=0 v(xcell28.qb)={vdda} v(xcell29.q)=0 v(xcell29.qb)={vdda}
.nodeset v(xcell30.q)=0 v(xcell30.qb)={vdda} v(xcell31.q)=0 v(xcell31.qb)={vdda}

* ==============================================================================
* Currents
* ==============================================================================
.control
set num_threads=1
op
let k = 0
while k < 32
  set index = "$&k"
  let current = i(vcell{$index})
  let store = v(xcell{$index}.qb) - v(xcell{$index}.q)
  echo "cell_sample $&k $&current $&store"
  let k = k + 1
end
quit
.endc
.end
