.. ==============================================================================
.. sense_offset_sizing.rst    Sense amplifier input pair sizing
.. ==============================================================================

===============================
Sense amplifier offset sizing
===============================

1. Design
=========

The sense amplifier is a dynamic latch with an NMOS input pair (RBL and REFN),
a clocked tail switch with a VCAS-biased cascode on it, cross-coupled NMOS
and PMOS latch pairs, and PMOS reset devices on the outputs and the pair
drains. The offset is dominated by threshold mismatch in the input pair and in
the two latch pairs. The specification limits the offset sigma to 8 mV, and
the design target is 6 mV.

2. Offset equation
==================

For one matched pair the threshold and current factor mismatch follow
sigma(Vth) = A_Vth/sqrt(WL) and sigma(beta)/beta = A_beta/sqrt(WL). The
input-referred offset of the latch is estimated as

.. math::

   \sigma_{os}^2 = \sigma_{\Delta V_{th,in}}^2
   + \left(\frac{V_{ov,in}}{2}\right)^2 \sigma_{\Delta\beta/\beta,in}^2
   + \frac{\sigma_{\Delta V_{th,n}}^2}{A_n^2}
   + \frac{\sigma_{\Delta V_{th,p}}^2}{A_p^2}

where A_n and A_p are the gains from the input to the latch pairs at the
moment each pair starts to conduct. For the NMOS latch pair this gain is
about 2 Vth/Vov of the input pair, because the pair drains must fall by one
threshold before the latch NMOS turn on.

3. Kit coefficients
===================

The coefficients are taken from the PDK's own ngspice model files (the global
matching constants and the nfet_01v8 and pfet_01v8 subcircuits of the
continuous model set). The PDK applies a threshold shift per device of
A_Vth times a unit Gaussian divided by sqrt(WL). For nfet_01v8 that shift is
further scaled by the size factors
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999), with W and L in um.
For pfet_01v8 the size factors do not act on the mismatch term. The oxide
thickness and mobility mismatch lines are commented out in the kit, so the
kit models no beta mismatch and the beta term of the equation is zero in
every simulation. Silicon will show a beta term that these runs cannot, so
the measured sigma is optimistic by that amount.

The coefficients used are listed in the following table.

=============  =================  ==========================
Device         A_Vth per device   A_beta
=============  =================  ==========================
nfet_01v8      3.356 mV um        not modelled by the kit
pfet_01v8      5.856 mV um        not modelled by the kit
=============  =================  ==========================

4. Sizing
=========

The difference of a pair is sqrt(2) times the per-device sigma. The pairs of
the present amplifier and their threshold mismatch are listed in the following
table.

============  ===============  ==========  =============  ==================
Pair          Device           W/L (um)    Per device     Pair difference
============  ===============  ==========  =============  ==================
Input         nfet_01v8        4.0/0.5     2.80 mV        3.96 mV
Latch NMOS    nfet_01v8        4.0/0.3     3.96 mV        5.60 mV
Latch PMOS    pfet_01v8        2.0/0.5     5.86 mV        8.28 mV
============  ===============  ==========  =============  ==================

The input pair alone takes 3.96 mV of the 6 mV target, which leaves about
4.5 mV for the latch pairs after division by their gains. The input pair is
kept at 2 um2 each, because a larger pair adds channel charge that is
partitioned onto the floating pair drains and slows the decision.

5. Measured offset
==================

The offset is measured by benches/sense_offset.sp, which bisects the RBL
precharge level in nine steps from +-40 mV to a resolution of 0.16 mV, with
both inputs precharged through their own devices and floating on their real
capacitance when SAE fires. A second search of seven steps repeats it with
the output latch in the other state. Each sample takes about 3.5 s of CPU
time. The 30-sample runs on the schematic are listed in the following table
in the order they were made.

=================================================  ========  ===========
Amplifier and bench                                Sigma     Mean
=================================================  ========  ===========
First latch, switch above source, CM VDD - 80 mV   13.99 mV  +10.4 mV
Larger latch, switch above source, CM VDD - 80 mV  8.66 mV   +8.2 mV
Same, common mode VDD - 250 mV                     7.30 mV
Same, 25 fF matched input capacitors               6.35 mV
Cascode on the switch, nand2 output latch          6.63 mV   -4.2 mV
Same, inverters and nor2 output latch, tt          4.76 mV   -2.0 mV
Same, ss                                           4.61 mV   -2.0 mV
Same, ff                                           5.13 mV   -2.1 mV
=================================================  ========  ===========

The first latch had NMOS 2.0/0.15 and PMOS 1.0/0.3, the larger one NMOS
4.0/0.3 and PMOS 2.0/0.5. The move of the input common mode from VDD - 80 mV
to VDD - 250 mV, made for the held-read margin, took about 1.4 mV off the
sigma. Up to the fifth row the testbench left the output latch in a random
state. The last three rows come from the testbench that holds the latch low
and also searches with it high, with the output latch of inverters and nor2
gates (`signoff sim signoff/wakesram.toml sense_offset --corner CORNER
--samples 30`, runs mc1_tt, mc1_ss and mc1_ff). Every corner meets the 6 mV
design target with the amplifier sizes of section 4 unchanged.

6. Sensitivities
================

The weight of each pair was found without mismatch, by placing a 10 mV
source in series with the gate of one device in a temporary copy of the
amplifier and repeating the bisection. The shift that each device passes to
the input is listed in the following table.

=================================  =====================
Device shifted by 10 mV            Offset shift (mV)
=================================  =====================
Input pair (RBL side)              9.8
Latch NMOS                         5.6 (5.3 for -10 mV)
Latch PMOS                         -0.2
Output and drain reset PMOS        0.0
RBL precharge device               0.5
=================================  =====================

With these weights the table of section 4 predicts a sigma of about 5.0 mV,
of which 3.9 mV is the input pair and 3.1 mV the latch NMOS. The runs with
the nand2 output latch were 1.3 to 1.7 times that prediction, because their
samples mixed two start-up states about 10 mV apart. With the latch held in
one state the measured sigma is 4.6 to 5.1 mV, in line with the prediction.
A candidate with a 3 um2 input pair and a 1.8 um2 latch NMOS slowed the
decision at sf to 0.50 to 0.59 ns and was not kept.

7. Systematic offset
====================

The mean of the 30 samples is -2.0 mV at tt and ss and -2.1 mV at ff, and
the nominal offset is -0.9 mV at tt and ff and -1.0 mV at ss. The mean does
not enter the sigma row, and a negative offset adds to the held read's
margin.
