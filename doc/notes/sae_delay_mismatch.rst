.. ==============================================================================
.. sae_delay_mismatch.rst    SAE delay spread between mismatch samples
.. ==============================================================================

SAE delay spread between mismatch samples
=========================================

In the clean-clone sign-off run the column bench's ten mismatch samples at ss read every word, but the least discharging margin against REFN was 75 mV (sample 3), against the plan's 150 mV, where the schematic column had kept 411 mV. The held margin stayed above 231 mV in every sample.

The spread comes from the SAE delay, not from the cells. After the same clock edge SAE fired at 32.48 ns in sample 3 and at 34.20 ns in sample 8, so the discharging bitline of sample 3 had 1.7 ns less time to fall (1.31 V at SAE against 0 V). The falling ramp of sae_delay is discharged by a copy of the bias diode (1.0/0.15 um), and the rising ramp by a PMOS mirror of 1.0/0.5 um devices. At minimum length their threshold mismatch moves the ramp currents by tens of percent, and the delay with them.

The sense_delay block testbench with ten mismatch samples at ss (`signoff sim benches/blocks/sense.toml sense_delay --corner ss --samples 10`, schematic) shows the spread directly. The figures are listed below.

==================================================  ===========  =====================  ============
Circuit                                             Nominal, ns  Range of 10 samples    Sigma, ns
==================================================  ===========  =====================  ============
as built                                            2.98         2.45 to 4.61           0.74
sink and PMOS mirror at 4 times the gate area       3.44         3.19 to 3.93           0.32
as above, and the trip devices at 4 times the area  4.14         3.87 to 4.65           0.33
==================================================  ===========  =====================  ============

The second line gave the sink 4.0/0.6 um and the mirror PMOS 4.0/2.0 um, on a copy of the block only. It halves the spread. Larger trip devices (xmpsw 4.0/0.6 um, xmnhold 1.68/0.6 um) on top of it left the spread as it was and only slowed the ramp, so what is left comes mostly from the bias diode (1.0/0.15 um) that the sink copies. The fix still to be made is a larger bias diode with the cascodes' ratio kept, or a sink referenced to a larger diode of its own, with the ramp capacitance retuned to the typical delay. It has not been made, and the budget stays open on the pending list.
