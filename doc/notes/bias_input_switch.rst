.. ==============================================================================
.. bias_input_switch.rst    IBIAS switch moved out of the current path
.. ==============================================================================

Bias input switch
=================

The first cut passed IBIAS through an NMOS switch (gate BIAS_EN) into the diode at VCAS. The switch source sits at VCAS, so body effect left it almost no overdrive at 1.62 V, and the bench mirror feeding IBIAS ran out of headroom with the IBIAS pin at 1.47 V. IBIAS was measured at 7.8 uA at ss and 3.9 uA at fs instead of 10 uA, which had also hidden a VCAS 90 mV too low at ss in the earlier runs. IBIAS now enters the diode drain directly, and the switch only closes the diode's gate connection, so it carries no DC current. With BIAS_EN low the clamp holds VCAS low, the diode is off and the IBIAS pin floats up, so no current flows. IBIAS is now 9.86 to 10.0 uA at every corner, with the pin at 0.74 to 0.85 V.
