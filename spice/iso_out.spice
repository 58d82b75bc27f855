* ==============================================================================
* iso_out.spice    Always-on output isolation gate
* ==============================================================================

.subckt iso_out dout qb iso vdd vss

* dout = q and not iso. With iso high the pmos stack is open, so a half-level
* qb from the collapsed rail draws no current.
* nor2_4 because the latch set path reaches dout through qb and then rises
* dout through the nor2's series pmos, which at nor2_2 was the slow end of a
* read of 1 at ss (design note on the read output set delay); dout drives the
* DOUT load, a capture flop's D pin and 5 fF of wire
xnor qb iso vss vss vdd vdd dout merged_nor2_4
.ends
