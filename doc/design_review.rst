.. ==============================================================================
.. design_review.rst    Design review findings and their cover
.. ==============================================================================

=======================
wakesram design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and again after it changed. Each finding below
is a failing case that was shown by hand or by a short simulation. Severity
is high where a row of the specification fails or the plan contradicts it,
and medium where a row is at risk or a budget was wrong by a large factor.
The last column names the bench or test that covers the case, or the step
that will add it.

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SAE timed from WLEN moved 39 % between corners (WLEN itself tracks
       the process), against one fixed delay from the clock.
     - high
     - SAE starts from the buffered clock through one current-starved delay
       biased from VCAS.
     - macro bench, sae_delay_ns at every corner
   * - 2
     - CLK to WLEN was budgeted at 0.8 ns at ss, but flop and predecode take
       1.4 to 1.9 ns, so the previous row's wordline overlapped the new
       access.
     - high
     - WLEN comes from a replica of the address path plus margin and falls
       with the clock.
     - macro bench, wlen_margin_ns at every corner, function rows
   * - 3
     - The input pair's kickback (50 to 90 mV on a floating RBL) against a
       stiff VREF flipped held reads.
     - high
     - Each amplifier compares RBL with REFN, which samples VREF and floats
       on a matched capacitance, so the kick is common-mode.
     - column bench, kick_mv and bitline_difference; sense_offset with both
       inputs floating
   * - 4
     - The clock kept toggling the sequencer and control in sleep, about
       12 uA at ff.
     - high
     - The periphery clock buffer sits on VDDP and the sequencer has a kit
       clock gate that closes in ASLEEP.
     - retention bench, sleep_ua at ff with CLK running
   * - 5
     - An access at the sleep edge or before READY was captured, and a
       write landed in the array.
     - high
     - The control registers EN and READY and not SLEEP together, and ISO
       and PERI_RST move on the falling edge.
     - retention bench presents writes at the sleep edge and while READY is
       low, and its read-back must find them ignored
   * - 6
     - VCAS recharged from IBIAS alone took 22 to 150 ns after wake, so the
       first read failed.
     - high
     - The bias block boosts VCAS while the sequencer is in WAKING.
     - retention bench, vcas_settle_ns and wake_ns
   * - 7
     - A one-cycle SLEEP pulse cost a whole sleep and wake.
     - medium
     - From ISOLATED, SLEEP low goes straight to WAKING with the header on.
     - Icarus sequencer testbench in the pytest suite (the sequencer_rtl
       sign-off bench is not built yet)
   * - 8
     - At ss VDDP barely decays in a short sleep, so a wake figure from a
       short sleep misses the header ramp.
     - medium
     - The retention bench starts asleep with VDDP at 0 V and the data held.
     - retention bench, vddp_release_v
   * - 9
     - The column bench took WLEN and SAE from ideal sources and loaded the
       wordlines, VREF and VCAS as for one column.
     - medium
     - The column bench holds the real control, decoder, delay and bias, and
       the loads of 16 columns.
     - column bench
   * - 10
     - The CI time counted only the models configuration.
     - medium
     - Faults rerun short rows only, and each bench's CPU time is recorded.
     - CPU times in the datasheet
   * - 11
     - The plan did not say whether SAE fires in writes, which would
       overwrite DOUT.
     - low
     - SAE fires in read cycles only and DOUT holds through writes.
     - macro bench reads after writes

Later reviews worked cases on the changed plan. Items 12 and 13 came from a
second reading of the plan, items 14 to 19 from a review of the changes that
fixed them, and items 20 to 27 from a review of the changes made during the
first transistor build. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At ff, 1.98 V and 85 C, asleep, VREF stays near 1.90 V while VDDP
       falls. A reference device with its n-well on VDDP forward-biases and
       holds VDDP one diode below VREF, so the periphery stays powered from
       VREF and a sleep current summed from VDD and VDDA alone misses it.
     - high
     - The ref_sample PMOS has its n-well on the always-on VDD, and sleep_ua
       sums VDD, VDDA, VREF and IBIAS.
     - retention bench, sleep_ua at ff
   * - 13
     - The retention bench counted read errors but no row gated them, so a
       blocked write that got through, or lost data, still passed
       sleep_current and wake_up.
     - high
     - The retention bench gives neither sleep_ua nor wake_ns unless every
       word reads back correct and every blocked write was ignored.
     - retention bench; read-back unit test of the gating
   * - 14
     - A reset while ACTIVE with SLEEP high and CLK low closes the sequencer's
       clock gate, so an isolation flop clocked only by the gated clock would
       never set ISO, and a wake could then write random data while the
       clamps are off.
     - high
     - Already handled. The ISO and PERI_RST flop has an asynchronous set from
       RESET_N, so reset asserts ISO at once.
     - Icarus sequencer testbench reset cases in the pytest suite; the
       sequencer_reset row waits for the sequencer_rtl bench
   * - 15
     - At ff VDDP decays in 6 to 40 us with nothing discharging it, so a
       sleep current taken only after VDDP settles costs hours of CPU.
     - medium
     - The header passes only a few nA at any VDDP, so sleep_ua is averaged
       over the last 0.1 us of a 7-cycle sleep, after the header's turn-off
       transient, and VDDP is printed at release instead.
     - retention bench, sleep_ua and vddp_release_v
   * - 16
     - A boost that ends at the falling edge after WAKING is entered charges
       VCAS for only about 9 ns, short of the 20 ns settling budget.
     - medium
     - Boost is high for the whole WAKING state (20 ns).
     - seq_wake block testbench (boost_ns), retention bench vcas_settle_ns
   * - 17
     - read_energy counted VDD, VDDA and IBIAS but not VREF, which recharges
       the sampled reference every read, while sleep_ua counts VREF.
     - low
     - read_energy_pj counts VREF too.
     - read-back unit test of the energy, macro bench
   * - 18
     - DOUT shows the power-up state of the output latch for about 14 ns
       after ISO is released, so a wake time taken at the first matching
       DOUT could come out early.
     - low
     - Already handled. wake_ns is taken at the valid time of the first read
       that the macro performs after the release.
     - read-back unit test of the wake time, retention bench
   * - 19
     - The reference device's n-well on VDD adds a third well potential to
       every column, which costs well spacing in the layout.
     - low
     - Not built yet. The column layout may put the reference device in the
       always-on VDDA well, which is at the same voltage.
     - column layout step (pending)
   * - 20
     - With IBIAS fed straight into the diode, a diode that stayed
       diode-connected in sleep would draw the bench's 10 uA, and sleep_ua
       (which counts IBIAS) would reach about 13 uA.
     - high
     - Already handled. The diode's gate is VCAS, which the BIAS_EN switch
       disconnects and a clamp holds low in sleep, so the diode is off and the
       pin carries only NMOS diffusions.
     - retention bench, sleep_ua at ff counts IBIAS
   * - 21
     - The clocked switch had been moved above the VCAS device, which is not
       the cascode on the switch that the specification names.
     - high
     - Fixed. The cascode on the switch is restored. The bias block's kick
       budget (30 mV) and the amplifier's decision budget (0.5 ns) are missed
       at ss (83 mV, 0.56 ns); both are plan budgets and stay open.
     - sense_bias and sense_decision block testbenches, macro access_ns
   * - 22
     - With VREF at VDD - 250 mV the plan's 250 mV swing target would leave a
       discharging RBL above REFN, and the extra input capacitance and hot
       ss cut the swing.
     - medium
     - The column bench prints the held and the discharging margin against
       REFN at every corner. Balancing VREF between them is open.
     - column bench, held_margin_mv and fall_margin_mv
   * - 23
     - A 10 % REFN to RBL capacitance match leaves 27 to 50 mV of
       differential kick against the 15 mV budget.
     - medium
     - REFN carries the same wire estimate as RBL and the lumped dummy keeps
       the summed drain perimeter. The measured kick (about 42 mV at tt) is
       still over the plan budget and stays open.
     - column bench, kick_mv
   * - 24
     - A write that carries the data already stored cannot show that it was
       ignored.
     - medium
     - Already handled. Every write presented at the sleep edge, in sleep or
       before READY carries the inverse of the stored word.
     - retention bench read-back
   * - 25
     - A header drawn with 1 um fingers would leak 0.69 uA at ff.
     - low
     - Already handled. The header is eight single fingers of 80 um.
     - seq_header block testbench, retention sleep_ua
   * - 26
     - The input MOS capacitor loses about a quarter of its value below
       0.7 V, so a model with one constant C_RBL is off.
     - low
     - Not built yet. The bitline model must fit C_RBL(V).
     - model (pending)
   * - 27
     - Only the cold wake starts from VDDP at 0 V, and the retention run is
       longer than the plan's 64 cycles.
     - low
     - wake_ns is the worse of the cold and the warm wake. The CPU time of
       the retention run is recorded with the results.
     - retention bench

The review of the first transistor build, and a second review of the changed
plan, found the cases below. Items 28 and 29 are answered by the simulation
settings and the benches, items 30 to 32 by the guard in the always-on domain,
items 33 and 34 by the amplifier and the offset testbench, and items 35 to 38
by the second review of the guard.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - At reltol=3e-3 held cells in the retention deck at ss and 0 C flipped
       within one 0.5 ns step of the VDDP ramp with their write wordlines
       below 20 mV, and edges moved by hundreds of picoseconds.
     - high
     - Sign-off runs at ngspice's default tolerances. The convergence target
       compares the column and macro benches with reltol=1e-4 and a 50 ps
       largest step.
     - every sign-off row; convergence target
   * - 29
     - At the default tolerance the first build's benches needed about 320
       CPU minutes, against 200 for the whole of CI, and eight macro-size
       runs would need 27 GB.
     - high
     - The retention sleep is 7 cycles with a 0.1 us current window, the
       column and macro decks use device bypass and change their inputs with
       the falling clock edge, every deck saves only what its scripts read,
       and sign-off runs eight jobs at once, of which at most five are
       macro-size runs. The CI budget is still missed (see the design
       failures below).
     - CPU and memory table in README, from the sign-off run

   * - 30
     - At the cold wake at ss and 0 C, VDDP rose from 0.44 to 1.44 V in
       0.6 ns with ISO and PERI_RST high. The reset inverter, the rd and wr
       flops and the enable gates sat on VDDP, so RWLEN and WWLEN reached
       0.82 V (0.76 V at ff and 85 C), and only the 0.42 um wordline clamps
       held the lines (17 to 22 mV).
     - medium
     - 4 um NMOS pull-downs on RWLEN and WWLEN gated by ISO, the RD and WR
       reset inverter on VDD, and 1 um clamps on every wordline. RWLEN peaks
       at 10 mV (ss) and 18 mV (ff) in the cold wake, the highest wordline at
       6.7 mV (ss) and 9.2 mV (ff), against 50 mV.
     - seq_ramp block testbench, cold and warm, ss 0 C and ff 85 C;
       ramp_sizing block testbench; retention bench
   * - 31
     - HDR_N fell at a rising CLK edge, so VDDP ramped while CLK was high and
       the VDDP clock rose with it. In a warm wake at ss the replica flops
       took that edge and WLEN stayed high with ISO high, and the 16
       write-data registers powered up as 1.
     - medium
     - The clock buffer's first stage is an always-on nand2_4 gated by ISO
       that drives a clkinv_8 on VDDP, so the periphery clock stays low while
       ISO is high. The replica flops are reset by PERI_RST. In the ramp the
       periphery clock peaks at 2.2 % (ss) and 2.4 % (ff) of VDDP, and no
       flop is clocked (48 on the first build).
     - seq_ramp block testbench (clkb_peak_pct, flops clocked); retention
       bench
   * - 32
     - At ss, RESET_N released 300 ps after a CLK edge left the sequencer
       two-hot (HDR_N and BOOST together), and the opposite split left all
       four state flops at 0, a lock-up that only another reset cleared.
     - low
     - RESET_N is released through two flops on the gated clock, and a state
       that is not one-hot returns to ISOLATED at the next edge. In 21
       releases from -992 to +1008 ps around an edge at ss every state is
       one-hot.
     - seq_reset block testbench at ss; Icarus sequencer testbench forces all
       12 states that are not one-hot
   * - 33
     - The offset sigma was 6.63 mV at tt from 30 samples (mean -4.2 mV)
       against a 6 mV budget. With its floating nodes set by .ic the
       testbench showed that the nand2 output latch loaded the two amplifier
       outputs unequally, so the stored data moved the offset by 8 to 16 mV
       and the samples mixed both states.
     - medium
     - Each amplifier output drives one inv_1 ahead of a nor2 latch, so both
       outputs see the same load whatever the latch holds. The latch state
       now moves the offset by one search step (0.06 mV). Sigma is 4.76,
       4.61 and 5.13 mV at tt, ss and ff from 30 samples each, with no change
       to the input pair.
     - sense_offset bench (offset_q0_mv, offset_q1_mv, latch_shift_mv); design
       notes on the offset latch and testbench start-up
   * - 34
     - When 16 amplifiers fire, VCAS is kicked by 75 to 103 mV against a
       30 mV budget, and the decision with 16 amplifiers firing takes 0.94 ns
       at ss.
     - low
     - Not met after three recorded attempts (more decoupling broke the wake
       settling budget, a smaller cascode slowed the decision, and a charge
       cancellation that met the budget made three column samples misread
       inside one coarse time step). The bias block now carries three times
       the decoupling with the wake boost scaled with it, which halves the
       kick to 42 to 55 mV and the decision to 0.55 to 0.77 ns, and leaves
       the wake error at ss at 10.6 mV against its 10 mV budget. The VCAS
       error at the next SAE is below 5 mV.
     - sense_bias block testbench; design note on the VCAS kick
   * - 35
     - A reset synchroniser on the free-running clock would cost about 2.5 uA
       in sleep at ff, and on the gated clock it could delay a wake released
       with SLEEP high past 80 ns.
     - high
     - The synchroniser runs on the gated clock, which is held open until the
       release has passed two gated edges. Sleep current at ff is 0.84 uA,
       wake 59.9 ns at ss and 0 C.
     - Icarus sequencer testbench (release with SLEEP high); retention bench,
       which releases RESET_N with SLEEP high at its start
   * - 36
     - One-hot recovery to ASLEEP could turn the header and bias off under an
       access captured at the same edge.
     - medium
     - A state that is not one-hot drops READY, which is decoded from the
       state, and returns to ISOLATED with the header and bias on.
     - Icarus sequencer testbench, with mutant designs that must fail it
   * - 37
     - An always-on ISO gate ahead of clkbuf_8 would raise the input hold
       time to 0.55 to 0.70 ns at ss, and no bench moved an input near the
       edge.
     - medium
     - The ISO gate replaces the clock buffer's first stage, so no stage is
       added. CLK to the periphery clock is 187 ps at ss and 105 ps at ff.
       The hold time to be stated is 0.5 ns, and the macro bench changes
       every input 0.5 ns after the CLK edge at every corner.
     - macro bench at all five corners; top_control block testbench
   * - 38
     - The discharging side against REFN had no budget.
     - medium
     - Both margins against REFN are printed in every column sample. On the
       extracted column at tt the held margin is 223 mV and the discharging
       margin 1486 mV.
     - column bench, held_margin_mv and fall_margin_mv in every sample

The review of the drawn column read its netlists and benches and ran the
column bench with 40 seeded samples at ss, 10 at ss and 85 C and the CI's
own samples, and a second review of the changed plan followed. Their
findings are items 39 to 46 below. The figures after each fix come from the
sae_window block testbench, from `make yield` on the circuits of commit
2c10e00 (extracted column) and from the model bench, as section 2.9 of
README sets out.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - CLK to SAE had a sigma of 0.46 ns over 40 column samples at ss, and
       the discharging margin followed it (mean 987 mV, sigma 317 mV, about
       3.1 sigma). Seed 23 fired SAE 1.16 ns early with the discharging RBL
       41 mV above REFN. SAE comes from one delay that the macro shares, so
       about one macro in a thousand would misread at ss.
     - high
     - The delay is fed from a 4.0/0.6 um diode of its own in the bias
       block (an eighth of the old diode's threshold error), its sinks and
       its PMOS sources are copies of that diode and of a static PMOS
       reference, and the amplifiers keep their own 1.0/0.15 um VCAS diode.
       CLK to SAE sigma is now 0.090 ns at ss and 0.069 ns at fs over 40
       samples, the least discharging margin 815 mV at ss and 714 mV at
       fs, and the model puts the early edge 10.2 sigma from SAE at ss.
     - sae_window block testbench; `make yield`; model bench,
       window_sigma at every corner
   * - 40
     - The planned read error rate added only the offset and the noise to
       the margin and would print about 1e-30 while the samples showed
       3 sigma.
     - high
     - The model works the read in time. The wordline-to-SAE spread (one
       draw a macro), one cell's read current, the offset and the .noise
       estimate are each turned into time through the slope at the early
       edge. The timing term is now the largest (0.085 ns at ss, against
       0.02 ns for the cell and 0.006 ns for the offset).
     - model bench read_error_rate; tests of the bitline model
   * - 41
     - The locked access_time and bitline_difference rows named no cell, so
       a bench that dropped the drawn column would still have fed them.
     - low
     - Both rows name the column as their cell in the locked limits, which
       the project copies unchanged.
     - signoff run, which fails the row if its bench does not hold the
       column
   * - 42
     - The same spread moved the access time. Ten macro samples at ss gave
       4.70 to 6.63 ns (sigma 0.58 ns), and one missed 6 ns.
     - high
     - The delay change above. The macro samples at ss and the model's
       access time at 3 sigma between macros are given in section 2.9 of
       README.
     - `make yield` (macro at ss); model bench access_3sigma_ns
   * - 43
     - A margin in volts turned into sigma through a regression slope
       understated the early tail, because the bitline flattens by SAE.
     - medium
     - The model takes the early edge from its own waveform and turns each
       spread into time there. It is set against single samples by their
       own wordline-to-SAE time.
     - model_check against the samples of `make yield` (seed 23)
   * - 44
     - A quadrature sum mixed a per-macro term with per-cell and per-column
       terms, and one-sided 6 sigma is 1e-9, not 1e-12.
     - medium
     - The model prints the error rate of one bit read and the share of
       macros that hold a misreading cell (256 cells, the offset drawn once
       a column, the timing once a macro), each in its own units.
     - model bench macro_fail_share; tests that a per-macro term counts once
       a macro
   * - 45
     - The delay's sinks ran at low overdrive on VCAS, so 10 mV of VCAS
       error was worth 0.44 to 0.66 ns of delay, and nothing budgeted what
       was left of the 16-amplifier kick at the next SAE.
     - medium
     - The delay no longer shares VCAS. The shift of CLK to SAE at the
       first read after a wake and at a read right after all 16 amplifiers
       flipped is at most 0.032 ns at every corner and crossing (budget
       0.1 ns), against -0.21 ns after a flip before.
     - sae_window block testbench, wake_shift_ns and flip_shift_ns
   * - 46
     - Forty samples leave a sigma uncertain by up to 1.23 times, so a
       sample ratio of 6 can hide 4.9 sigma.
     - medium
     - The window is judged on the model, which is accepted only where the
       samples' mean and sigma lie within their 95 % intervals around its
       prediction.
     - model_check in `make yield`

The write-data registers were then moved to a gated clock to cut the read
energy, and that change was reviewed before it was built by a reviewer who
had only the specification and the changed plan. The reviewer worked the
cases by hand from the kit's Liberty and with short decks of the kit cells
at the plan's corners. Its findings are items 47 to 50 below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - With a nor2_4 on CLKG_N as its second stage, DCLK rose 0.29 ns after
       CLKB at ss (0.556 ns after CLK), because the nor2 pulls up through
       two series PMOS. DIN had to hold until 0.54 ns, against the stated
       0.5 ns, and a write stored the next cycle's data.
     - high
     - DCLK takes the same two stages as CLKB, a nand3_2 of CLK, ISO_N and
       the latched write qualify on VDD and a clkinv_4 on VDDP. DCLK rises
       0.31 ns after CLK at ss, and every DIN move from 0.2 ns held.
     - top_hold block testbench (din_hold_ns, budget 0.5 ns) at every
       corner; macro bench, whose inputs move 0.5 ns after every edge
   * - 48
     - A dfxtp_1 whose clock idles low keeps its master open, so DIN moving
       in reads still switched the 16 masters (175 fJ a read in the
       reviewer's deck). The macro bench moves DIN in every read and read
       11.93 pJ at tt.
     - medium
     - The registers stay edfxtp_1, with DE on the write qualify, on DCLK,
       so DIN stops at their input mux. The macro bench reads 11.44 pJ at
       tt.
     - macro bench read_energy_pj, read_energy row
   * - 49
     - The plan's read-energy items add up to 6.3 pJ against the 12.48 pJ
       that the macro bench measured by block with the kit cells as drawn,
       so the 8 pJ target has no budget behind it.
     - medium
     - The measured shares by block stand in the design note on the read
       energy, and the plan's target stays a listed miss.
     - pending list (budget_read_energy); design note on the read energy
   * - 50
     - The plan gave the input hold as about 0.6 to 0.8 ns at ss in one
       place and 0.5 ns in another.
     - low
     - The datasheet states 0.5 ns. The reviewer's decks need 0.16 to
       0.20 ns for the address flops at ss, and top_hold shows the data
       registers holding from 0.2 ns.
     - macro bench at every corner; top_hold block testbench

2. Design failures found in simulation
======================================

These cases were not found by a review but by the first transistor runs.
Each has a design note with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Held reads in the column read as 0 after the input pair's
       common-mode kick (about 0.5 V on both floating inputs, 10 % larger on
       RBL) ate the 70 mV held margin.
     - high
     - VREF lowered to VDD - 250 mV, 25 fF matched gate capacitance on RBL
       and REFN.
     - column and macro benches, kick_mv
   * - The whole-macro transient did not finish in 30 CPU minutes, because
       kit devices cost set-up time that grows faster than their count.
     - high
     - Lumped reference dummy, inv_1 output loads, nand3_1 wordline NAND,
       KLU, no second batch run.
     - CPU time of each bench, recorded in the results
   * - The macro netlist passed the column's wordline order to the row
       decoder, so reads raised write wordlines and DOUT never moved.
     - high
     - The netlist writer passes the decoder's own order.
     - macro bench, function rows
   * - The column testbench's address sequence skipped words 12 to 15 and
       read once at the first edge after reset.
     - low
     - Counter sources for every address bit, EN raised after the first
       edge.
     - column bench read-back
   * - The whole sign-off at reltol=3e-3 read wrong bits in the macro at ff
       and fs, in 3 of 50 column samples and in every retention run, where
       the default tolerance had read every word.
     - high
     - The errors were numerical. Sign-off runs at ngspice's default
       tolerances, and the benches were made cheaper to pay for it.
     - sign-off run; design note on the solver tolerance
   * - Device bypass, set for the whole sign-off, raised the offset sigma at
       tt from 6.6 to 15.8 mV and the VCAS settling time at ss from 11 to
       41 ns.
     - high
     - Bypass is set only in the column and macro decks, which the
       convergence target checks against a reference without it.
     - sense_offset and retention benches; convergence target; design note
       on device bypass
   * - The sense_offset bench reaches some of its operating points only
       through ngspice's transient fallback, because the amplifier's common
       source and tail float while the tail switch is off. With those nodes
       named by .ic, the fallback is gone, and the output latch's state alone
       moves the nominal offset from +4.1 mV (output low) to -5.9 mV (output
       high). The nand2 latch loads the two amplifier outputs unequally, so
       the previous read's data biases the next decision by about 10 mV.
     - medium
     - Fixed. The bench sets every floating node and searches with the
       latch in each state, and each amplifier output now drives an equal
       inverter ahead of the latch (review item 33).
     - sense_offset bench (offset_q0_mv, offset_q1_mv); design notes on the
       offset testbench start-up and the offset latch
   * - At the default tolerance the whole sign-off needed about 280 CPU
       minutes, against 200 for CI.
     - high
     - Shorter retention sleep, bypass in the column and macro decks, saved
       vectors only, the column's 15 load amplifiers drawn as one, the kit
       logic cells' parallel fingers as one device with the multiplier m,
       and a retention bench that reads two words after the wake and checks
       every stored node. The clean-clone CI run of commit cbb55fe took
       24.5 minutes and about 157 CPU minutes, inside the budget.
     - CPU and memory table in README; design note on the sign-off CPU budget
   * - On the first drawn column the amplifier decided about twice as slowly
       as on the schematic (held read 1.80 against 1.00 ns at tt, latch
       0.86 against 0.26 ns), because its drains, outputs, tail and common
       source carried 8 to 12 fF of wiring each and RBL twice the wiring of
       REFN. The macro's access time at ss reached 5.98 ns against the 6 ns
       row.
     - high
     - The periphery rows were reordered so the pair sits between the tail
       and the latch, local wiring replaced the long risers, and a dummy
       metal3 line gives REFN the wiring of RBL. The sense nodes now carry
       3 to 6 fF and RBL and REFN agree within 0.3 %. Access at ss is
       5.67 ns, inside the row and over the plan's 4.8 ns budget, which stays
       open.
     - macro bench access_ns on the extracted column; design note on the
       column layout
   * - A VCAS charge cancellation in every amplifier made 3 of 10 column
       samples at tt read a held 1 as 0, although every held margin was above
       200 mV. At the sign-off time step the decision fell inside two steps
       of about 0.4 ns, and the same sample with a 50 ps largest step read
       correctly.
     - medium
     - The cancellation was taken out, so the VCAS kick budget stays missed
       (review item 34). The time step across the SAE edge is recorded in
       the note on the time step at the sense edge.
     - column bench mismatch samples; design notes on the VCAS kick and the
       time step at the sense edge
   * - With the reset synchroniser READY rises only after the third edge, so
       the macro bench's first two writes were presented before READY,
       correctly ignored, and their words read as errors.
     - low
     - The macro bench starts its accesses at edge 4.
     - macro bench read-back
   * - The retention read-back took the settled VCAS by interpolation across
       the SAE edge, inside the amplifiers' kick, so a shift of the time steps
       moved vcas_settle_ns from 11 to 42 ns.
     - low
     - The settled value is the last saved point before SAE leaves 10 % of
       the supply.
     - read-back unit tests of the VCAS settling; design note on the VCAS
       settling read-back
   * - At the default truncation tolerance the convergence target disagrees
       on the held margin, the differential kick, the access time and the
       WLEN margin, because one time step spans the whole SAE rise.
     - medium
     - A truncation tolerance of 2 brings every figure into agreement at
       1.4 to 1.6 times the CPU, which the CI budget cannot carry, so it is
       not applied and the disagreement stays open. On the drawn column
       with the circuits of commit cbb55fe the held margin (-2.7 %) and the
       kick (43.7 against 56.2 mV) disagree, and the macro has not been run
       against its reference again.
     - convergence target; design note on the time step at the sense edge
   * - In the column's mismatch samples at ss the discharging margin fell to
       75 mV (sample 3) against the plan's 150 mV, on the drawn column. SAE
       fired from 32.48 to 34.20 ns after the same edge across the ten
       samples, because the SAE delay's current sink and mirror are
       minimum-length devices whose mismatch moves the ramp current.
     - high
     - Every device of the SAE delay's mirror is four repeated copies of its
       first size, with the ramp capacitances retuned, so the delay keeps its
       tracking (within 4 % at the corners and crossings) and its spread at
       ss falls from 0.82 to 0.44 ns. The least discharging margin in the 50
       samples is 273 mV (ss) and the least held margin 209 mV (ff). The
       rest of the spread comes from the bias diode.
     - column bench, fall_margin_mv in every sample
   * - The kit logic cells' parallel fingers were first merged into one wide
       device of many fingers to save CPU. The kit scales the corner
       threshold shift with the device width, so at ss such a device drew
       6.9 % more current than its fingers.
     - medium
     - Each group of fingers is one finger of its own width with the
       multiplier m and the mismatch parameter mult, exactly the fingers'
       current at every corner. The column's figures at tt and ss match the
       kit netlists within 0.3 %.
     - column bench at tt and ss; design note on merged fingers at the
       corners
   * - The access time stayed over the plan's 4.8 ns (5.74 ns at sf). The
       amplifier is starved by the VCAS kick for its whole decision, the kit
       inverters ahead of the latch wait for the slow tail of its output,
       and the first read after a run of writes starts on a lower VCAS.
     - medium
     - Three times the VCAS decoupling, with the SAE delay's new mirror in
       the same run, cut the access time to 5.23 ns at ss and 5.22 ns at sf.
       Faster inverters ahead of the latch need the column redrawn, and the
       budget stays open.
     - macro bench access_ns; design note on the access time
   * - With the sinks grown to 4.0/0.6 um, their source node falling at the
       start of each ramp kicked VDLY down by about 90 mV, which recovered
       within 2 ns and lengthened the delay by 1.5 ns at tt.
     - medium
     - The kick is the same in every cycle, so only the ramp and rise
       capacitances were cut (3.8/0.5 and 3.1/0.5 um). The delay stays
       within 11 % of tt at every corner and crossing.
     - sae_window and sense_delay block testbenches at every corner and
       crossing; design note on the SAE delay spread
   * - A first copy deck for the model's SAE spread shared one bench IBIAS
       reference among its copies and gave a sigma of 0.039 ns at ss,
       against 0.085 to 0.11 ns with a bench mirror of its own in each
       copy. The bench's IBIAS mirror (a 4/1 um PMOS pair) is part of every
       column and macro sample, so the external bias current's tolerance
       sets a large share of the spread between macros.
     - medium
     - Each copy of the model's spread deck carries its own bench mirror,
       as the column and macro benches do, so the model and the samples
       count the same spread. The datasheet must state the IBIAS accuracy
       that the spread assumes.
     - model bench (sae_spread copies); design note on the model's SAE
       spread
   * - The model's bitline ran about 100 mV ahead of the extracted column
       0.2 ns after the wordline's 50 % point at ss (swing error 7.4 %),
       because it drove the cell current in proportion to the wordline.
     - medium
     - The cell's drive is measured against the wordline voltage and the
       wordline modelled as a ramp through it. The swing error is 2.0 % at
       ss and at most 3.1 % at every corner.
     - model bench swing_error_pct; model_swing row
   * - Against the 40 samples at ss the model's discharging margin sat
       67 mV high, outside the 95 % interval of the mean, because REFN
       falls with its column's bitline (44 mV by SAE at ss) and the model
       held it at its sampled level.
     - medium
     - REFN follows the discharging bitline by a curve taken from the
       column transient. The model's mean (1066 mV) then lies within the
       interval (1028 to 1105 mV) of the samples' 1032 mV.
     - model_check in `make yield`; design note of the bitline model
   * - Read energy at tt was 12.48 pJ with the kit cells as drawn, where
       the plain netlists and a sign error had given 10.47 pJ.
     - high
     - Gated write-data clock, replica loads with enable low: 11.44 pJ.
     - macro bench read_energy_pj
