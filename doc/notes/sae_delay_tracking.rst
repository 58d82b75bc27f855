.. ==============================================================================
.. sae_delay_tracking.rst    SAE delay spread over temperature
.. ==============================================================================

SAE delay tracking
==================

The SAE delay is one current-starved ramp, a 3 um2 NMOS gate discharged by a copy of the bias diode, followed by kit gates. The ramp current follows IBIAS, but the delay at the cold corners is 3.45 ns at ss and 3.18 ns at sf against 2.81 ns at tt, so ss sits 23 % above tt and misses the 20 % limit. At 0 C the trip inverter switches with the ramp near 0.5 V instead of 0.73 V, and the kit gates are slower, so most of the spread comes from temperature rather than from the ramp current. An even chain of a falling and a rising ramp would cancel most of the trip-point shift, but it needs a PMOS mirror that draws current through the whole cycle. This is still open, and the ramp capacitance has not been trimmed to 2.9 ns at ss until the tracking is settled.
