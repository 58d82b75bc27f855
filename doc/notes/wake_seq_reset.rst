.. ==============================================================================
.. wake_seq_reset.rst    Sequencer reset release and state recovery
.. ==============================================================================

Sequencer reset release and state recovery
==========================================

1. Design
---------

RESET_N reaches the state flops through a two-flop synchroniser. Both flops are reset by RESET_N itself, so the state register and the falling-edge ISO flop are reset at once, and the release reaches them just after a gated clock edge. The synchroniser is clocked through the sequencer's clock gate, and the gate is held open while the synchronised reset is still asserted. A reset released with SLEEP high therefore passes its two edges at once, and the gate closes in the low phase after the second, so the sequencer is asleep with its clock stopped again one period later.

The state register is one flop a state. A state that is not one-hot goes to ISOLATED at the next edge, whatever SLEEP is. READY, HDR_N and BOOST are decoded as their own flop set and the other three clear, and BIAS_EN is the inverse of HDR_N, so a state that is not one-hot keeps READY low, the header on and the bias on. The clock gate closes only in a clean ASLEEP with SLEEP high, so no state that is not one-hot can hold itself by stopping its own clock.

2. Failures
-----------

The first-cut sequencer released RESET_N straight onto its state flops. In a block deck of the first build at ss, a release 300 ps after a CLK edge let the WAKING flop (dfrtp) take the edge while the ASLEEP flop (dfstp) did not, so HDR_N and BOOST were high together for a cycle. The opposite split left all four flops at 0. The first-cut next-state logic had no way out of that state, and READY stayed low until the next reset.

A synchroniser on the free-running CLK was estimated from the kit's Liberty data at about 1.25 uA for each dfrtp_1 at ff, against a sequencer budget of 1.0 uA. On the gated clock without the hold-open term, a release with SLEEP high waits until SLEEP falls and then takes two more edges, which was worked out to move the first read to about 99.5 ns after the sleep release at ss, against 80 ns. Neither was built.

Recovery to ASLEEP, as first planned, would turn the header and bias off at the edge that also captures an access when an upset leaves ACTIVE and WAKING set, because READY was taken straight from the ACTIVE flop. Recovery goes to ISOLATED instead, and READY is decoded.

3. Results
----------

The Icarus testbench (tests/rtl/wake_seq_tb.sv, on the RTL and on the mapped netlist) forces each of the 12 states that are not one-hot, once from ACTIVE and once from ASLEEP with the gate closed. It checks that READY is low and the header and bias are on before the next edge, and that the next edge leaves ISOLATED only. It also checks that a release with SLEEP high passes exactly two gated edges and then closes the gate, and that the following wake is as fast as any other. The broken designs in tests/test_wake_seq_rtl.py (no recovery, READY from the flop, no hold-open term, a one-flop synchroniser) each fail it.

The seq_reset testbench sweeps the release of RESET_N across the CLK edge at 30 ns in steps of 100 ps on the synthesised netlist at ss, with SLEEP low. The offset is taken between the 50 % points of RESET_N and CLK at the sequencer's pins. The state codes in the following table are sampled 5 ns after each edge (1 ACTIVE, 4 ASLEEP, 8 WAKING). They come from `signoff sim benches/blocks/seq.toml seq_reset --corner ss`, on the schematic.

==================  =====  =====  =====  =====  ======  ======
Release after CLK   30 ns  50 ns  70 ns  90 ns  110 ns  130 ns
==================  =====  =====  =====  =====  ======  ======
-992 to +408 ps     4      4      8      1      1       1
+508 to +1008 ps    4      4      4      8      1       1
==================  =====  =====  =====  =====  ======  ======

Every sample of the 21 runs is one-hot. The release is taken at the 30 ns edge up to about 0.45 ns after CLK, because the gated clock lags CLK by the clock gate's delay, and at the 50 ns edge after that, so the first ACTIVE edge moves by exactly one period.
