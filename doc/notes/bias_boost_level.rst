.. ==============================================================================
.. bias_boost_level.rst    Wake boost level against temperature
.. ==============================================================================

Bias boost level
================

During boost a PMOS (4.0/0.5) feeds about twelve times IBIAS into twelve extra copies of the diode, so VCAS is charged fast and lands near its final level. The copy count was set at ss and 0 C, where VCAS is within 9.0 mV of its final value from 20 ns after BIAS_EN on. At ss and 85 C the same bench gives 17.8 mV, because the PMOS current does not follow the diode current with temperature, so the row fails at the hot end. The other corners are not bound by the row and settle within a few ns after boost falls, although the error at the end of boost is 18 to 83 mV there. This is still open. A boost source that is a multiple of IBIAS, or a shorter boost followed by the diode alone, are the candidates.
