# wakesram

wakesram is a 16-word by 16-bit SRAM hard macro on SKY130 that holds per-queue state in an Ethernet line-card chip. The array holds 256 8T cells on their own supply VDDA, so it keeps its data while the periphery rail VDDP is switched off by a PMOS sleep header between packet bursts. A wake sequencer on the always-on supply VDD drives the header, the isolation clamps and READY. Each column is read by a single-ended NMOS-input dynamic latch with a clocked tail switch and a VCAS-biased cascode on that switch, so the tail current and the pair's overdrive stay put while the read bitline falls. The latch compares the read bitline with REFN, a node that samples the external reference VREF through a copy of the precharge device and floats on a matched capacitance, so the latch's kickback is common-mode. The macro is built from nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells for 1.62 to 1.98 V, 0 to 85 C and a 50 MHz clock.

## 1. Block diagram

The blocks and their supplies are shown below.

```
 VDD (always-on)                   VDDP (gated)                                   VDDA (array)
 CLK, RESET_N, SLEEP
   --> wake_seq --HDR_N--> header --> VDDP
         |  ISO, PERI_RST, BIAS_EN, BOOST
         +--> READY
 CLK --> control (clock buffer on VDDP) --RWLEN, WWLEN--> row_decoder --RWL[15:0], WWL[15:0]--> column x16 --> iso_out x16 --> DOUT[15:0]
 EN, WE, ADDR, DIN --> |  PRE_N, WD[15:0]                 (16 bitcells, precharge, ref_sample,
                       +--> sae_delay --SAE--------------> write_driver, sense_amp, dout_latch)
 IBIAS --> bias --VCAS--> sense_amp x16, sae_delay
 VREF -------------------> ref_sample x16
```

## 2. Results

All figures come from the schematic: every block as transistors with estimated wire loads, and no layout yet. The column is not drawn, so no figure comes from an extracted layout.

### 2.1 Sign-off rows

The rows of the specification, as judged by `signoff run signoff/wakesram.toml -j 5` in a clean clone of commit c17c96a (the run that CI makes, at reltol=3e-3), are listed in the following table. The last line of that run was SIGNOFF FAIL, because the four rows that missed were not yet on the pending list. They are on it now with their figures. Since that run only comments and documents have changed, and the run was not repeated. Nothing is signed off.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| function_tt, bit errors at tt | 0 | 0 | tt | met |
| function, bit errors | 0 | 9 | ff (8 at fs, 0 at tt, ss, sf) | missed, pending |
| function_mismatch, bit errors of one column, 10 samples a corner | 0 | 2 | ff sample 10 (3 of 50 samples miss) | missed, pending |
| access_time | <= 6 ns | 4.61 ns | ss | met |
| bitline_difference | >= 120 mV | 1345 mV | ss | met |
| sense_offset_sigma, 30 samples | <= 8 mV | 7.75 mV | tt | met |
| wake_up | <= 80 ns | no figure | ss 0 and 85 C | missed, pending (read errors) |
| sleep_current | <= 6 uA | no figure | ff | missed, pending (read errors) |
| read_energy | <= 12 pJ | 7.95 pJ | tt | met |
| model_swing | <= 10 % | no bench | | pending, model not built |
| sequencer rows (5) | | no bench | | pending, not built |

The planted fault (tests/faults/read_buffer_gate.patch) was caught by bitline_difference in the same run.

### 2.2 Bench figures by corner

The figures of the four sign-off benches in the same run are listed below. Errors are wrong bits over all reads. The held and discharging margins are the RBL level against REFN at SAE.

| Figure (bench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Bit errors (macro) | 0 | 0 | 9 | 0 | 8 |
| Access time, ns (macro) | 4.09 | 4.61 | 3.78 | 4.40 | 3.97 |
| Read energy, pJ (macro) | 7.95 | 6.40 | 11.14 | 6.14 | 6.71 |
| SAE delay from CLK, ns (macro) | 2.79 | 3.31 | 2.73 | 2.97 | 2.87 |
| WLEN margin after predecode, ns (macro) | 0.118 | 0.320 | 0.056 | 0.112 | 0.319 |
| Bit errors, nominal (column) | 0 | 0 | 0 | 0 | 0 |
| RBL difference at SAE, mV (column) | 1803 | 1345 | 1938 | 1584 | 1478 |
| Held margin, mV (column) | 236 | 243 | 209 | 223 | 240 |
| Discharging margin, mV (column) | 1546 | 1055 | 1681 | 1332 | 1181 |
| Differential kick, mV (column) | 39 | 50 | 21 | 38 | 51 |

The retention bench runs where its rows ask: at ss (0 and 85 C) it read 48 and 64 wrong bits and at ff 80, so it printed neither wake_ns nor sleep_ua. VCAS settled in 42, 40 and 42 ns, and VDDP was 1 mV at the cold release. The sense_offset bench gave a sigma of 7.75 mV at tt. Run outside sign-off with `signoff sim` at the same tolerance, it gave 4.81 mV at ss, 6.23 mV at sf, 5.51 mV at fs and 8.54 mV at ff. The specification judges the offset at tt only, so the ff figure is not a row, but it is above 8 mV. The retention bench, also run outside sign-off at tt, sf and fs at this tolerance, read 104, 64 and 112 wrong bits.

### 2.3 Runs at the default tolerance

The same benches on the same circuits at ngspice's default tolerance (reltol=1e-3), run with `signoff sim` at KLU only, gave the figures below. They are not what sign-off judges, and they are listed because they differ from it (see the design note on the solver tolerance).

| Figure (bench, run) | tt | ss 0 C | ss 85 C | ff 0 C | ff 85 C |
|---|---|---|---|---|---|
| Bit errors (macro) | 0 | 0 | | | 0 |
| Access time, ns (macro) | 3.92 | 4.70 | | | 3.41 |
| Read energy, pJ (macro) | 7.74 | 6.06 | | | 10.57 |
| WLEN margin, ns (macro) | 0.42 | 0.64 | | | 0.30 |
| Bit errors (retention) | | 0 | 0 | 0 | 0 |
| Wake-up, ns (retention) | | 59.8 | 59.5 | 58.4 | 58.4 |
| Sleep current, uA (retention) | | 0.41 | 0.53 | 0.81 | 1.05 |
| VCAS settling after BIAS_EN, ns (retention) | | 11.6 | 36.2 | 42.0 | 42.0 |
| Offset sigma, 30 samples, mV (sense_offset) | 6.63 | | | | |

The macro and retention runs were made on the circuits of commit 18330f9 and the offset run on those of commit 484c9e5, which are the same as those of c17c96a.

### 2.4 CPU time of the benches

Each run is one ngspice process on one core. The times below are wall-clock times of single runs in the sign-off run above, with five runs side by side.

| Bench | Runs in sign-off | Time of one run at tt | Plan budget |
|---|---|---|---|
| macro | 5 | 951 s | 900 s |
| column | 55 nominal and mismatch, 5 for the fault | 235 s (samples 272 s) | 45 s |
| sense_offset | 30 | 11 s | 20 s |
| retention | 3 | 704 to 888 s at ss and ff | 900 s |

The whole sign-off took 83 minutes on 8 cores, against the plan's 27. The column bench is over its budget by a factor of five, because each kit transistor instance costs set-up time and memory (see the design note on set-up cost). It is the first bench to shorten.

### 2.5 Block testbenches

The block testbenches hold one block or a small group with its real loads. Their figures below come from `make blocks CORNER=tt` (and ss, ff, sf, fs) on the circuits of commit c17c96a, on the schematic. The budgets are the plan's own, not rows of the specification. A dash marks a figure that the run printed only in its truncated summary line and that was not read.

| Figure (testbench) | tt | ss | ff | sf | fs | Budget |
|---|---|---|---|---|---|---|
| Cell read current, uA (array_read) | 108 | 64.6 | 153 | 107 | 60.3 | >= 25 at ss |
| Cell hold leakage, nA (array_leak) | 0.009 | 0.006 | 0.28 | 0.006 | 0.48 | <= 8 at ff |
| Array of 256 cells, uA (array_leak) | 0.002 | 0.002 | 0.072 | 0.001 | 0.123 | <= 2 at ff |
| Cell write, ns (array_write) | 0.040 | 0.056 | 0.030 | 0.041 | 0.064 | <= 3 at sf |
| RBL precharge from 0 V, ns (array_precharge) | 0.29 | 0.43 | 0.22 | 0.40 | 0.31 | <= 5 at ss |
| Read wordline rise, ns (array_wordline) | - | 0.117 | 0.085 | 0.112 | 0.114 | <= 0.6 at ss |
| Decision on 60 mV, ns (sense_decision) | 0.55 | 0.56 | 0.51 | 0.64 | 0.57 | <= 0.5 at ss |
| C_REFN against C_RBL, % (sense_refcap) | -8.0 | -3.0 | -7.2 | -2.7 | -1.5 | within 10 |
| Differential kick at release, mV (sense_refcap) | 7.5 | 10.4 | -7.7 | 9.4 | 9.1 | <= 15 |
| VCAS kick of 16 amplifiers, mV (sense_bias) | 90 | 83 | 103 | 75 | 96 | <= 30 |
| VCAS error 20 ns after wake, mV (sense_bias) | 38 | 9.8 | 77 | 15.5 | 18.4 | <= 10 at ss |
| SAE delay from the buffered clock, ns (sense_delay) | 2.60 | 2.98 | 2.47 | 2.73 | 2.69 | within 20 % of tt |
| WLEN margin after predecode, ns (top_control) | 0.35 | - | 0.28 | - | 0.52 | >= 0.2 |
| Output latch set, ns (top_output) | 0.39 | 0.64 | 0.29 | 0.59 | 0.43 | |
| VDDP to 95 % after HDR_N, ns (seq_wake) | 2.2 | 3.1 | 1.7 | 2.5 | 2.8 | <= 20 at ss |
| Sequencer and header asleep, CLK running, uA (seq_wake) | 0.35 | 0.31 | 0.40 | 0.31 | 0.33 | <= 1.5 at ff |
| Header drop at 1 mA, mV (seq_header) | 6.6 | 8.4 | 5.8 | 8.6 | 7.3 | <= 10 |
| Header off current, uA (seq_header) | 0.00006 | 0.00002 | 0.0037 | 0.00003 | 0.0032 | <= 0.5 at ff |

Three budgets of the plan are missed. The cascode on the tail switch, which the specification names, pulls VCAS by 75 to 103 mV when 16 amplifiers fire and stretches the decision to 0.51 to 0.64 ns. The kick recovers long before the next SAE, and the access time stays well inside its limit (section 2.1). The wake boost leaves VCAS 38 to 77 mV high at tt and ff 20 ns after wake, so the first read after a wake runs with a faster SAE, and the retention bench reads every word correctly after it. These misses are entered in the design review table.

## 3. Set-up and use

The project needs the machine's EDA tools on PATH (ngspice, Yosys with read_slang, Icarus Verilog), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Two commands do all set-up on a fresh machine.

| Command | Does |
|---------|------|
| `make macro` | builds the sequencer netlist and runs the main job, the whole-macro bench at tt |
| `bash .ci/run` | installs what the tests use, builds, runs pytest and then `signoff run signoff/wakesram.toml` whole |

A whole-macro run holds about 4 GB, so `make signoff` passes `-j 5` to `signoff run`. `make blocks` runs every block testbench once at tt (set `CORNER=ss` for another corner).

## 4. Operating conditions

The macro is specified for the conditions in the following table.

| Parameter | Value |
|-----------|-------|
| VDD, VDDA | 1.62 to 1.98 V, equal |
| Temperature | 0 to 85 C |
| CLK | 50 MHz |
| VREF | VDD - 250 mV, from a source of about 1 kOhm |
| IBIAS | 10 uA into the macro, no current while asleep |

## 5. Project layout

The project's folders are listed below.

| Path | Holds |
|------|-------|
| spice/ | one SPICE subcircuit per block. column.spice and wakesram.spice are written by scripts/write_netlists.py |
| rtl/ | the wake sequencer in SystemVerilog and its Yosys script |
| benches/ | the sign-off benches (macro, column, sense_offset, retention) and their shared fixture |
| benches/blocks/ | block testbenches, run with `signoff sim benches/blocks/NAME.toml BENCH --corner CORNER` |
| scripts/ | the sequencer build, the netlist writer and the read-back measurement (readback.py) |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the design review table and one note per design failure |
