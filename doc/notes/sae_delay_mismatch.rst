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

Fourth attempt: a delay diode of its own
----------------------------------------

Forty column samples at ss on the drawn column later gave a CLK to SAE sigma of 0.46 ns with the four-copy mirror, and the discharging margin followed it, so the circuit above still left the read at about 3 sigma. Every copy in the mirror shares the one 1.0/0.15 um bias diode, whose threshold sigma is about 20 mV at the kit's size factors, and at a gm/Id of about 13 per volt that moves every ramp current of a macro by about a quarter. Copying it four times does not average it. The amplifier cascodes (10/0.15 um, inside the drawn column) fix the length of that diode, so it cannot simply be made longer.

The bias block now holds two diodes. IBIAS enters a 4.0/0.6 um diode (VDLY), which has sixteen times the old area at the same W/L and so about an eighth of the threshold error (2.5 mV). The four ramp sinks are repeated copies of that device. One more copy draws IBIAS from a 2.0/1.0 um PMOS diode (VDLYP), whose copies are the four rising-ramp sources and a feed of 10 uA into the amplifiers' own 1.0/0.15 um diode (VCAS). The delay's gated PMOS mirror is gone, so the static current while awake is the same as before (IBIAS, 10 uA in the PMOS reference and 10 uA into the VCAS diode, against IBIAS and 40 uA for half the period). VCAS keeps its decoupling and boost, and the amplifiers' kick on it no longer reaches the delay.

The sinks' larger gates kick VDLY by about 90 mV when CLKB starts the ramp, which recovers within about 2 ns. The kick is the same in every cycle, so it only lengthens the nominal delay, and the ramp capacitance (3.8/0.5 um) and the rise capacitance (3.1/0.5 um) were cut to bring it back. The sae_window block testbench (control path, row decoder, sae_delay, bias and 16 amplifiers, `signoff sim benches/blocks/sense.toml sae_window`, schematic) gives the figures below. The wake and flip shifts are the change of CLK to SAE at the first read after BIAS_EN and at a read right after one in which all 16 amplifiers flipped, against a read after two idle cycles.

============  ==============  ==============  ===========  ===========
Corner        CLK to SAE, ns  WL to SAE, ns   Wake, ps     Flip, ps
============  ==============  ==============  ===========  ===========
tt            2.71            1.53            0.1          -0.2
ss            3.01            1.19            0.2          -3.6
ff            2.82            1.87            0.3          -7.2
sf            2.82            1.32            -0.1         19.5
fs            2.68            1.17            0.0          -0.4
ss_hot        2.94            1.15            -0.1         -0.6
ff_cold       2.69            1.84            0.5          -1.5
ss_cold_hv    2.88            1.70            0.2          0.3
ff_hot_lv     2.55            1.33            0.0          -0.2
============  ==============  ==============  ===========  ===========

Every corner and crossing lies within 11 % of tt (ss is the longest, ff_hot_lv the shortest). Before the change the same testbench gave 3.12 ns at ss with a flip shift of -208 ps, because VCAS was still 7.5 mV high 20 ns after the previous kick. Sixteen seeded samples at ss (`--samples 16`) give a CLK to SAE sigma of 0.088 ns and a wordline to SAE sigma of 0.097 ns, against 0.45 ns before, and no sample moves the wake or flip shift by more than 7 ps.

With the VCAS diode now fed through two more mirrors, the wake boost was trimmed again (11.8 um PMOS), and the sense_bias testbench gives a wake error of 8.9 mV at ss and 0 C and 9.9 mV at ss and 85 C.
