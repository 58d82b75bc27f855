* ==============================================================================
* iso_out.spice    Always-on output isolation gate
* ==============================================================================

.subckt iso_out dout qb iso vdd vss
* dout = q and not iso
* nor2_2 drives the chip's capture flop and wire; with iso high its pmos stack
* is open, so a half-level qb from the collapsed rail draws no current
xnor qb iso vss vss vdd vdd dout sky130_fd_sc_hd__nor2_2
.ends
