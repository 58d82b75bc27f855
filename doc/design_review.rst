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

The second review worked cases on the changed plan. Its findings are listed
in the following table.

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
