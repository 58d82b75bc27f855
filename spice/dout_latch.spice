* ==============================================================================
* dout_latch.spice    Set-reset latch for the read decision
* ==============================================================================

.subckt dout_latch q qb hi_n lo_n vddp vss
* cross-coupled nand2, set by hi_n, cleared by lo_n
* minimum cells keep the amplifier's output load near 2 fF
xset hi_n qb vss vss vddp vddp q sky130_fd_sc_hd__nand2_1
xclr lo_n q vss vss vddp vddp qb sky130_fd_sc_hd__nand2_1
.ends
