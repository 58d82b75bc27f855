* ==============================================================================
* dout_latch.spice    Set-reset latch for the read decision
* ==============================================================================

.subckt dout_latch q qb hi_n lo_n vddp vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* Each amplifier output drives one inverter and nothing else, so both outputs
* see the same load whatever the latch holds. A nand2 latch on hi_n and lo_n
* loaded them unequally, and the held data moved the offset by about 10 mV.
xinv_set hi_n vss vss vddp vddp set   sky130_fd_sc_hd__inv_1
xinv_clr lo_n vss vss vddp vddp clear sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* cross-coupled nor2, set by a falling hi_n, cleared by a falling lo_n
xset set   q  vss vss vddp vddp qb sky130_fd_sc_hd__nor2_1
xclr clear qb vss vss vddp vddp q  sky130_fd_sc_hd__nor2_1
.ends
