.. ==============================================================================
.. sae_delay_mismatch.rst    SAE delay spread between mismatch samples
.. ==============================================================================

SAE delay spread between mismatch samples
=========================================

In the clean-clone sign-off run the column bench's ten mismatch samples at ss read every word, but the least discharging margin against REFN was 75 mV (sample 3), against the plan's 150 mV, where the schematic column had kept 411 mV. The held margin stayed above 231 mV in every sample.

The spread comes from the SAE delay, not from the cells. After the same clock edge SAE fired at 32.48 ns in sample 3 and at 34.20 ns in sample 8, so the discharging bitline of sample 3 had 1.7 ns less time to fall (1.31 V at SAE against 0 V). The falling ramp of sae_delay is discharged by a copy of the bias diode (1.0/0.15 um), and the rising ramp by a PMOS mirror of 1.0/0.5 um devices. At minimum length their threshold mismatch moves the ramp currents by tens of percent, and the delay with them.

The fix is to give the sink, the mirror and the bias diode they copy a larger gate area at the same W/L, then retune the ramp capacitance to the same typical delay. It has not been made yet, and the budget stays open on the pending list.
