.. ==============================================================================
.. bias_boost_level.rst    Wake boost level and release step
.. ==============================================================================

Bias boost level
================

During boost a PMOS feeds about ten times IBIAS into ten extra copies of the diode, so VCAS is charged fast and holds near its final level until boost falls 20 ns after BIAS_EN. In the first version the PMOS drain was on VCAS, and at turn-off its channel charge stepped VCAS up by about 17 mV at ss and 85 C, which then decayed over 15 ns and failed the 10 mV budget. The PMOS now feeds the copies' drain node behind the NMOS boost switch, which opens first and keeps that charge off VCAS. The copy count (ten) and the PMOS width (4.1 um) were then trimmed at ss, and the sense_bias bench now gives 9.8 mV at 0 C and 8.5 mV at 85 C. The margin is only 0.2 mV, because the PMOS current and the diode do not track over temperature. The row binds at ss only, and at the other corners the error at the end of boost is 4 to 77 mV (largest at ff), and how fast it decays before the first access has not been measured.
