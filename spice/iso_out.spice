* ==============================================================================
* iso_out.spice    Always-on output isolation gate
* ==============================================================================

.subckt iso_out dout qb iso vdd vss

* dout = q and not iso. With iso high the pmos stack is open, so a half-level
* qb from the collapsed rail draws no current.
* nor2_4 because the latch set path reaches dout through qb, and nor2_2 took
* 0.93 ns at ss to raise dout into a capture flop and 50 fF of wire
xnor qb iso vss vss vdd vdd dout merged_nor2_4
.ends
