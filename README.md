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

The rows of the specification, as judged by `signoff run signoff/wakesram.toml -j 6` in the work tree on the benches and circuits of commit 466dc33, are listed in the following table. ngspice ran at its default tolerances, with KLU for the whole run and device bypass in the column and macro decks. The last line of that run was SIGNOFF OPEN, because every row that failed is a part not built yet and stands on the pending list. Nothing is signed off.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| function_tt, bit errors at tt | 0 | 0 | tt | met |
| function, bit errors | 0 | 0 | every corner | met |
| function_mismatch, bit errors of one column, 10 samples a corner | 0 | 0 | all 50 samples | met |
| access_time | <= 6 ns | 4.75 ns | ss | met |
| bitline_difference | >= 120 mV | 1417 mV | fs | met |
| sense_offset_sigma, 30 samples | <= 8 mV | 6.63 mV | tt | met |
| wake_up | <= 80 ns | 59.8 ns | ss, 0 C | met |
| sleep_current | <= 6 uA | 1.73 uA | ff | met |
| sleep_current_stretch (stretch) | <= 2 uA | 1.73 uA | ff | met |
| read_energy | <= 12 pJ | 7.72 pJ | tt | met |
| model_swing | <= 10 % | no bench | | pending, model not built |
| model_error_rate (stretch) | < 1e-9 | no bench | | not measured, model not built |
| sequencer rows (5) | | no bench | | pending, not built |

The planted fault (tests/faults/read_buffer_gate.patch) was caught by bitline_difference in the same run. The run also noted that the sense_offset bench reached some of its operating points only through ngspice's transient fallback. The cause is the amplifier's common source and tail, which float while the tail switch is off. Nominal `signoff sim` runs at tt with those nodes set by .ic needed no fallback, and gave +4.1 mV with the output latch's output low and -5.9 mV with it high. The held data therefore shifts the amplifier by about 10 mV, and the 30 samples of the row mix both start-up states. The case is entered in the design review table.

### 2.2 Bench figures by corner

The figures of the four sign-off benches in the same run are listed below. Errors are wrong bits over all reads. The held and discharging margins are the RBL level against REFN at SAE, and the mismatch lines give the worst of the 10 samples at each corner.

| Figure (bench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Bit errors (macro) | 0 | 0 | 0 | 0 | 0 |
| Access time, ns (macro) | 3.90 | 4.75 | 3.42 | 4.65 | 3.95 |
| Read energy, pJ (macro) | 7.72 | 6.06 | 10.63 | 5.95 | 6.52 |
| SAE delay from CLK, ns (macro) | 2.79 | 3.26 | 2.63 | 2.99 | 2.85 |
| WLEN margin after predecode, ns (macro) | 0.413 | 0.615 | 0.305 | 0.471 | 0.539 |
| Bit errors, nominal (column) | 0 | 0 | 0 | 0 | 0 |
| RBL difference at SAE, mV (column) | 1807 | 1516 | 1949 | 1624 | 1417 |
| Held margin, mV (column) | 243 | 242 | 218 | 246 | 246 |
| Discharging margin, mV (column) | 1539 | 1257 | 1709 | 1354 | 1162 |
| Differential kick, mV (column) | 53 | 58 | 37 | 63 | 60 |
| Bit errors, 10 samples (column) | 0 | 0 | 0 | 0 | 0 |
| Least RBL difference, mV (column samples) | 1750 | 667 | 1932 | 1487 | 876 |
| Least held margin, mV (column samples) | 218 | 236 | 210 | 225 | 228 |
| Least discharging margin, mV (column samples) | 1477 | 411 | 1680 | 1216 | 616 |
| Largest differential kick, mV (column samples) | 70 | 70 | 55 | 73 | 71 |

The retention bench runs where its rows ask, and its figures are listed in the next table. Sleep current is averaged over the last 0.2 us before the second release, four clock cycles after the header has turned off, so it still holds some of the settling that follows the header's turn-off. A 0.5 us window three cycles later gave 1.05 uA at ff in an earlier deck.

| Figure (retention) | ss, 0 C | ss, 85 C | ff, 85 C |
|---|---|---|---|
| Bit errors | 0 | 0 | 0 |
| Wake-up, ns | 59.8 | 59.6 | 58.5 |
| Sleep current, uA | 0.76 | 1.01 | 1.73 |
| VCAS settling after BIAS_EN, ns | 11.0 | 19.9 | 42.0 |
| VDDP at the first release, mV | 0.9 | 0.8 | 1.1 |

The sense_offset bench gave a sigma of 6.63 mV and a mean of -4.24 mV from 30 samples at tt. The plan's budgets hold for the access time (4.8 ns), the WLEN margin (0.2 ns), both margins against REFN in every mismatch sample (150 mV) and the VCAS settling at ss (20 ns). The differential kick (15 mV) and the offset sigma (6 mV) are over their plan budgets.

### 2.3 Convergence

`make convergence` runs the column and macro benches at tt with the sign-off settings and again with reltol=1e-4, a 50 ps largest step and no bypass. The column figures of that run on commit 466dc33 are listed below. The macro's reference run, which needs about two hours on one core, has not been completed. In its place the macro deck of the same commit was run once at tt with reltol=1e-4, the default step and no bypass (ngspice directly under sign-off's start-up file, 1,553 CPU-s), which on the column agreed with the reference within 0.3 %. Its figures are listed after the column's.

| Figure (column, tt) | Sign-off | Reference | Difference | Agrees |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | yes |
| RBL difference, mV | 1807.3 | 1813.6 | -0.35 % | yes |
| Held margin, mV | 243.3 | 248.3 | -2.03 % | no |
| Discharging margin, mV | 1539.4 | 1556.0 | -1.07 % | yes |
| Differential kick, mV | 53.3 | 75.3 | -29.2 % | no |

| Figure (macro, tt) | Sign-off | reltol=1e-4 | Difference | Agrees |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | yes |
| Access time, ns | 3.903 | 3.936 | -32 ps | no |
| Read energy, pJ | 7.724 | 7.690 | +0.44 % | yes |
| SAE delay, ns | 2.788 | 2.780 | +8 ps | yes |
| WLEN margin, ns | 0.413 | 0.368 | +44 ps | no |

The kick is a small difference of two swings on floating nodes and is the figure that the default tolerance moves most. The held margin misses the 2 % bound by a hair. At the sign-off settings the macro's access time comes out 32 ps early and its WLEN margin 44 ps wide, which matters little against 6 ns and the plan's 0.2 ns, but is outside the 20 ps that the convergence target allows. The kick, the held margin and these two times are the figures to bring into agreement. Two more column runs at tt on the same deck, made with ngspice directly under sign-off's start-up file and without bypass, show which setting matters. With reltol=1e-4 and the default step the kick was 75.5 mV and the held margin 248.3 mV, in 398 CPU-s, and with a 50 ps largest step at the default tolerance they were 75.4 and 248.3 mV, in 447 CPU-s. Either setting alone brings every column figure within 0.3 % of the reference, at about 3.5 times the CPU of a sign-off column run.

### 2.4 CPU time and memory

Each run is one ngspice process on one thread. The CPU time of each run and its peak memory were sampled every 15 s during the sign-off run above, so each time is short by up to 15 s. The whole run took 11,273 CPU-s (188 CPU minutes) and 36 minutes on 8 cores, with six jobs and the two convergence runs beside it. An earlier whole run, with bypass in every bench and eight jobs and nothing beside it, took 30 minutes and 193 CPU minutes.

| Bench | Runs | CPU of one run, s | CPU in all, s | Peak memory of one run |
|---|---|---|---|---|
| macro | 5 | 516 to 606 | 2,834 | 3.44 GB |
| column | 55 (nominal and samples) | 78 to 139, mean 106 | 5,829 | 1.02 GB |
| column, planted fault | 5 | 97 to 112 | 515 | 1.02 GB |
| retention | 3 | 427 to 473 | 1,330 | 3.44 GB |
| sense_offset | 30 | about 14 (one `signoff sim` run at tt) | about 420 | 0.18 GB |

The whole of `.ci/run` was run twice in a clean clone with eight jobs and nothing beside it, and gave the same figures as the run above both times. On commit 8c9bc9d it took 34.8 minutes and 13,315 CPU-s (222 CPU minutes), over the CI budget of 30 minutes on 8 cores and 200 CPU minutes. On commit fc3efe9, whose benches and circuits are the same, it took 29.8 minutes and 11,478 CPU-s (191 CPU minutes), just inside it. The sign-off therefore sits at the edge of the budget, and the spread between runs of the same work is wider than the margin. Eight runs side by side each take 15 to 30 % more CPU than six (a column run 112 to 169 s, a macro run 580 to 679 s, a retention run 495 to 547 s of wall time there), and the three retention runs start only after the 55 column runs and set the end of the run. On a machine with 2 cores the sign-off is estimated at about 190 CPU minutes (the six-job run above took 188), or about 95 minutes, which is close to CI's 120-minute limit. The five macro runs and the three retention runs hold 3.44 GB each, and of eight jobs at most five are macro-size at once.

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

A whole-macro run holds about 3.4 GB, and `make signoff` passes `-j 8` to `signoff run`. `make convergence` compares the column and macro benches at tt with a tight reference run (section 2.3). `make blocks` runs every block testbench once at tt (set `CORNER=ss` for another corner).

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
| scripts/ | the sequencer build, the netlist writer, the read-back measurement (readback.py) and the convergence comparison (convergence.py) |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the design review table and one note per design failure |
