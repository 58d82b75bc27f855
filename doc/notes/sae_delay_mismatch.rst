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
low-threshold copies and a PMOS-limited rise        2.92         2.66 to 3.42           0.24
four repeated copies of every mirror device (kept)  3.05         2.51 to 3.85           0.44
==================================================  ===========  =====================  ============

The second line gave the sink 4.0/0.6 um and the mirror PMOS 4.0/2.0 um, on a copy of the block only. It halves the spread. Larger trip devices (xmpsw 4.0/0.6 um, xmnhold 1.68/0.6 um) on top of it left the spread as it was and only slowed the ramp, so what is left comes mostly from the bias diode (1.0/0.15 um) that the sink copies. The fix still to be made is a larger bias diode with the cascodes' ratio kept, or a sink referenced to a larger diode of its own, with the ramp capacitance retuned to the typical delay. It has not been made, and the budget stays open on the pending list.

The third line changes the kind of copy rather than its size alone. The ramp sink is four repeated low-threshold devices (nfet_01v8_lvt, 0.42/0.5 um) and the mirror's NMOS two (0.42/0.25 um). At the same VCAS they run at about twice the bias diode's overdrive, so gm/Id falls from 13 to 6 per volt at ss and the diode's threshold error moves their current half as much. At these sizes the kit's size-dependent corner shifts keep a copy within 3 % of the diode's current at the five corners with 0.8 V on the drain, and within 8 % over the ramp's swing. The PMOS diode and source are two repeated 0.42/0.6 um devices each, narrow enough that the NMOS below them works in triode and the rise current is set mostly by the PMOS, which carries little of the diode's error. The ramp capacitance (7.6/0.5 um), the rise capacitance (3.4/0.5 um) and a 4.0/0.15 um reset device bring the nominal delay within 1.2 % of the as-built circuit at tt, ss, ff, sf and fs, and keep the fall of SAE after CLKB as it was (0.82 against 0.81 ns at ss).

The third line was run with the bias block's present decoupling (twelve 10/1.5 um gates), which also changes the draws of the later devices. In the same run the as-built circuit gives 2.96 ns, 2.21 to 4.53 ns and a sigma of 0.82 ns. Thirty ss samples give a sigma of 0.27 ns against 0.84 ns, and ten sf samples 0.21 ns against 0.76 ns. With the threshold shifts of one group set back to nominal in the same ten ss decks (delvto altered before the run), the sigma is 0.07 ns without the bias diode's mismatch and 0.18 ns without that of every device in sae_delay. The bias diode now sets almost all of the spread, and its own enlargement in the bias block is the next step.

The low-threshold copies do not follow the diode over temperature alone. From 27 to 85 C a copy loses about 10 % against the diode, and the PMOS-limited rise slows with mobility. The five corners hide this, because they pair slow process with 0 C and fast process with 85 C. At the crossings (`signoff sim benches/blocks/sense.toml sense_delay --corner ss_hot,ff_cold,ss_cold_hv,ff_hot_lv`, schematic) the delay is 3.20 ns at ss and 85 C (2.77 ns as built) and 2.23 ns at ff and 0 C (2.43 ns), while ss_cold_hv and ff_hot_lv move by less than 7 %. A delay that runs 15 % long at ss and 85 C costs the access time there, and the circuit would add a device type to the macro, so it was not kept.

The circuit kept is the fourth line. Every device of the as-built mirror (sink, PMOS diode, PMOS source, mirror NMOS) is four repeated copies of its first size, so each keeps the bias diode's geometry and the delay keeps its tracking, and the ramp capacitance (9.3/0.5 um), the rise capacitance (7.5/0.5 um), the rise switch (4.0/0.15 um) and the reset device (4.0/0.15 um) are sized for four times the current. In the same set-up as the ten ss samples above (the bias block with twelve decoupling gates), `signoff sim benches/blocks/sense.toml sense_delay --corner tt,ss,ff,sf,fs,ss_hot,ff_cold,ss_cold_hv,ff_hot_lv --samples 0` gives the nominal delays below, against the as-built circuit in the same bias set-up.

==========  ==========  ===========  ======
Corner      As built    Kept         Change
==========  ==========  ===========  ======
tt          2.59        2.59         0.0 %
ss          2.96        3.05         +3.1 %
ff          2.45        2.40         -2.1 %
sf          2.71        2.72         +0.4 %
fs          2.68        2.66         -0.6 %
ss_hot      2.77        2.88         +4.0 %
ff_cold     2.43        2.37         -2.4 %
ss_cold_hv  2.72        2.77         +1.9 %
ff_hot_lv   2.45        2.39         -2.4 %
==========  ==========  ===========  ======

The spread at ss falls from 0.82 to 0.44 ns. What is left comes from the bias diode, which the low-threshold circuit shows to set almost all of it once the block's own devices are averaged. SAE now falls 0.98 to 1.11 ns after CLKB at ss (about 0.81 ns as built), because the hold device discharges a larger rise capacitance. The discharging margin in the column samples is given in the sign-off figures of README, and the budget stays on the pending list until it holds in every sample.
