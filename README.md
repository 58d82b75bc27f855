# wakesram

wakesram is a 16-word by 16-bit SRAM hard macro on SKY130 that holds per-queue state in an Ethernet line-card chip. The array holds 256 8T cells on their own supply VDDA, so it keeps its data while the periphery rail VDDP is switched off by a PMOS sleep header between packet bursts. A wake sequencer on the always-on supply VDD drives the header, the isolation clamps and READY. Each column is read by a single-ended NMOS-input dynamic latch with a clocked tail switch and a VCAS-biased cascode on that switch, so the tail current and the pair's overdrive stay put while the read bitline falls. The latch compares the read bitline with REFN, a node that samples the external reference VREF through a copy of the precharge device and floats on a matched capacitance, so the latch's kickback is common-mode. Sense enable follows the clock by one fixed delay, biased from a large diode of its own so that its spread between macros stays near 0.09 ns at ss, and a bitline model taken from block runs at each corner judges the read window in time. The macro is built from nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells for 1.62 to 1.98 V, 0 to 85 C and a 50 MHz clock.

## 1. Block diagram

The blocks and their supplies are shown below.

```
 VDD (always-on)                   VDDP (gated)                                   VDDA (array)
 CLK, RESET_N, SLEEP
   --> wake_seq --HDR_N--> header --> VDDP
         |  ISO, PERI_RST, BIAS_EN, BOOST
         +--> READY
 CLK --> control (ISO-gated clock buffer) --RWLEN, WWLEN--> row_decoder --RWL[15:0], WWL[15:0]--> column x16 --> iso_out x16 --> DOUT[15:0]
 EN, WE, ADDR, DIN --> |  PRE_N, WD[15:0]                 (16 bitcells, precharge, ref_sample,
                       +--> sae_delay --SAE--------------> write_driver, sense_amp, dout_latch)
 IBIAS --> bias --VCAS--> sense_amp x16
               +--VDLY, VDLYP--> sae_delay
 VREF -------------------> ref_sample x16
```

## 2. Results

The figures of sections 2.1 to 2.3 and 2.6 come from one clean-clone run of `.ci/run` (fresh clone, empty HOME) on commit 3b48f03, which ran pytest (234 passed) and then `signoff run` on signoff/wakesram.toml and signoff/column.toml. ngspice ran at its default tolerances, with KLU for the whole run and device bypass in the column and macro decks. The macro, column and retention benches simulate the drawn column from its extraction (capacitance only) and every other block from its schematic, so their figures come from the extracted column. The kit's multi-finger logic cells are simulated with each group of parallel fingers as one finger with the multiplier m (spice/merged_*.spice, written by scripts/merge_fingers.py), which is the same circuit at every corner. The sense_offset bench and the block testbenches simulate schematics only. The model bench simulates the extracted column in its column transient and capacitance runs and schematics in its other block runs, and its figures come from the bitline model.

### 2.1 Sign-off rows

The rows of the specification are listed in the following table. The last line for signoff/wakesram.toml was SIGNOFF OPEN, because every row that failed is a part not built yet and stands on the pending list, and signoff/column.toml ended in SIGNOFF PASS. Nothing of the macro is signed off.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| function_tt, bit errors at tt | 0 | 0 | tt | met |
| function, bit errors | 0 | 0 | every corner | met |
| function_mismatch, bit errors of one column, 10 samples a corner | 0 | 0 | all 50 samples | met |
| access_time | <= 6 ns | 5.11 ns | ss | met |
| bitline_difference | >= 120 mV | 1254 mV | fs | met |
| sense_offset_sigma, 30 samples | <= 8 mV | 3.53 mV | tt | met |
| wake_up | <= 80 ns | 60.3 ns | ss, 0 C | met |
| sleep_current | <= 6 uA | 0.92 uA | ff | met |
| sleep_current_stretch (stretch) | <= 2 uA | 0.92 uA | ff | met |
| read_energy | <= 12 pJ | 10.47 pJ | tt | met |
| model_swing | <= 10 % | 3.08 % | ff | met, from the model against the extracted column |
| model_error_rate (stretch) | < 1e-9 | 6.8e-25 | ss | met, from the model |
| sequencer rows (5) | | no bench | | pending, not built |

The planted circuit fault (tests/faults/read_enable_gate.patch, the read wordline enable gated by WR) was caught by bitline_difference at every corner. The planted model fault (tests/faults/read_buffer_length.patch, the bitcell schematic's read buffer at l=1.5 instead of 0.15) was caught by model_swing, and the planted layout fault by LVS. The sense offset's 30 samples are a new set of draws, because the bias block's new devices come before the amplifier in the netlist and shift the seeded sequence, and 3.53 mV against the 4.85 mV of the earlier set is within the sampling spread of a sigma from 30 samples (about 13 %) and the offset note's estimate of 5.0 mV.

### 2.2 Bench figures by corner

The figures of the sign-off benches in the same run are listed below. Errors are wrong bits over all reads. The held and discharging margins are the RBL level against REFN at SAE, and the sample lines give the worst of the 10 mismatch samples at each corner.

| Figure (bench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Bit errors (macro) | 0 | 0 | 0 | 0 | 0 |
| Access time, ns (macro) | 4.29 | 5.11 | 4.14 | 5.01 | 4.29 |
| Read energy, pJ (macro) | 10.47 | 8.27 | 13.99 | 8.10 | 8.83 |
| SAE delay from CLK, ns (macro) | 2.91 | 3.26 | 2.94 | 3.06 | 2.85 |
| WLEN margin after predecode, ns (macro) | 0.405 | 0.670 | 0.306 | 0.529 | 0.535 |
| Bit errors, nominal (column) | 0 | 0 | 0 | 0 | 0 |
| RBL difference at SAE, mV (column) | 1800 | 1337 | 1931 | 1618 | 1254 |
| Held margin, mV (column) | 228 | 233 | 202 | 232 | 234 |
| Discharging margin, mV (column) | 1506 | 1057 | 1668 | 1327 | 970 |
| Differential kick, mV (column) | 41 | 41 | 20 | 42 | 39 |
| CLK to SAE, ns (column) | 2.74 | 3.03 | 2.83 | 2.85 | 2.69 |
| Wordline to SAE, ns (column) | 1.54 | 1.21 | 1.90 | 1.38 | 1.19 |
| Bit errors, 10 samples (column) | 0 | 0 | 0 | 0 | 0 |
| Least RBL difference, mV (column samples) | 1773 | 1106 | 1930 | 1606 | 1001 |
| Least held margin, mV (column samples) | 218 | 230 | 203 | 228 | 231 |
| Least discharging margin, mV (column samples) | 1478 | 829 | 1657 | 1321 | 722 |
| Largest differential kick, mV (column samples) | 46 | 51 | 36 | 45 | 46 |

The retention bench runs where its rows ask, and its figures are listed in the next table. It reads words 12 and 13 after the second wake, so every column returns a 0 and a 1, and checks both stored nodes of all 256 cells at the end of the run (lost cells). Sleep current is averaged over the last 0.1 us (five periods) of a seven-period sleep, before the second release. VCAS settling is the time from BIAS_EN to VCAS staying within 10 mV of its value just before the next SAE.

| Figure (retention) | ss, 0 C | ss, 85 C | ff, 85 C |
|---|---|---|---|
| Bit errors | 0 | 0 | 0 |
| Lost cells | 0 | 0 | 0 |
| Wake-up, ns | 60.3 | 60.2 | 59.1 |
| Sleep current, uA | 0.33 | 0.35 | 0.92 |
| VCAS settling after BIAS_EN, ns | 9.8 | 20.0 | 36.3 |
| VDDP at the first release, mV | -0.1 | -0.1 | 0.0 |

The sense_offset bench gave a sigma of 3.53 mV and a mean of -0.10 mV from 30 samples at tt (4.85 mV and 0.22 mV on the earlier draws of commit cbb55fe). Outside sign-off, on the circuits before the bias block's decoupling was tripled, 30 samples each gave 4.61 mV at ss and 5.13 mV at ff (schematic, `signoff sim ... sense_offset --samples 30`). The output latch's state moves the nominal offset by less than 0.1 mV at tt, ss and ff.

The plan's budgets hold for the offset sigma (6 mV), the WLEN margin (0.2 ns), the held and the discharging margin in every sample (150 mV) and the guard (section 2.4). The VCAS settling at ss sits at its 20 ns budget: 9.8 ns at 0 C, and 20.009 ns at 85 C after the second wake, 9 ps over, where the check's resolution is the 0.5 ns time step (19.8 ns with the earlier 14-period sleep). The SAE delay now runs from a diode of its own, which cut its spread between samples at ss from 0.46 to 0.09 ns and raised the least discharging margin of the ten samples at ss from 273 to 829 mV (section 2.9). The VCAS error after wake at ss is back within its 10 mV (section 2.7). The budgets are missed for the access time (4.8 ns, 5.11 ns at ss), the read energy (8 pJ at tt, 10.47 pJ) and the VCAS kick (30 mV, section 2.7). The rest of the access time is set by the amplifier's decision and the output latch's inverters (design note on the access time). The delay no longer shortens at ff, so the access time there rose from 3.65 to 4.14 ns. At ff the read energy is 13.99 pJ, over the 12 pJ that the specification sets at tt only. These misses are entered in the design review table and on the pending list.

### 2.3 Column layout

The read column is drawn by layout/column.tcl in Magic from the kit's device generators and the kit's own cells for the output latch, as described in the design note on the column layout. It is one strip with the 16 bitcells on top and the periphery rows below, the input pair in common centroid (A B B A with a dummy at each end) and the matched RBL and REFN capacitors in a cross-coupled quad with dummies. A dummy metal3 line beside the array gives REFN the wiring of RBL. The layout is shown below (doc/column_layout.png, drawn by scripts/plot_layout.py).

![Read column layout](doc/column_layout.png)

`signoff run signoff/column.toml` in the same CI run judged it as listed in the next table.

| Check (column.toml) | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's rules | 0 errors |
| LVS by netgen against spice/column.spice | match, 43 ports |
| Extraction | capacitance only, 197 fF of wiring |
| Area | 756.8 um2 (8.64 um wide), plan budget 700 um2 |
| bitline_difference on the column alone, worst of five corners | 1132 mV at fs (at least 120) |
| Planted layout fault | caught by LVS |
| Last line | SIGNOFF PASS |

The macro, column and retention benches of section 2.1 simulate this extraction (capacitance only) for every column, with every other block on the schematic. The column's own row runs on benches/column_alone.sp, which drives the extracted column from kit buffers and a bench copy of the bias diode. The planted layout fault (tests/faults/pair_finger_gate.patch, the fourth finger of the input pair with its gate on REFN) was caught by LVS in the same run. The column is 8 % over the plan's 700 um2, because each of the bitcell's eight devices has its own diffusion.

### 2.4 Guard during the wake ramp

While ISO is high the periphery must not act, whatever VDDP does. Always-on 4 um NMOS pull-downs hold RWLEN and WWLEN low, the first stage of the periphery clock buffer is an always-on nand2_4 gated by ISO, the RD and WR reset sits on VDD, the replica flops are reset by PERI_RST and every wordline has a 1 um clamp on ISO. The seq_ramp block testbench holds the real sequencer, header, control, row decoder and four columns, and lets HDR_N fall 0.85 ns (ss) or 0.43 ns (ff) after a rising CLK edge, so VDDP ramps while CLK is high. Its figures from the block run of section 2.7 are listed below.

| Figure (seq_ramp, schematic) | ss 0 C, cold | ss 0 C, warm | ff 85 C, cold | ff 85 C, warm | Limit |
|---|---|---|---|---|---|
| VDDP at the start, V | 0 | 0.70 | 0 | 0.70 | |
| Highest wordline while ISO is high, mV | 6.6 | 3.5 | 9.1 | 3.8 | 50 |
| Highest RWLEN, mV | 10.0 | 7.3 | 17.6 | 9.5 | |
| Highest periphery clock, % of VDDP | 2.5 | 1.3 | 2.8 | 1.6 | 10 |
| Flops clocked by the ramp | 0 | 0 | 0 | 0 | 0 |
| Cells changed | 0 | 0 | 0 | 0 | 0 |

On the first build the same ramp lifted RWLEN to 0.82 V and the periphery clock to VDDP, and clocked 48 flops. CLK reaches the periphery clock 187 ps after it at ss (105 ps at ff), about 45 ps sooner than through the first build's clkbuf_8, so the input hold time to be stated in the datasheet is 0.5 ns, and the macro bench changes every input 0.5 ns after each rising edge at every corner. The sequencer releases RESET_N through two flops on its gated clock, held open until the release has passed, and a state that is not one-hot drops READY and returns to ISOLATED. The seq_reset block testbench released RESET_N at 21 points from -0.99 to +1.01 ns around a CLK edge at every corner and crossing, and every state stayed one-hot. The Icarus testbench forces all 12 states that are not one-hot and releases a reset with SLEEP high, and four mutant designs must fail it. The retention bench starts with RESET_N released while SLEEP is high.

### 2.5 Convergence

`make convergence` runs the column and macro benches at tt with the sign-off settings and again with reltol=1e-4, a 50 ps largest step and no bypass. Its column part was run on the column deck of commit 208aed3 (59 edges, 2 ns largest step) with `python3 scripts/convergence.py --folder build/convergence_column column`, on the extracted column, in 548 CPU-s. The macro's reference run, which needs about two hours on one core, has not been made on the drawn column. The column figures are listed below.

| Figure (column, tt) | Sign-off | Reference | Difference | Agrees |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | yes |
| RBL difference, mV | 1799.8 | 1805.7 | -0.33 % | yes |
| Held margin, mV | 227.8 | 232.5 | -2.04 % | no |
| Discharging margin, mV | 1506.2 | 1519.4 | -0.87 % | yes |
| Differential kick, mV | 41.1 | 55.6 | -26.1 % | no |

With the earlier 0.5 ns largest step the same deck gives a held margin of 226.7 mV and a kick of 40.5 mV, slightly further from the reference, so the 2 ns step does not widen the disagreement.

On commit 466dc33, before the column was drawn, the macro deck was run once at tt with reltol=1e-4, the default step and no bypass (ngspice directly under sign-off's start-up file, 1,553 CPU-s). Its figures are listed below.

| Figure (macro, tt, commit 466dc33) | Sign-off | reltol=1e-4 | Difference | Agrees |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | yes |
| Access time, ns | 3.903 | 3.936 | -32 ps | no |
| Read energy, pJ | 7.724 | 7.690 | +0.44 % | yes |
| SAE delay, ns | 2.788 | 2.780 | +8 ps | yes |
| WLEN margin, ns | 0.413 | 0.368 | +44 ps | no |

The held margin and the kick of the column, and the access time and WLEN margin of the macro, disagree, while every row figure and bit agrees. The cause is one time step that spans the whole rise of SAE at the default truncation tolerance, which the design note on the time step at the sense edge shows. Device bypass is not the cause (without it the column figures move by less than 0.6 %). A truncation tolerance of 2 with a 2 ns print step brought every column figure within 0.3 % of the reference (the kick within 2.8 %) and the macro's times within 6 ps on commit 466dc33, at 1.4 times the CPU of the column deck and 1.6 times that of the macro deck, which the CI budget cannot carry beside the rest. Sign-off stays at the default, and the disagreement stays open.

### 2.6 CPU time and memory

Each run is one ngspice process on one thread. The CPU time of each run was sampled every 5 s during the CI run of section 2.1, so each time is short by up to 5 s, and the peak memory of one run was sampled in the CI run of commit 6eae020. The whole of `.ci/run` took 42.4 minutes (2,546 s) on 8 cores and 252 CPU minutes (user and system time of all its processes), against the budget of 30 minutes and 200 CPU minutes, so the budget is missed on this machine and stands on the pending list. The spec check of signoff/wakesram.toml took 2,288 s and its two planted faults 223 s. The runs are listed below.

| Bench | Runs | CPU of one run, s | CPU in all, s | Peak memory of one run |
|---|---|---|---|---|
| macro | 5 | 924 to 1,039 | 4,905 | 3.46 GB |
| column (nominal and samples) | 55 | 100 to 152, mean 127 | 6,955 | 0.72 GB |
| column, planted read-enable fault | 5 | 100 to 109 | 529 | 0.72 GB |
| retention | 3 | 451 to 754 | 1,941 | 3.46 GB |
| model (block runs and model), with its planted fault | 10 | 25 to 37 in the run of 6eae020, not summed here | | 0.76 GB |
| sense_offset | 30 | 1 to 7 | about 90 | 0.18 GB |
| column_alone (column.toml, with its fault) | 10 | about 2 | 11 | 0.20 GB |

The benches' work was cut in commits 208aed3 and 3b48f03 (design note on the sign-off CPU budget). The column bench has 59 edges instead of 66 and a 2 ns largest step, and the retention bench 19 edges instead of 27, which took the time points of a column run at tt from 6,870 to 5,230 and of a retention run at ss from 2,208 to 1,614. The machine's speed moved more than that during the day. The column deck of commit 6b409d5 at tt, run alone by hand with ngspice under sign-off's start-up file, took 77 CPU-s at 15:59, 125 to 140 CPU-s at 16:45 and 170 CPU-s at 19:14 (after this CI run), with the same 6,870 time points. Three clean-clone CI runs on the same day gave these totals:

| Commit | Column edges, retention edges | Wall time, min | CPU, min |
|---|---|---|---|
| 6b409d5 | 66, 27 | 36.0 | 237 |
| 208aed3 | 59, 27 | 33.9 | 203 |
| 3b48f03 | 59, 19 | 42.4 | 252 |

At the machine's speed of 15:59, about 0.45 times the CPU of each run at 19:14, the last CI run would have taken about 114 CPU minutes, but that is an estimate from one deck and was not measured. The end of the run is set by the five macro runs, the column runs queued behind them, the three retention runs and the planted faults, one after the other, because sign-off takes the runs in the locked order of the rows. On a 2-core machine at this speed the run would need about 126 minutes, over the 120 minutes that CI allows.

### 2.7 Block testbenches

The block testbenches hold one block or a small group with its real loads, on the schematic (the drawn column is not in them). Their figures below come from `make crossings CROSSINGS="tt ss ff sf fs ss_cold_hv ss_hot ff_hot_lv ff_cold ss_rc_low ff_rc_high"` on the circuits of commit cbb55fe, which runs every block testbench once at each sign-off corner and crossing. The rows of sense_decision, sense_bias, sense_delay and sae_window come from `signoff sim benches/blocks/sense.toml BENCH --corner` at the same eleven corners on the circuits of commit 2c10e00, whose bias block and SAE delay changed (section 2.9). The other blocks did not change. seq_ramp, which holds the bias block and the delay, was run again at ss and ff only (`signoff sim benches/blocks/seq.toml seq_ramp --corner ss,ff`), and its wordline and clock peaks moved by at most 0.2 mV and 0.11 % of VDDP, with no flop clocked. The budgets are the plan's own, not rows of the specification.

| Figure (testbench) | tt | ss | ff | sf | fs | Budget |
|---|---|---|---|---|---|---|
| Cell read current, uA (array_read) | 108.4 | 64.6 | 153.3 | 107.1 | 60.3 | >= 25 at ss |
| Cell hold leakage, nA (array_leak) | 0.00889 | 0.00589 | 0.28 | 0.00576 | 0.479 | <= 8 at ff |
| Array of 256 cells, uA (array_leak) | 0.00228 | 0.00151 | 0.0716 | 0.00148 | 0.123 | <= 2 at ff |
| Cell write, ns (array_write) | 0.040 | 0.056 | 0.030 | 0.041 | 0.064 | <= 3 at sf |
| RBL precharge from 0 V, ns (array_precharge) | 0.29 | 0.43 | 0.22 | 0.40 | 0.31 | <= 5 at ss |
| Wordline rise, ns (array_wordline) | 0.114 | 0.132 | 0.093 | 0.123 | 0.131 | <= 0.6 at ss |
| Decision on 60 mV, 2 amplifiers, ns (sense_decision) | 0.52 | 0.55 | 0.47 | 0.62 | 0.56 | <= 0.5 at ss |
| C_REFN against C_RBL, % (sense_refcap) | -8.0 | -3.0 | -7.2 | -2.7 | -1.5 | within 10 |
| Differential kick at release, mV (sense_refcap) | 7.5 | 10.4 | -7.7 | 9.4 | 9.1 | <= 15 |
| VCAS kick of 16 amplifiers, mV (sense_bias) | 48 | 42 | 56 | 42 | 48 | <= 30 |
| Decision with 16 amplifiers, ns (sense_bias) | 0.65 | 0.73 | 0.56 | 0.82 | 0.66 |  |
| VCAS error 20 ns after wake, mV (sense_bias) | 37.5 | 9.1 | 73.5 | 14.7 | 22.1 | <= 10 at ss |
| SAE delay from the buffered clock, ns (sense_delay) | 2.94 | 3.18 | 3.07 | 2.98 | 2.91 | within 20 % of tt |
| WLEN margin after predecode, ns (top_control) | 0.39 | 0.59 | 0.28 | 0.43 | 0.50 | >= 0.2 |
| Output latch set, ns (top_output) | 0.34 | 0.56 | 0.26 | 0.54 | 0.37 |  |
| VDDP to 95 % after HDR_N, ns (seq_wake) | 2.2 | 3.0 | 1.7 | 2.5 | 2.8 | <= 20 at ss |
| Sequencer and header asleep, uA (seq_wake) | 0.35 | 0.31 | 0.40 | 0.31 | 0.33 | <= 1.5 at ff |
| Header drop at 1 mA, mV (seq_header) | 6.6 | 8.4 | 5.8 | 8.6 | 7.3 | <= 10 |
| Header off current, uA (seq_header) | 5.7e-05 | 2.2e-05 | 0.0037 | 2.6e-05 | 0.0032 | <= 0.5 at ff |
| Highest wordline in the cold ramp, mV (seq_ramp) | 7.4 | 6.6 | 9.1 | 5.5 | 8.8 | <= 50 |
| Highest wordline in the warm ramp, mV (seq_ramp) | 3.6 | 3.5 | 3.8 | 3.3 | 2.9 | <= 50 |
| Highest periphery clock, cold, % of VDDP (seq_ramp) | 2.5 | 2.5 | 2.8 | 2.1 | 2.5 | <= 10 |
| Highest periphery clock, warm, % of VDDP (seq_ramp) | 1.5 | 1.3 | 1.6 | 1.1 | 1.4 | <= 10 |
| Reset releases not one-hot, of 21 (seq_reset) | 0 | 0 | 0 | 0 | 0 | 0 |
| CLK to SAE, settled read, ns (sae_window) | 2.71 | 3.01 | 2.82 | 2.82 | 2.68 | within 20 % of tt |
| Wordline to SAE, settled read, ns (sae_window) | 1.53 | 1.19 | 1.89 | 1.32 | 1.17 |  |
| SAE shift at the first read after wake, ps (sae_window) | 0.1 | 0.2 | 0.3 | -0.1 | 0.0 | within 100 |
| SAE shift after 16 amplifiers flipped, ps (sae_window) | -0.2 | -3.6 | -6.7 | -26.9 | -0.4 | within 100 |

Two budgets of the plan are missed here. The cascode on the tail switch pulls VCAS by 42 to 56 mV when 16 amplifiers fire, with three times the first build's decoupling, and the two-amplifier decision at ss takes 0.55 ns against 0.5 ns. Three attempts to cut the kick are recorded in the design note on the VCAS kick. The VCAS error 20 ns after wake is 9.1 mV at ss and 0 C and 9.7 mV at ss and 85 C, within its 10 mV, and 14.7 to 74 mV at the other corners, where the budget does not apply. VCAS no longer feeds the SAE delay, so that error only moves the amplifiers' decision, and the delay's own shift at the first read after a wake is at most 32 ps at any corner or crossing.

### 2.8 Crossings

Before the corners were counted as closed, every block testbench was run once at the crossings of process, supply, temperature and passives that the five sign-off corners leave out, with `make crossings` on the circuits of commit cbb55fe. The crossings are listed in the next table.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | 0 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_cold | ff | 1.98 V | 0 C | low |
| ss_rc_low | ss | 1.62 V | 0 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |

Their figures are listed below.

| Figure (testbench) | ss_cold_hv | ss_hot | ff_hot_lv | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| Cell read current, uA (array_read) | 110.8 | 56.4 | 99.3 | 175.6 | 64.6 | 153.3 |
| Cell hold leakage, nA (array_leak) | 0.0174 | 0.0163 | 0.208 | 0.0126 | 0.00589 | 0.28 |
| Array of 256 cells, uA (array_leak) | 0.00444 | 0.00417 | 0.0533 | 0.00323 | 0.00151 | 0.0716 |
| Cell write, ns (array_write) | 0.041 | 0.062 | 0.040 | 0.026 | 0.056 | 0.030 |
| RBL precharge from 0 V, ns (array_precharge) | 0.29 | 0.38 | 0.29 | 0.23 | 0.43 | 0.22 |
| Wordline rise, ns (array_wordline) | 0.111 | 0.139 | 0.120 | 0.103 | 0.132 | 0.093 |
| Decision on 60 mV, 2 amplifiers, ns (sense_decision) | 0.48 | 0.60 | 0.54 | 0.42 | 0.55 | 0.47 |
| C_REFN against C_RBL, % (sense_refcap) | -4.9 | -0.5 | -10.4 | -3.7 | -3.0 | -7.2 |
| Differential kick at release, mV (sense_refcap) | 8.6 | 11.5 | -46.3 | 8.5 | 10.4 | -7.7 |
| VCAS kick of 16 amplifiers, mV (sense_bias) | 50 | 47 | 48 | 50 | 42 | 56 |
| Decision with 16 amplifiers, ns (sense_bias) | 0.59 | 0.76 | 0.67 | 0.52 | 0.73 | 0.56 |
| VCAS error 20 ns after wake, mV (sense_bias) | 61.3 | 9.7 | 18.5 | 65.0 | 9.1 | 73.5 |
| SAE delay from the buffered clock, ns (sense_delay) | 3.09 | 3.15 | 2.77 | 2.91 | 3.18 | 3.07 |
| WLEN margin after predecode, ns (top_control) | 0.38 | 0.55 | 0.41 | 0.28 | 0.59 | 0.28 |
| Output latch set, ns (top_output) | 0.36 | 0.50 | 0.34 | 0.26 | 0.56 | 0.26 |
| VDDP to 95 % after HDR_N, ns (seq_wake) | 2.1 | 3.1 | 2.2 | 1.6 | 3.0 | 1.7 |
| Sequencer and header asleep, uA (seq_wake) | 0.36 | 0.34 | 0.37 | 0.37 | 0.31 | 0.40 |
| Header drop at 1 mA, mV (seq_header) | 6.2 | 8.4 | 7.3 | 5.5 | 8.4 | 5.8 |
| Header off current, uA (seq_header) | 9.6e-05 | 0.00022 | 0.0027 | 0.00022 | 2.2e-05 | 0.0037 |
| Highest wordline in the cold ramp, mV (seq_ramp) | 8.0 | 8.6 | 8.0 | 7.3 | 6.6 | 9.1 |
| Highest wordline in the warm ramp, mV (seq_ramp) | 4.6 | 3.3 | 2.9 | 3.7 | 3.5 | 3.8 |
| Highest periphery clock, cold, % of VDDP (seq_ramp) | 2.8 | 2.4 | 2.3 | 2.4 | 2.5 | 2.8 |
| Highest periphery clock, warm, % of VDDP (seq_ramp) | 1.7 | 1.5 | 1.3 | 1.5 | 1.3 | 1.6 |
| Reset releases not one-hot, of 21 (seq_reset) | 0 | 0 | 0 | 0 | 0 | 0 |
| CLK to SAE, settled read, ns (sae_window) | 2.90 | 2.94 | 2.55 | 2.69 | 3.01 | 2.82 |
| Wordline to SAE, settled read, ns (sae_window) | 1.71 | 1.15 | 1.33 | 1.83 | 1.19 | 1.89 |
| SAE shift at the first read after wake, ps (sae_window) | -14.9 | 31.6 | 0.0 | 2.2 | 0.2 | 0.3 |
| SAE shift after 16 amplifiers flipped, ps (sae_window) | -14.8 | -0.6 | -0.2 | 2.3 | -3.6 | -6.7 |

No block stops working at a crossing. The blocks hold no kit resistor or capacitor, so the passives crossings (ss_rc_low, ff_rc_high) give the figures of ss and ff. Two budgets that hold at the sign-off corners are missed at ff_hot_lv (ff transistors at 1.62 V and 85 C): the reference capacitance falls 10.4 % short of the bitline's and the differential kick at release reaches -46 mV against 15 mV. The column bench at the same crossing (`signoff sim signoff/wakesram.toml column --corner ff --at vdd=1.62 --at vdda=1.62`, extracted column) read every word on the circuits of commit cbb55fe, with a held margin of 229 mV, a discharging margin of 1289 mV and a differential kick of 42 mV, so the miss stays a listed budget and no row is added. The VCAS wake error is 9.7 mV at ss_hot and 9.1 mV at ss_rc_low, as at ss, and larger at the ff crossings and at ss_cold_hv, where its budget (set at ss and 1.62 V) does not apply. CLK to SAE in the sae_window testbench stays within 11 % of its tt value (2.71 ns) at every corner and crossing, from 2.55 ns at ff_hot_lv to 3.01 ns at ss. The other misses are those of the sign-off corners.

### 2.9 SAE window and mismatch samples

SAE fires one fixed delay after CLK, and that delay comes from one circuit shared by the whole macro, so its mismatch is a spread between macros. A read that SAE takes too early returns wrong data, and a late one only costs access time. CLK to SAE is therefore judged as a window. SAE must stand at least 6 sigma of its spread after the early edge, the time at which the discharging RBL crosses REFN less the residual kick, and the access time at 3 sigma of its spread between macros must stay within 6 ns, at ss, at ss and 85 C, at fs and at sf. With the delay as it was, CLK to SAE had a sigma of 0.46 ns over 40 column samples at ss, one sample in 40 read with its discharging bitline 41 mV above REFN at SAE, and ten macro samples at ss reached 6.63 ns.

The delay now takes its current from a 4.0/0.6 um diode of its own in the bias block, sixteen times the old diode's area at the same W/L, and from a static PMOS reference fed by one copy of it. The amplifiers keep their own 1.0/0.15 um diode for VCAS, fed from that PMOS reference, so their kick on VCAS no longer reaches the delay. The design note on the SAE delay spread gives the steps and the block testbench figures.

`make yield` ran on the circuits of commit 2c10e00, which later commits leave unchanged, with the extracted column in the column and macro benches and the block testbench sae_window on the schematic. Its summary is listed in the following table (build/yield/yield.md). Each column set is 40 seeded samples, the macro set 10, and no sample misread a bit.

| Set | CLK to SAE, mean and sigma, ns | Wordline to SAE, mean and sigma, ns | Discharging margin, mean and sigma, mV | Least discharging margin, mV (seed) | Least held margin, mV |
|---|---|---|---|---|---|
| column, ss, 0 C | 3.036, 0.090 | 1.197, 0.097 | 1032, 132 | 815 (14) | 229.6 |
| column, fs, 85 C | 2.698, 0.069 | 1.187, 0.069 | 936, 128 | 714 (38) | 229.8 |
| column, ss, 85 C | 2.966, 0.070 | 1.134, 0.069 | 832, 119 | 642 (7) | 230.6 |
| sae_window, ss, 0 C | 3.020, 0.088 | 1.212, 0.090 | | | |

The macro samples at ss gave an access time of 5.168 ns mean with a sigma of 0.200 ns, from 4.947 ns (seed 9) to 5.536 ns (seed 6), and CLK to SAE of 3.206 ns with a sigma of 0.077 ns. The access time no longer follows SAE. The slowest sample (seed 6) fired SAE at 3.19 ns, near the mean, so what is left of the access spread is the amplifiers' decision and the output path of the slowest of 16 columns. Its mean plus 3 sigma is 5.77 ns, within 6 ns. The discharging margin still follows the SAE time (correlation +0.67 to +0.72), but its least value over the 120 column samples is 642 mV. In the sae_window testbench the first read after a wake moved SAE by at most 3 ps, and a read right after all 16 amplifiers flipped by at most 28 ps (budget 100 ps).

The bitline model (section 2.10) predicts the spread of these samples from its own block runs at the same corner. Its prediction is set beside the samples in the next table (scripts/model_check.py, model runs of commit e8ac05f). A row is accepted where the samples' mean and sigma both lie within their 95 % intervals around the prediction.

| Set | Figure | Model mean | Model sigma | Interval of the mean | Samples' mean | Interval of sigma | Samples' sigma | Accepted |
|---|---|---|---|---|---|---|---|---|
| ss, 0 C | discharging margin, mV | 1066.4 | 121.6 | 1027.5 to 1105.3 | 1032.5 | 94.7 to 148.4 | 131.8 | yes |
| ss, 0 C | wordline to SAE, ns | 1.208 | 0.085 | 1.181 to 1.235 | 1.197 | 0.066 to 0.103 | 0.097 | yes |
| fs, 85 C | discharging margin, mV | 979.7 | 117.3 | 942.2 to 1017.2 | 936.5 | 91.3 to 143.1 | 128.3 | no |
| fs, 85 C | wordline to SAE, ns | 1.193 | 0.073 | 1.170 to 1.217 | 1.187 | 0.057 to 0.089 | 0.069 | yes |
| ss, 85 C | discharging margin, mV | 875.7 | 113.1 | 839.6 to 911.9 | 831.8 | 88.1 to 138.1 | 118.8 | no |
| ss, 85 C | wordline to SAE, ns | 1.159 | 0.074 | 1.135 to 1.183 | 1.134 | 0.057 to 0.090 | 0.069 | no |

The model is accepted at ss. At fs and at ss and 85 C its mean margin sits 43 and 44 mV above the samples', 6 and 8 mV outside the interval, while every sigma lies inside. Three attempts at the mean are recorded in the design note of the bitline model, and the miss stays on the pending list. Given each sample's own wordline to SAE time, the model puts seed 23 at 896 mV at ss against the 969 mV measured, at 851 against 863 mV at fs and at 718 against 759 mV at ss and 85 C. The difference at ss is less than one sigma of the cell current's part of the spread (about 90 mV there), which the model cannot know for one sample.

The window judged on the model is listed below, from the same model runs (ss, fs, ss at 85 C) and from the sign-off run of section 2.1 (sf). The access time at 3 sigma in the model counts only the spread of CLK to SAE, and the macro samples above show that the decision and the output path add to it.

| Corner | Early edge after the wordline, ns | Wordline to SAE, ns | Spread in time, ns | Early edge in sigma | Read error rate, one bit | Share of macros with a misreading cell | Access at 3 sigma (model), ns |
|---|---|---|---|---|---|---|---|
| ss, 0 C | 0.314 | 1.208 | 0.087 | 10.2 | 6.8e-25 | 6.5e-23 | 5.17 |
| ss, 85 C | 0.332 | 1.159 | 0.077 | 10.7 | 5.6e-27 | 9.2e-25 | 5.18 |
| fs, 85 C | 0.307 | 1.193 | 0.077 | 11.5 | 4.1e-31 | 7.7e-29 | 4.56 |
| sf, 0 C | 0.187 | 1.377 | 0.082 | 14.5 | 4.6e-48 | 1.7e-46 | 5.07 |

The early edge stands more than 10 sigma from SAE at every one of the four corners, so the 6 sigma budget holds, and the stretch row's read error rate (below 1e-9 at ss) is met with 6.8e-25. The timing term sets almost all of the spread (0.085 ns of 0.087 ns at ss, against 0.021 ns for one cell's read current, 0.004 ns for the offset and 0.0004 ns for the .noise estimate). The model's timing spread includes the bench's IBIAS mirror, as every column and macro sample does, and the design note on the model's SAE spread shows that it is a large share, so the window assumes an IBIAS source matched about as well as a 4/1 um PMOS mirror.

### 2.10 Bitline model

The bitline model (scripts/bitline_model.py, equations in its design note) integrates C_RBL(V) dV/dt = -g(V_WL) I_cell(V) - 15 I_leak(V) from the precharge level, with the cell's drive g measured against the wordline voltage, REFN following its bitline down by a curve of the column transient, and the residual kick subtracted. It works the read in time from the early edge of its own waveform. The model bench (scripts/model_bench.py, a command bench of sign-off) makes its own block runs at each corner through the sign-off header and netlist: DC sweeps of the schematic bitcell's read stack and wordline drive, 32 seeded cells at the REFN level for the read current's spread, AC runs on the extracted column for C_RBL(V) and C_REFN(V), one short transient of the extracted column for the kick, the wordline and SAE timing and the swing comparison, twelve seeded copies of the delay path in one run for the spread of SAE between macros, and a .noise run of the amplifier in its integration phase without KLU. The offset sigma comes from the kit's mismatch coefficients through the sizing equation of the offset note, not from samples. Its block numbers and figures in the CI run of section 2.1 are listed below.

| Figure (model bench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Cell read current at REFN, uA | 106.3 | 63.1 | 150.0 | 104.7 | 58.8 |
| Its sigma over 32 cells, % | 6.5 | 8.7 | 5.2 | 6.7 | 9.0 |
| C_RBL at VDDP and at 0 V, fF | 50.5, 37.0 | 50.9, 37.8 | 50.3, 36.9 | 50.0, 35.8 | 51.1, 38.3 |
| C_REFN at REFN, fF | 49.8 | 50.2 | 49.4 | 49.3 | 50.3 |
| Residual kick, mV | 40.2 | 41.5 | 22.5 | 40.9 | 38.2 |
| Wordline to SAE, ns | 1.537 | 1.208 | 1.901 | 1.377 | 1.193 |
| Its sigma between macros, ns | 0.087 | 0.085 | 0.130 | 0.081 | 0.073 |
| Offset sigma, kit coefficients, mV | 4.99 | 4.99 | 4.99 | 4.99 | 4.99 |
| Input noise, .noise estimate, mV rms | 0.54 | 0.44 | 0.76 | 0.46 | 0.65 |
| Swing error against the extracted column, % | 0.25 | 1.99 | 3.08 | 0.24 | 0.94 |
| Early edge after the wordline, ns | 0.174 | 0.314 | 0.113 | 0.187 | 0.307 |
| Early edge in sigma | 15.6 | 10.2 | 13.8 | 14.5 | 11.5 |
| Read error rate, one bit | 3.9e-55 | 6.8e-25 | 1.5e-43 | 4.6e-48 | 4.1e-31 |
| Share of macros with a misreading cell | 1.3e-53 | 6.5e-23 | 5.9e-43 | 1.7e-46 | 7.7e-29 |
| Access time, model, ns | 4.41 | 4.92 | 3.86 | 4.82 | 4.34 |
| Access time at 3 sigma, model, ns | 4.68 | 5.17 | 4.25 | 5.07 | 4.56 |
| CPU of the run, s | 34.9 | 36.5 | 36.5 | 24.5 | 25.5 |

The swing error meets the specification's 10 % at every corner and the plan's 5 % target. At ff it is the error of the RBL difference, because the transistor's held RBL sits about 60 mV below VDDP at SAE, which neither the held cell's current nor the leakage in the block table accounts for. The model's access time comes from the column transient, whose clock carries a lighter load than the macro's, so it reads 0.2 to 0.3 ns below the macro bench (5.11 ns at ss), and its 3 sigma counts only the SAE spread. The noise is a .noise estimate of the amplifier at SAE high with both inputs at REFN and its outputs held near VDDP, weighted by the integration window (0.40 to 0.50 ns), because ngspice devices are silent in transient. The offset from the kit's coefficients has no beta term, because the kit models none. The planted model fault (read buffer at l=1.5 in the bitcell schematic) takes the read current to 27 to 31 % of its value and the swing error to 31 to 71 %, which model_swing catches at every corner.

## 3. Set-up and use

The project needs the machine's EDA tools on PATH (ngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Two commands do all set-up on a fresh machine.

| Command | Does |
|---------|------|
| `make macro` | builds the sequencer netlist and the column layout and runs the main job, the whole-macro bench at tt |
| `bash .ci/run` | installs what the tests use, builds the netlists and the column layout, runs pytest and then `signoff run` whole on signoff/wakesram.toml and signoff/column.toml |

A whole-macro run holds about 3.5 GB, and `make signoff` passes `-j 8` to `signoff run`. `make convergence` compares the column and macro benches at tt with a tight reference run (section 2.5). `make blocks` runs every block testbench once at tt (set `CORNER=ss` for another corner), and `make crossings` runs every one at each crossing of section 2.8. `make layout` draws the column into build/layout. `make yield` runs the seeded mismatch samples of section 2.9 and the model against them (about 100 minutes on this machine's 8 cores).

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
| spice/ | one SPICE subcircuit per block. column.spice and wakesram.spice are written by scripts/write_netlists.py, and the merged_ cells (kit logic cells with their parallel fingers as single devices) by scripts/merge_fingers.py |
| rtl/ | the wake sequencer in SystemVerilog and its Yosys script |
| layout/ | the Magic script that draws the read column |
| benches/ | the sign-off benches (macro, column, sense_offset, retention, column_alone), their shared fixture, and checkerboard.ic, stored_nodes.inc and sense_load.inc, which scripts/write_netlists.py writes |
| benches/blocks/ | block testbenches, run with `signoff sim benches/blocks/NAME.toml BENCH --corner CORNER` |
| benches/model/ | the block decks of the model bench |
| scripts/ | the sequencer build, the netlist writer, the finger merge (merge_fingers.py), the read-back measurement (readback.py), the bitline model (bitline_model.py) and its bench (model_bench.py), the spread of the mismatch samples (yield.py) and the model against them (model_check.py), the convergence comparison (convergence.py) and the layout plot (plot_layout.py) |
| signoff/ | the macro's sign-off configuration, the drawn column's (column.toml), the copied locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the design review table and one note per design failure |
