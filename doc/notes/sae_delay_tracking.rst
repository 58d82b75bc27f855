.. ==============================================================================
.. sae_delay_tracking.rst    SAE delay spread over temperature
.. ==============================================================================

SAE delay tracking
==================

The first cut of the SAE delay was one falling ramp, a 3 um2 NMOS gate discharged by a copy of the bias diode, followed by an inverter and kit gates. Its slope followed IBIAS, but the delay was 3.45 ns at ss and 3.18 ns at sf against 2.81 ns at tt, so ss sat 23 % above tt and missed the 20 % limit. At 0 C the inverter switched with the ramp near 0.5 V instead of 0.73 V, so most of the spread came from the switching threshold rather than from the ramp current. A second, rising ramp is now charged by a PMOS mirror of the same current, started by an NMOS hold device whose threshold moves the opposite way, and the two threshold shifts largely cancel. The PMOS mirror is enabled by CLKB, so it draws 10 uA only in the high phase. The sense_delay bench now gives 2.97 ns at ss, 2.59 ns at tt, 2.46 ns at ff, 2.72 ns at sf and 2.69 ns at fs, which is within 15 % of tt everywhere. Note that ss is now the longest delay and ff the shortest, while the access time budget assumed the reverse.
