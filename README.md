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

The figures of sections 2.1 to 2.3 and 2.6 come from one clean-clone run of `.ci/run` (fresh clone, empty HOME) on commit b2e5ba4, which ran pytest (239 passed) and then `signoff run` on signoff/wakesram.toml and signoff/column.toml. ngspice ran at its default tolerances, with KLU for the whole run and device bypass in the column and macro decks. Every sky130_fd_sc_hd cell in every bench is simulated as drawn: sign-off extracts it from the kit's layout with its capacitance (signoff/kit_cells.toml). The merged cells stand for the kit's multi-finger cells with each group of parallel fingers as one finger with the multiplier m (spice/merged_*.spice), and scripts/merge_fingers.py writes them from the same extractions, with the drawn cells' junction areas and wiring. The macro, column and retention benches simulate the drawn column from its extraction (capacitance only) and every other block from its schematic, so their figures come from the extracted column. The sense_offset bench simulates schematics only. The model bench simulates the extracted column in its column transient and capacitance runs and schematics in its other block runs, and its figures come from the bitline model.

### 2.1 Sign-off rows

The rows of the specification are listed in the following table. The last line for signoff/wakesram.toml was SIGNOFF OPEN, because every row that failed is a part not built yet and stands on the pending list, and signoff/column.toml ended in SIGNOFF PASS. Nothing of the macro is signed off.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| function_tt, bit errors at tt | 0 | 0 | tt | met |
| function, bit errors | 0 | 0 | every corner | met |
| function_mismatch, bit errors of one column, 10 samples a corner | 0 | 0 | all 50 samples | met |
| access_time | <= 6 ns | 5.42 ns | ss | met |
| bitline_difference | >= 120 mV | 577 mV | ss | met |
| sense_offset_sigma, 30 samples | <= 8 mV | 3.55 mV | tt | met |
| wake_up | <= 80 ns | 60.4 ns | ss, 0 C | met |
| sleep_current | <= 6 uA | 1.28 uA | ff | met |
| sleep_current_stretch (stretch) | <= 2 uA | 1.28 uA | ff | met |
| read_energy | <= 12 pJ | 11.44 pJ | tt | met |
| model_swing | <= 10 % | 9.45 % | ss | met, from the model against the extracted column |
| model_error_rate (stretch) | < 1e-9 | 0.0205 | ss | not met, from the model; a stretch row gates nothing, and the miss stands on the pending list |
| sequencer rows (5) | | no bench | | pending, not built |

The planted circuit fault (tests/faults/read_enable_gate.patch, the read wordline enable gated by WR), the planted model fault (tests/faults/read_buffer_length.patch, the bitcell schematic's read buffer at l=1.5 instead of 0.15) and the planted layout fault (section 2.3) were each caught in the same run. The read energy counts VDD, VDDA, VREF and the IBIAS pin over the 32 reads of the macro bench, and the design note on the read energy with the kit cells as drawn gives each block's share at tt. The stretch row's read error rate comes from the SAE window, which is narrow at ss with the kit cells as drawn (sections 2.2 and 2.9).

### 2.2 Bench figures by corner

The figures of the sign-off benches in the same run are listed below. The access time and the read energy are given with a kit flop's D pin and 5 fF of wire on each output, the DOUT load of section 4. The macro bench puts an inv_1 in the flop's place, whose input (2.3 fF in the kit's typical Liberty) is 0.6 fF more than the D pin of dfxtp_1 (1.7 fF). Errors are wrong bits over all reads. The held and discharging margins are the RBL level against REFN at SAE, and the sample lines give the worst of the 10 mismatch samples at each corner.

| Figure (bench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Bit errors (macro) | 0 | 0 | 0 | 0 | 0 |
| Access time, ns (macro) | 4.49 | 5.42 | 4.22 | 5.35 | 4.42 |
| Read energy, pJ (macro) | 11.44 | 9.13 | 14.83 | 8.98 | 9.69 |
| SAE delay from CLK, ns (macro) | 2.94 | 3.38 | 3.05 | 3.14 | 2.95 |
| WLEN margin after predecode, ns (macro) | 0.572 | 0.931 | 0.429 | 0.795 | 0.773 |
| Bit errors, nominal (column) | 0 | 0 | 0 | 0 | 0 |
| RBL difference at SAE, mV (column) | 1777 | 577 | 1977 | 1421 | 750 |
| Held margin, mV (column) | 230 | 236 | 223 | 235 | 234 |
| Discharging margin, mV (column) | 1485 | 318 | 1663 | 1140 | 493 |
| Differential kick, mV (column) | 46 | 45 | 42 | 44 | 41 |
| CLK to SAE, ns (column) | 2.85 | 3.23 | 2.90 | 2.93 | 2.81 |
| Wordline to SAE, ns (column) | 1.20 | 0.53 | 1.70 | 0.80 | 0.74 |
| Bit errors, 10 samples (column) | 0 | 0 | 0 | 0 | 0 |
| Least RBL difference, mV (column samples) | 1670 | 366 | 1931 | 1214 | 543 |
| Least held margin, mV (column samples) | 225 | 234 | 202 | 233 | 233 |
| Least discharging margin, mV (column samples) | 1375 | 118 | 1655 | 935 | 287 |
| Largest differential kick, mV (column samples) | 60 | 56 | 46 | 55 | 54 |

The retention bench runs where its rows ask, and its figures are listed in the next table. It reads words 12 and 13 after the second wake, so every column returns a 0 and a 1, and checks both stored nodes of all 256 cells at the end of the run (lost cells). Sleep current is averaged over the last 0.1 us (five periods) of a seven-period sleep, before the second release. VCAS settling is the time from BIAS_EN to VCAS staying within 10 mV of its value just before the next SAE.

| Figure (retention) | ss, 0 C | ss, 85 C | ff, 85 C |
|---|---|---|---|
| Bit errors | 0 | 0 | 0 |
| Lost cells | 0 | 0 | 0 |
| Wake-up, ns | 60.4 | 60.3 | 59.2 |
| Sleep current, uA | 0.73 | 0.72 | 1.28 |
| VCAS settling after BIAS_EN, ns | 10.2 | 19.7 | 36.1 |
| VDDP at the first release, mV | -0.2 | -0.1 | -0.1 |

The sense_offset bench gave a sigma of 3.55 mV and a mean of -0.05 mV from 30 samples at tt, against the offset note's estimate of 5.0 mV from the kit's mismatch coefficients. A sigma from 30 samples spreads by about 13 %.

The plan's budgets hold for the offset sigma (6 mV), the WLEN margin (0.2 ns), the held margin in every sample (150 mV), the VCAS settling at ss (20 ns, with 10.2 ns at 0 C and 19.7 ns at 85 C after the second wake) and the guard (section 2.4). They are missed for the discharging margin in every sample (150 mV, with 118 mV in one sample at ss), the access time (4.8 ns, with 5.42 ns at ss and 5.35 ns at sf), the read energy (8 pJ at tt, with 11.44 pJ), the VCAS kick (30 mV) and the two-amplifier decision (0.5 ns at ss, section 2.7), and for the SAE window and the access time at 3 sigma between macros (section 2.9). At ff the read energy is 14.83 pJ, over the 12 pJ that the specification sets at tt only. These misses stand on the pending list.

At ss the logic that starts the read wordline, simulated as drawn, takes 2.35 ns from CLK to RWLEN against 1.45 ns at tt (top_control testbench, section 2.7), while the SAE delay follows IBIAS and grows less, so the time from the wordline to SAE is 0.53 ns at ss against 1.20 ns at tt. The bitline then has less time to fall: at ss the RBL difference at SAE is 577 mV, with 366 mV in the least of the ten samples, which holds the specification's 120 mV, but the discharging margin is 318 mV and 118 mV in the least sample, and the model puts the early edge only 2.0 sigma of its spread before SAE (section 2.9). The slowest read at tt and at ss is the first one after the write pass, in which eight outputs leave the state that the operating point gave their latches, and the rest of the access time is set by the amplifier's decision and the output latch's inverters (design note on the access time).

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

The macro, column and retention benches of section 2.1 simulate this extraction (capacitance only) for every column, with every other block on its schematic and the kit cells as drawn. The column's own row runs on benches/column_alone.sp, which drives the extracted column from kit buffers and a bench copy of the bias diode. The planted layout fault (tests/faults/pair_finger_gate.patch, the fourth finger of the input pair with its gate on REFN) was caught by LVS in the same run. The column is 8 % over the plan's 700 um2, because each of the bitcell's eight devices has its own diffusion.

### 2.4 Guard during the wake ramp

While ISO is high the periphery must not act, whatever VDDP does. Always-on 4 um NMOS pull-downs hold RWLEN and WWLEN low, the first stage of the periphery clock buffer is an always-on nand2_4 gated by ISO, the first stage of the write-data clock an always-on nand3_2 gated by ISO_N, the RD and WR reset sits on VDD, the replica flops are reset by PERI_RST and every wordline has a 1 um clamp on ISO. The seq_ramp block testbench holds the real sequencer, header, control, row decoder and four columns, and lets HDR_N fall 1.37 ns (ss) or 0.66 ns (ff) after a rising CLK edge, so VDDP ramps while CLK is high. It counts the 8 flops on the periphery clock CLKB and the 16 write-data registers on their gated clock DCLK. Its figures from the block runs of section 2.7 are listed below.

| Figure (seq_ramp, schematic) | ss 0 C, cold | ss 0 C, warm | ff 85 C, cold | ff 85 C, warm | Limit |
|---|---|---|---|---|---|
| VDDP at the start, V | 0 | 0.70 | 0 | 0.70 | |
| Highest wordline while ISO is high, mV | 6.5 | 3.5 | 9.0 | 3.7 | 50 |
| Highest RWLEN, mV | 9.9 | 8.1 | 19.0 | 10.4 | |
| Highest periphery clock, % of VDDP | 2.2 | 0.9 | 2.2 | 1.1 | 10 |
| Highest write-data clock, % of VDDP | 3.6 | 1.4 | 3.6 | 2.0 | 10 |
| Flops clocked by the ramp | 0 | 0 | 0 | 0 | 0 |
| Cells changed | 0 | 0 | 0 | 0 | 0 |

On the first build the same ramp lifted RWLEN to 0.82 V and the periphery clock to VDDP, and clocked 48 flops. CLK reaches the periphery clock 234 ps after it at ss (118 ps at ff) and the write-data clock 0.31 ns after it (0.16 ns at ff). The top_hold block testbench moves DIN later after each edge, and the write-data registers hold every move from 0.20 ns after CLK at ss (0.15 to 0.20 ns at every corner and crossing, section 2.7), so the input hold time to be stated in the datasheet is 0.5 ns, and the macro bench changes every input 0.5 ns after each rising edge at every corner. The sequencer releases RESET_N through two flops on its gated clock, held open until the release has passed, and a state that is not one-hot drops READY and returns to ISOLATED. The seq_reset block testbench released RESET_N at 21 points from -0.99 to +1.01 ns around a CLK edge at every corner and crossing, and every state stayed one-hot. The Icarus testbench forces all 12 states that are not one-hot and releases a reset with SLEEP high, and four mutant designs must fail it. The retention bench starts with RESET_N released while SLEEP is high.

### 2.5 Convergence

`make convergence` runs the column and macro benches at tt with the sign-off settings and again with reltol=1e-4, a 50 ps largest step and no bypass, and scripts/convergence.py compares their figures (levels within 2 %, times within 20 ps). It was run on the circuits of commit b2e5ba4, with the kit cells as drawn and the extracted column, with the four runs side by side (the sign-off column run took 168 CPU-s and its reference 730 CPU-s), through the functions of scripts/convergence.py. The column figures are listed below.

| Figure (column, tt) | Sign-off | Reference | Difference | Agrees |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | yes |
| RBL difference, mV | 1777.3 | 1789.8 | -0.70 % | yes |
| Held margin, mV | 230.1 | 232.7 | -1.10 % | yes |
| Discharging margin, mV | 1485.0 | 1503.8 | -1.25 % | yes |
| Differential kick, mV | 46.4 | 55.5 | -16.34 % | no |
| CLK to SAE, ns (not compared by the script) | 2.847 | 2.812 | +35 ps | |
| Wordline to SAE, ns (not compared by the script) | 1.202 | 1.306 | -104 ps | |

The macro's reference run on the same circuits was stopped by the macro bench's time-out after 60 minutes (3,417 CPU-s), before its transient ended, and gave no figure, so the target cannot yet compare the macro. Its sign-off run beside it took 908 CPU-s and peaked at 3.49 GB.

The kick disagreed in the same way on earlier commits, where the design note on the time step at the sense edge traced it to one time step that spans the whole rise of SAE at the default truncation tolerance, and not to device bypass. A truncation tolerance of 2 with a 2 ns print step brought every column figure within 0.3 % of the reference (the kick within 2.8 %) on the circuits of commit 466dc33, simulated with the kit's plain cell netlists, at 1.4 times the CPU of the column deck, which the CI budget cannot carry beside the rest. The wordline rises 0.14 ns later in the sign-off run than in the reference, so the sign-off settings shorten the time from the wordline to SAE that the SAE window of section 2.9 is judged on, by about 0.1 ns at tt. That time is not yet among the figures that scripts/convergence.py compares. Sign-off stays at the default, and the disagreement stays on the pending list.

### 2.6 CPU time and memory

Each run is one ngspice process on one thread. The whole of `.ci/run` on commit b2e5ba4 took 44.8 minutes on 8 cores and 280 CPU minutes (user and system time of all its processes), against the budget of 30 minutes and 200 CPU minutes, so the budget is missed on this machine and stands on the pending list. The spec check of signoff/wakesram.toml took 2,359 s and its two planted faults 274 s. The time of each run in the next table is its wall time from the time stamps of its files, with eight runs at once on eight cores, so it is an upper bound on the run's CPU time. The peak memory of the column and macro runs was read with /usr/bin/time on the same circuits at tt outside CI, and that of the other runs in the CI run of commit 6eae020, which simulated the kit's plain cell netlists.

| Bench | Runs | Wall time of one run, s | Wall time in all, s | Peak memory of one run |
|---|---|---|---|---|
| macro | 5 | 1,017 to 1,096 | 5,311 | 3.49 GB |
| column (nominal and samples) | 55 | 130 to 182, mean 158 | 8,666 | 0.75 GB |
| retention | 3 | 359 to 591 | 1,462 | 3.46 GB (6eae020) |
| model (block runs and model) | 5 | 26 to 35 CPU-s, counted by the bench | | 0.76 GB (6eae020) |
| sense_offset | 30 | 4 to 8 | 172 | 0.18 GB (6eae020) |

The kit cells as drawn add capacitors and nodes to every run. Run outside CI at the same time on the same machine, the column deck at tt took 161 CPU-s on commit b2e5ba4 and 108 CPU-s on commit 9ec7374, whose benches simulated the kit's plain cell netlists. The machine's speed also moves during the day: the column deck of commit 6b409d5 at tt (kit's plain cell netlists), run alone with ngspice under sign-off's start-up file, took 77 CPU-s at 15:59, 125 to 140 CPU-s at 16:45 and 170 CPU-s at 19:14 on one day, with the same time points. The clean-clone CI runs gave these totals:

| Commit | Column edges, retention edges | Kit cells | Wall time, min | CPU, min |
|---|---|---|---|---|
| 6b409d5 | 66, 27 | plain netlists | 36.0 | 237 |
| 208aed3 | 59, 27 | plain netlists | 33.9 | 203 |
| 3b48f03 | 59, 19 | plain netlists | 42.4 | 252 |
| b2e5ba4 | 59, 19 | as drawn | 44.8 | 280 |
| 5cdc302 | 59, 19 | as drawn | 42.6 | 253 |

The end of the run is set by the five macro runs, the column runs queued behind them, the three retention runs and the planted faults, one after the other, because sign-off takes the runs in the locked order of the rows. On a 2-core machine at the speed of these two runs it would need about 127 to 140 minutes, over the 120 minutes that CI allows.

### 2.7 Block testbenches

The block testbenches hold one block or a small group with its real loads, on the schematic with the kit cells as drawn (the drawn column is not in them). Their figures below come from `make crossings CROSSINGS="tt ss ff sf fs ss_cold_hv ss_hot ff_hot_lv ff_cold ss_rc_low ff_rc_high"` on the circuits of commit b2e5ba4, which runs every block testbench once at each sign-off corner and crossing, and the rows of sae_window from `signoff sim benches/blocks/sense.toml sae_window` at the same eleven corners on the same commit. The budgets are the plan's own, not rows of the specification.

| Figure (testbench) | tt | ss | ff | sf | fs | Budget |
|---|---|---|---|---|---|---|
| Cell read current, uA (array_read) | 108.4 | 64.6 | 153.3 | 107.1 | 60.3 | >= 25 at ss |
| Cell hold leakage, nA (array_leak) | 0.00889 | 0.00589 | 0.28 | 0.00576 | 0.479 | <= 8 at ff |
| Array of 256 cells, uA (array_leak) | 0.00228 | 0.00151 | 0.0716 | 0.00148 | 0.123 | <= 2 at ff |
| Cell write, ns (array_write) | 0.048 | 0.068 | 0.036 | 0.042 | 0.068 | <= 3 at sf |
| RBL precharge from 0 V, ns (array_precharge) | 0.29 | 0.43 | 0.22 | 0.40 | 0.31 | <= 5 at ss |
| Wordline rise, ns (array_wordline) | 0.118 | 0.137 | 0.096 | 0.130 | 0.145 | <= 0.6 at ss |
| Decision on 60 mV, 2 amplifiers, ns (sense_decision) | 0.53 | 0.57 | 0.47 | 0.62 | 0.55 | <= 0.5 at ss |
| C_REFN against C_RBL, % (sense_refcap) | -0.1 | 0.2 | -7.1 | -2.8 | -1.6 | within 10 |
| Differential kick at release, mV (sense_refcap) | 9.5 | 8.3 | -5.4 | 10.7 | 7.8 | <= 15 |
| VCAS kick of 16 amplifiers, mV (sense_bias) | 48 | 42 | 56 | 42 | 48 | <= 30 |
| Decision with 16 amplifiers, ns (sense_bias) | 0.65 | 0.73 | 0.56 | 0.82 | 0.67 |  |
| VCAS error 20 ns after wake, mV (sense_bias) | 37.5 | 9.1 | 73.6 | 14.6 | 22.1 | <= 10 at ss |
| SAE delay from the buffered clock, ns (sense_delay) | 3.00 | 3.27 | 3.13 | 3.04 | 2.99 | within 20 % of tt |
| CLK to RWLEN, ns (top_control) | 1.45 | 2.35 | 1.12 | 1.93 | 1.86 |  |
| WLEN margin after predecode, ns (top_control) | 0.55 | 0.86 | 0.40 | 0.67 | 0.74 | >= 0.2 |
| Output latch set into a flop and 50 fF, ns (top_output) | 0.40 | 0.66 | 0.30 | 0.62 | 0.42 |  |
| CLK to CLKB, ns (top_hold) | 0.14 | 0.23 | 0.11 | 0.19 | 0.18 |  |
| CLK to DCLK, ns (top_hold) | 0.19 | 0.31 | 0.16 | 0.26 | 0.24 |  |
| DIN hold needed, ns after CLK (top_hold) | 0.16 | 0.20 | 0.15 | 0.19 | 0.15 | <= 0.5 |
| VDDP to 95 % after HDR_N, ns (seq_wake) | 2.2 | 3.1 | 1.7 | 2.6 | 2.8 | <= 20 at ss |
| Sequencer and header asleep, uA (seq_wake) | 0.77 | 0.68 | 0.86 | 0.61 | 0.70 | <= 1.5 at ff |
| Header drop at 1 mA, mV (seq_header) | 6.6 | 8.4 | 5.8 | 8.6 | 7.3 | <= 10 |
| Header off current, uA (seq_header) | 5.7e-05 | 2.2e-05 | 0.0037 | 2.6e-05 | 0.0032 | <= 0.5 at ff |
| Highest wordline in the cold ramp, mV (seq_ramp) | 7.6 | 6.5 | 9.0 | 5.5 | 8.6 | <= 50 |
| Highest wordline in the warm ramp, mV (seq_ramp) | 3.5 | 3.5 | 3.7 | 3.3 | 2.8 | <= 50 |
| Highest periphery clock, cold, % of VDDP (seq_ramp) | 2.2 | 2.2 | 2.2 | 1.8 | 2.1 | <= 10 |
| Highest periphery clock, warm, % of VDDP (seq_ramp) | 1.0 | 0.9 | 1.1 | 0.7 | 1.0 | <= 10 |
| Highest write-data clock, cold, % of VDDP (seq_ramp) | 3.6 | 3.6 | 3.6 | 2.9 | 3.5 | <= 10 |
| Highest write-data clock, warm, % of VDDP (seq_ramp) | 1.8 | 1.4 | 2.0 | 1.2 | 1.7 | <= 10 |
| Flops clocked by the ramps (seq_ramp) | 0 | 0 | 0 | 0 | 0 | 0 |
| Reset releases not one-hot, of 21 (seq_reset) | 0 | 0 | 0 | 0 | 0 | 0 |
| CLK to SAE, settled read, ns (sae_window) | 2.81 | 3.22 | 2.89 | 2.91 | 2.80 | within 20 % of tt |
| Wordline to SAE, settled read, ns (sae_window) | 1.18 | 0.69 | 1.65 | 0.85 | 0.76 |  |
| SAE shift at the first read after wake, ps (sae_window) | 0.1 | -0.1 | 0.2 | 0.0 | 0.2 | within 100 |
| SAE shift after 16 amplifiers flipped, ps (sae_window) | -0.2 | -1.9 | 8.0 | -0.3 | 5.2 | within 100 |

Two budgets of the plan are missed here. The cascode on the tail switch pulls VCAS by 42 to 56 mV when 16 amplifiers fire, with three times the first build's decoupling, and the two-amplifier decision at ss takes 0.57 ns against 0.5 ns. Three attempts to cut the kick are recorded in the design note on the VCAS kick. The VCAS error 20 ns after wake is 9.1 mV at ss and 0 C and 9.7 mV at ss and 85 C, within its 10 mV, and 14.6 to 74 mV at the other corners, where the budget does not apply. VCAS does not feed the SAE delay, so that error only moves the amplifiers' decision, and the delay's own shift at the first read after a wake is at most 1.6 ps at any corner or crossing. CLK to RWLEN is 2.35 ns at ss against 1.45 ns at tt, while the SAE delay from the buffered clock is 3.27 ns against 3.00 ns, which is why the wordline to SAE time is shortest at ss (0.69 ns in sae_window, section 2.9).

### 2.8 Crossings

Before the corners were counted as closed, every block testbench was run once at the crossings of process, supply, temperature and passives that the five sign-off corners leave out, in the same `make crossings` run. The crossings are listed in the next table.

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
| Cell write, ns (array_write) | 0.050 | 0.075 | 0.048 | 0.036 | 0.068 | 0.036 |
| RBL precharge from 0 V, ns (array_precharge) | 0.29 | 0.39 | 0.29 | 0.23 | 0.43 | 0.22 |
| Wordline rise, ns (array_wordline) | 0.115 | 0.149 | 0.125 | 0.105 | 0.137 | 0.096 |
| Decision on 60 mV, 2 amplifiers, ns (sense_decision) | 0.49 | 0.62 | 0.55 | 0.43 | 0.57 | 0.47 |
| C_REFN against C_RBL, % (sense_refcap) | -5.1 | -5.5 | -10.6 | -3.6 | 0.2 | -7.1 |
| Differential kick at release, mV (sense_refcap) | 6.8 | 3.1 | -47.0 | 8.3 | 8.3 | -5.4 |
| VCAS kick of 16 amplifiers, mV (sense_bias) | 50 | 47 | 48 | 50 | 42 | 56 |
| Decision with 16 amplifiers, ns (sense_bias) | 0.59 | 0.76 | 0.67 | 0.53 | 0.73 | 0.56 |
| VCAS error 20 ns after wake, mV (sense_bias) | 61.3 | 9.7 | 18.4 | 65.0 | 9.1 | 73.6 |
| SAE delay from the buffered clock, ns (sense_delay) | 3.14 | 3.24 | 2.83 | 2.96 | 3.27 | 3.13 |
| CLK to RWLEN, ns (top_control) | 1.54 | 2.29 | 1.49 | 1.04 | 2.35 | 1.12 |
| WLEN margin after predecode, ns (top_control) | 0.56 | 0.90 | 0.57 | 0.36 | 0.86 | 0.40 |
| Output latch set into a flop and 50 fF, ns (top_output) | 0.41 | 0.58 | 0.40 | 0.30 | 0.66 | 0.30 |
| CLK to CLKB, ns (top_hold) | 0.15 | 0.22 | 0.15 | 0.11 | 0.23 | 0.11 |
| CLK to DCLK, ns (top_hold) | 0.19 | 0.31 | 0.20 | 0.14 | 0.31 | 0.16 |
| DIN hold needed, ns after CLK (top_hold) | 0.16 | 0.18 | 0.16 | 0.15 | 0.20 | 0.15 |
| VDDP to 95 % after HDR_N, ns (seq_wake) | 2.1 | 3.1 | 2.3 | 1.6 | 3.1 | 1.7 |
| Sequencer and header asleep, uA (seq_wake) | 0.82 | 0.67 | 0.69 | 0.81 | 0.68 | 0.86 |
| Header drop at 1 mA, mV (seq_header) | 6.2 | 8.4 | 7.3 | 5.5 | 8.4 | 5.8 |
| Header off current, uA (seq_header) | 9.5e-05 | 0.00022 | 0.0027 | 0.00022 | 2.2e-05 | 0.0037 |
| Highest wordline in the cold ramp, mV (seq_ramp) | 7.8 | 8.4 | 8.1 | 7.0 | 6.5 | 9.0 |
| Highest wordline in the warm ramp, mV (seq_ramp) | 4.6 | 3.2 | 2.8 | 3.7 | 3.5 | 3.7 |
| Highest periphery clock, cold, % of VDDP (seq_ramp) | 2.7 | 2.2 | 1.8 | 2.2 | 2.2 | 2.2 |
| Highest periphery clock, warm, % of VDDP (seq_ramp) | 1.2 | 1.1 | 0.9 | 1.1 | 0.9 | 1.1 |
| Highest write-data clock, cold, % of VDDP (seq_ramp) | 4.4 | 3.5 | 3.0 | 3.6 | 3.6 | 3.6 |
| Highest write-data clock, warm, % of VDDP (seq_ramp) | 1.9 | 1.8 | 1.6 | 1.8 | 1.4 | 2.0 |
| Flops clocked by the ramps (seq_ramp) | 0 | 0 | 0 | 0 | 0 | 0 |
| Reset releases not one-hot, of 21 (seq_reset) | 0 | 0 | 0 | 0 | 0 | 0 |
| CLK to SAE, settled read, ns (sae_window) | 2.97 | 3.13 | 2.64 | 2.75 | 3.22 | 2.89 |
| Wordline to SAE, settled read, ns (sae_window) | 1.31 | 0.63 | 1.00 | 1.60 | 0.69 | 1.65 |
| SAE shift at the first read after wake, ps (sae_window) | 0.1 | 0.1 | 0.1 | -1.6 | -0.1 | 0.2 |
| SAE shift after 16 amplifiers flipped, ps (sae_window) | 1.8 | -0.4 | 5.2 | -1.9 | -1.9 | 8.0 |

No block stops working at a crossing. The blocks hold no kit resistor or capacitor, so the passives crossings (ss_rc_low, ff_rc_high) give the figures of ss and ff. Two budgets that hold at the sign-off corners are missed at ff_hot_lv (ff transistors at 1.62 V and 85 C): the reference capacitance falls 10.6 % short of the bitline's and the differential kick at release reaches -47 mV against 15 mV. The column bench at the same crossing (`signoff sim signoff/wakesram.toml column --corner ff --at vdd=1.62 --at vdda=1.62`, extracted column, kit cells as drawn) read every word on the circuits of commit 7f38ee4, with a held margin of 232 mV, a discharging margin of 1220 mV and a differential kick of 48 mV, so the miss stays a listed budget and no row is added. The VCAS wake error is 9.7 mV at ss_hot and 9.1 mV at ss_rc_low, as at ss, and larger at the ff crossings and at ss_cold_hv, where its budget (set at ss and 1.62 V) does not apply. CLK to SAE in the sae_window testbench stays within 15 % of its tt value (2.81 ns) at every corner and crossing, from 2.64 ns at ff_hot_lv to 3.22 ns at ss. The wordline to SAE time is 0.63 ns at ss_hot, the shortest of all. The other misses are those of the sign-off corners.

### 2.9 SAE window and mismatch samples

SAE fires one fixed delay after CLK, and that delay comes from one circuit shared by the whole macro, so its mismatch is a spread between macros. A read that SAE takes too early returns wrong data, and a late one only costs access time. CLK to SAE is therefore judged as a window. The plan asks that SAE stand at least 6 sigma of its spread after the early edge, the time at which the discharging RBL crosses REFN less the residual kick, and that the access time at 3 sigma of its spread between macros stay within 6 ns, at ss, at ss and 85 C, at fs and at sf. The delay takes its current from a 4.0/0.6 um diode of its own in the bias block and from a static PMOS reference fed by one copy of it, and the amplifiers keep their own 1.0/0.15 um diode for VCAS, so their kick on VCAS does not reach the delay (design note on the SAE delay spread).

`make yield` ran on the circuits of commit 7f38ee4, which later commits leave unchanged, with the kit cells as drawn, the extracted column in the column and macro benches and the block testbench sae_window on the schematic. Its summary is listed in the following table. Each column set is 40 seeded samples, the macro set 10, and no sample misread a bit.

| Set | CLK to SAE, mean and sigma, ns | Wordline to SAE, mean and sigma, ns | Discharging margin, mean and sigma, mV | Least discharging margin, mV (seed) | Least held margin, mV |
|---|---|---|---|---|---|
| column, ss, 0 C | 3.238, 0.089 | 0.534, 0.092 | 319, 110 | 101 (23) | 232.5 |
| column, fs, 85 C | 2.828, 0.081 | 0.739, 0.101 | 483, 119 | 251 (23) | 231.2 |
| column, ss, 85 C | 3.151, 0.077 | 0.503, 0.095 | 201, 98 | -5.8 (23) | 232.0 |
| sae_window, ss, 0 C | 3.234, 0.099 | 0.687, 0.112 | | | |

The discharging margin follows the SAE time (correlation +0.77 at ss, +0.72 at fs and +0.73 at ss and 85 C). At ss and 85 C seed 23 fired SAE with its discharging bitline 5.8 mV above REFN less the kick and still read correctly. The least margin misses the plan's 150 mV at ss and at ss and 85 C. The macro samples at ss gave an access time of 5.571 ns mean with a sigma of 0.454 ns, from 4.864 ns (seed 4) to 6.419 ns (seed 1), so one of the ten misses the specification's 6 ns, and the mean plus 3 sigma is 6.93 ns. CLK to SAE was 3.322 ns with a sigma of 0.089 ns. Seed 1 fired SAE at 3.40 ns, 0.9 sigma after the mean, and every one of its reads took 6.0 to 6.4 ns, so its access time is set by a slow decision on a small bitline difference and not by an early or late SAE. In the sae_window testbench the first read after a wake moved SAE by at most 46 ps, and a read right after all 16 amplifiers flipped by -55 to +24 ps (budget 100 ps).

The bitline model (section 2.10) predicts the spread of these samples from its own block runs at the same corner. Its prediction is set beside the samples in the next table (scripts/model_check.py, model runs of the same `make yield`). A row is accepted where the samples' mean and sigma both lie within their 95 % intervals around the prediction. The intervals were worked again from the rounded figures of the table with the script's equations, because the run's own table was not kept.

| Set | Figure | Model mean | Model sigma | Interval of the mean | Samples' mean | Interval of sigma | Samples' sigma | Accepted |
|---|---|---|---|---|---|---|---|---|
| ss, 0 C | discharging margin, mV | 269.5 | 115.3 | 232.6 to 306.4 | 319.1 | 89.8 to 140.8 | 110.5 | no |
| ss, 0 C | wordline to SAE, ns | 0.530 | 0.089 | 0.502 to 0.558 | 0.534 | 0.069 to 0.109 | 0.092 | yes |
| fs, 85 C | discharging margin, mV | 480.4 | 106.1 | 446.5 to 514.3 | 482.9 | 82.6 to 129.5 | 119.1 | yes |
| fs, 85 C | wordline to SAE, ns | 0.741 | 0.077 | 0.716 to 0.766 | 0.739 | 0.060 to 0.094 | 0.101 | no |
| ss, 85 C | discharging margin, mV | 160.1 | 89.9 | 131.3 to 188.9 | 201.0 | 70.0 to 109.7 | 98.1 | no |
| ss, 85 C | wordline to SAE, ns | 0.488 | 0.078 | 0.463 to 0.513 | 0.503 | 0.061 to 0.095 | 0.095 | yes |

At ss and at ss and 85 C the model's mean margin sits 50 and 41 mV below the samples', 13 and 12 mV outside the interval, on the side that understates the window. At fs the samples' sigma of the wordline to SAE time is 0.101 ns against the model's 0.077 ns, outside its interval. Given each sample's own wordline to SAE time, the model puts seed 23 at 80.1 mV at ss against the 100.8 mV measured, at 335.7 against 251.0 mV at fs and at -46.8 against -5.8 mV at ss and 85 C. The miss stays on the pending list.

The window judged on the model is listed below, from the same model runs (ss, fs, ss at 85 C) and from the sign-off run of section 2.1 (sf, whose spread in time is the early edge's distance divided by its sigma there). The access time at 3 sigma in the model counts only the spread of CLK to SAE, and the macro samples above show that the decision and the output path add to it.

| Corner | Early edge after the wordline, ns | Wordline to SAE, ns | Spread in time, ns | Early edge in sigma | Read error rate, one bit | Share of macros with a misreading cell | Access at 3 sigma (model), ns |
|---|---|---|---|---|---|---|---|
| ss, 0 C | 0.343 | 0.530 | 0.092 | 2.04 | 0.0205 | 0.078 | 5.59 |
| ss, 85 C | 0.372 | 0.488 | 0.081 | 1.43 | 0.077 | 0.26 | 5.49 |
| fs, 85 C | 0.342 | 0.741 | 0.080 | 4.96 | 3.5e-7 | 9.2e-6 | 4.66 |
| sf, 0 C | 0.206 | 0.799 | 0.081 | 7.30 | 1.4e-13 | 1.2e-12 | 5.38 |

The window misses the plan's 6 sigma at ss (2.0 sigma), at ss and 85 C (1.4 sigma) and at fs (5.0 sigma), and holds it at sf (7.3 sigma). The stretch row's read error rate is 0.0205 at ss against its 1e-9, and the model gives 7.8 % of macros at ss and 26 % at ss and 85 C a cell that it would misread. The model sits below the samples' mean margin at both ss corners, so these figures are on the pessimistic side, but no sample set can show the window that the plan asks for. The cause is the time from the wordline to SAE. In the column bench at ss the wordline rises 2.70 ns after CLK and SAE 3.23 ns after it: the logic that starts the wordline, simulated as drawn, slows at ss more than the SAE delay, which is biased from IBIAS. The window stands on the pending list. The model's timing spread includes the bench's IBIAS mirror, as every column and macro sample does, so the window assumes an IBIAS source matched about as well as a 4/1 um PMOS mirror (design note on the model's SAE spread).

### 2.10 Bitline model

The bitline model (scripts/bitline_model.py, equations in its design note) integrates C_RBL(V) dV/dt = -g(V_WL) I_cell(V) - 15 I_leak(V) from the precharge level, with the cell's drive g measured against the wordline voltage, REFN following its bitline down by a curve of the column transient, and the residual kick subtracted. It works the read in time from the early edge of its own waveform. The model bench (scripts/model_bench.py, a command bench of sign-off) makes its own block runs at each corner through the sign-off header and netlist: DC sweeps of the schematic bitcell's read stack and wordline drive, 32 seeded cells at the REFN level for the read current's spread, AC runs on the extracted column for C_RBL(V) and C_REFN(V), one short transient of the extracted column for the kick, the wordline and SAE timing and the swing comparison, twelve seeded copies of the delay path in one run for the spread of SAE between macros, and a .noise run of the amplifier in its integration phase without KLU. The offset sigma comes from the kit's mismatch coefficients through the sizing equation of the offset note, not from samples. Its block numbers and figures in the CI run of section 2.1 are listed below.

| Figure (model bench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Cell read current at REFN, uA | 106.3 | 63.1 | 150.0 | 104.7 | 58.8 |
| Its sigma over 32 cells, % | 6.5 | 8.7 | 5.2 | 6.7 | 9.0 |
| C_RBL at VDDP and at 0 V, fF | 50.5, 37.0 | 50.9, 37.8 | 50.2, 36.9 | 50.0, 35.8 | 51.1, 38.4 |
| C_REFN at REFN, fF | 49.8 | 50.2 | 49.5 | 49.3 | 50.3 |
| Residual kick, mV | 47.2 | 45.6 | 40.5 | 44.9 | 41.6 |
| Wordline to SAE, ns | 1.200 | 0.530 | 1.698 | 0.799 | 0.741 |
| Its sigma between macros, ns | 0.090 | 0.089 | 0.131 | 0.081 | 0.077 |
| Offset sigma, kit coefficients, mV | 4.99 | 4.99 | 4.99 | 4.99 | 4.99 |
| Input noise, .noise estimate, mV rms | 0.51 | 0.45 | 0.77 | 0.45 | 0.61 |
| Swing error against the extracted column, % | 0.41 | 9.45 | 0.64 | 0.54 | 1.76 |
| Early edge after the wordline, ns | 0.181 | 0.343 | 0.126 | 0.206 | 0.342 |
| Early edge in sigma | 11.3 | 2.04 | 12.0 | 7.30 | 4.96 |
| Read error rate, one bit | 8.1e-30 | 0.0205 | 2.9e-33 | 1.4e-13 | 3.5e-7 |
| Share of macros with a misreading cell | 1.2e-28 | 0.078 | 1.0e-32 | 1.2e-12 | 9.2e-6 |
| Access time, model, ns | 4.37 | 5.31 | 4.12 | 5.13 | 4.42 |
| Access time at 3 sigma, model, ns | 4.64 | 5.59 | 4.51 | 5.38 | 4.66 |

The swing error meets the specification's 10 % at every corner, and the plan's 5 % target at every corner but ss, where it is 9.45 % of an RBL difference that is 577 mV at SAE. That error has not been traced to a term of the model yet, and the miss stands on the pending list. The model's access time comes from the column transient, whose clock carries a lighter load than the macro's, so it reads up to 0.22 ns below the macro bench (5.42 ns at ss), and its 3 sigma counts only the SAE spread. The noise is a .noise estimate of the amplifier at SAE high with both inputs at REFN and its outputs held near VDDP, weighted by the integration window (0.30 to 0.51 ns), because ngspice devices are silent in transient. The offset from the kit's coefficients has no beta term, because the kit models none. Each model run took 26 to 35 CPU-s. The planted model fault (read buffer at l=1.5 in the bitcell schematic) cuts the read current, and model_swing caught it in the same CI run.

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
| DOUT load | a kit flop's D pin and 5 fF of wire on each output, at which the access time and the read energy are given |

## 5. Project layout

The project's folders are listed below.

| Path | Holds |
|------|-------|
| spice/ | one SPICE subcircuit per block. column.spice and wakesram.spice are written by scripts/write_netlists.py, and the merged_ cells (kit logic cells with their parallel fingers as single devices, with the drawn cells' junction areas and wiring) by scripts/merge_fingers.py from sign-off's extraction of the kit's layouts |
| rtl/ | the wake sequencer in SystemVerilog and its Yosys script |
| layout/ | the Magic script that draws the read column |
| benches/ | the sign-off benches (macro, column, sense_offset, retention, column_alone), their shared fixture, and checkerboard.ic, stored_nodes.inc and sense_load.inc, which scripts/write_netlists.py writes |
| benches/blocks/ | block testbenches, run with `signoff sim benches/blocks/NAME.toml BENCH --corner CORNER` |
| benches/model/ | the block decks of the model bench |
| scripts/ | the sequencer build, the netlist writer, the finger merge (merge_fingers.py), the read-back measurement (readback.py), the bitline model (bitline_model.py) and its bench (model_bench.py), the spread of the mismatch samples (yield.py) and the model against them (model_check.py), the convergence comparison (convergence.py) and the layout plot (plot_layout.py) |
| signoff/ | the macro's sign-off configuration, the drawn column's (column.toml), the kit cells that both simulate as drawn (kit_cells.toml), the copied locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the design review table and one note per design failure |
