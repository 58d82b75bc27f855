.. ==============================================================================
.. header_static_drop.rst    Header static drop at ss
.. ==============================================================================

Header static drop
==================

The first-cut header was six fingers of 50 um at L=0.2 um, 300 um in all. The seq_header testbench, with 8 pF and a 1 mA DC load on VDDP, measured a drop of 18.1 mV at ss and 12.3 mV at ff, against the 10 mV budget. The cause is the on-resistance of the 0.2 um device, which the longer channel needs for its off current but which was not allowed for in the width. The header was widened to eight fingers of 80 um (640 um). The same testbench now gives 8.4 mV at ss and 5.8 mV at ff, and the off current at ff is 3.7 nA against the 0.5 uA budget. The gate driver was reduced from buf_8 to buf_2 at the same time, so the wider gate is driven more slowly and the inrush on VDD stays near 15 mA at ss and 28 mA at ff while VDDP still settles in 3.1 ns at ss.
