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
 CLK --> control (ISO-gated clock buffer) --RWLEN, WWLEN--> row_decoder --RWL[15:0], WWL[15:0]--> column x16 --> iso_out x16 --> DOUT[15:0]
 EN, WE, ADDR, DIN --> |  PRE_N, WD[15:0]                 (16 bitcells, precharge, ref_sample,
                       +--> sae_delay --SAE--------------> write_driver, sense_amp, dout_latch)
 IBIAS --> bias --VCAS--> sense_amp x16
               +--VDLY, VDLYP--> sae_delay
 VREF -------------------> ref_sample x16
```

## 2. Results

The figures of sections 2.1 to 2.3 and 2.6 come from one clean-clone run of `.ci/run` (fresh clone, empty HOME) on commit cbb55fe, which ran pytest (75 passed) and then `signoff run` on signoff/wakesram.toml and signoff/column.toml. ngspice ran at its default tolerances, with KLU for the whole run and device bypass in the column and macro decks. The macro, column and retention benches simulate the drawn column from its extraction (capacitance only) and every other block from its schematic, so their figures come from the extracted column. The kit's multi-finger logic cells are simulated with each group of parallel fingers as one finger with the multiplier m (spice/merged_*.spice, written by scripts/merge_fingers.py), which is the same circuit at every corner. The sense_offset bench and the block testbenches simulate schematics only.

### 2.1 Sign-off rows

The rows of the specification are listed in the following table. The last line for signoff/wakesram.toml was SIGNOFF OPEN, because every row that failed is a part not built yet and stands on the pending list, and signoff/column.toml ended in SIGNOFF PASS. Nothing of the macro is signed off.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| function_tt, bit errors at tt | 0 | 0 | tt | met |
| function, bit errors | 0 | 0 | every corner | met |
| function_mismatch, bit errors of one column, 10 samples a corner | 0 | 0 | all 50 samples | met |
| access_time | <= 6 ns | 5.23 ns | ss | met |
| bitline_difference | >= 120 mV | 1212 mV | fs | met |
| sense_offset_sigma, 30 samples | <= 8 mV | 4.85 mV | tt | met |
| wake_up | <= 80 ns | 60.3 ns | ss, 0 C | met |
| sleep_current | <= 6 uA | 0.87 uA | ff | met |
| sleep_current_stretch (stretch) | <= 2 uA | 0.87 uA | ff | met |
| read_energy | <= 12 pJ | 10.32 pJ | tt | met |
| model_swing | <= 10 % | no bench | | pending, model not built |
| model_error_rate (stretch) | < 1e-9 | no bench | | not measured, model not built |
| sequencer rows (5) | | no bench | | pending, not built |

The planted circuit fault (tests/faults/read_enable_gate.patch, the read wordline enable gated by WR) was caught by bitline_difference at every corner, and the planted layout fault by LVS.

### 2.2 Bench figures by corner

The figures of the sign-off benches in the same run are listed below. Errors are wrong bits over all reads. The held and discharging margins are the RBL level against REFN at SAE, and the sample lines give the worst of the 10 mismatch samples at each corner.

| Figure (bench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Bit errors (macro) | 0 | 0 | 0 | 0 | 0 |
| Access time, ns (macro) | 4.45 | 5.23 | 3.65 | 5.22 | 4.42 |
| Read energy, pJ (macro) | 10.32 | 8.07 | 13.83 | 7.88 | 8.70 |
| SAE delay from CLK, ns (macro) | 2.83 | 3.41 | 2.58 | 3.09 | 2.89 |
| WLEN margin after predecode, ns (macro) | 0.410 | 0.659 | 0.297 | 0.515 | 0.536 |
| Bit errors, nominal (column) | 0 | 0 | 0 | 0 | 0 |
| RBL difference at SAE, mV (column) | 1782 | 1371 | 1949 | 1602 | 1212 |
| Held margin, mV (column) | 226 | 232 | 211 | 224 | 233 |
| Discharging margin, mV (column) | 1496 | 1096 | 1655 | 1335 | 936 |
| Differential kick, mV (column) | 44 | 45 | 27 | 37 | 39 |
| Bit errors, 10 samples (column) | 0 | 0 | 0 | 0 | 0 |
| Least RBL difference, mV (column samples) | 1386 | 528 | 1849 | 978 | 549 |
| Least held margin, mV (column samples) | 218 | 228 | 209 | 229 | 230 |
| Least discharging margin, mV (column samples) | 1107 | 273 | 1563 | 705 | 290 |
| Largest differential kick, mV (column samples) | 55 | 56 | 42 | 58 | 51 |

The retention bench runs where its rows ask, and its figures are listed in the next table. It reads words 4 and 5 after the second wake, so every column returns a 0 and a 1, and checks both stored nodes of all 256 cells at the end of the run (lost cells). Sleep current is averaged over the last 0.2 us before the second release. VCAS settling is the time from BIAS_EN to VCAS staying within 10 mV of its value just before the next SAE.

| Figure (retention) | ss, 0 C | ss, 85 C | ff, 85 C |
|---|---|---|---|
| Bit errors | 0 | 0 | 0 |
| Lost cells | 0 | 0 | 0 |
| Wake-up, ns | 60.3 | 60.0 | 58.5 |
| Sleep current, uA | 0.33 | 0.34 | 0.87 |
| VCAS settling after BIAS_EN, ns | 8.5 | 19.8 | 36.3 |
| VDDP at the first release, mV | -0.1 | -0.1 | 0.0 |

The sense_offset bench gave a sigma of 4.85 mV and a mean of 0.22 mV from 30 samples at tt. Outside sign-off, on the circuits before the bias block's decoupling was tripled, 30 samples each gave 4.61 mV at ss and 5.13 mV at ff (schematic, `signoff sim ... sense_offset --samples 30`). The output latch's state moves the nominal offset by less than 0.1 mV at tt, ss and ff.

The plan's budgets hold for the offset sigma (6 mV), the WLEN margin (0.2 ns), the held and the discharging margin in every sample (150 mV), the VCAS settling at ss (20 ns) and the guard (section 2.4). The SAE delay's mirror is four repeated copies of each device, which halved its spread between samples and raised the least discharging margin at ss from 75 to 273 mV (design note on the SAE delay spread). The budgets are missed for the access time (4.8 ns, 5.23 ns at ss), the read energy (8 pJ at tt, 10.32 pJ), the VCAS kick (30 mV, section 2.7) and the VCAS error after wake at ss (10 mV, 10.6 mV at 0 C). The bias block's tripled decoupling cut the access time at sf from 5.74 to 5.22 ns, and the rest of the miss is set by the amplifier's decision and the output latch's inverters (design note on the access time). At ff the read energy is 13.83 pJ, over the 12 pJ that the specification sets at tt only. These misses are entered in the design review table and on the pending list.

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

`make convergence` runs the column and macro benches at tt with the sign-off settings and again with reltol=1e-4, a 50 ps largest step and no bypass. Its column part was run on the circuits of commit cbb55fe (those of section 2.1) with `python3 scripts/convergence.py --folder build/conv_col2 column`, on the extracted column. The macro's reference run, which needs about two hours on one core, has not been made on the drawn column. The column figures are listed below.

| Figure (column, tt) | Sign-off | Reference | Difference | Agrees |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | yes |
| RBL difference, mV | 1782.0 | 1801.2 | -1.07 % | yes |
| Held margin, mV | 226.4 | 232.6 | -2.69 % | no |
| Discharging margin, mV | 1496.1 | 1515.0 | -1.25 % | yes |
| Differential kick, mV | 43.7 | 56.2 | -22.3 % | no |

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

Each run is one ngspice process on one thread. The CPU time of each run and its peak memory were sampled every 10 s during the CI run of section 2.1, so each time is short by up to 10 s and runs shorter than 10 s are partly missed. The whole of `.ci/run` took 24.5 minutes (1,467 s) on 8 cores and about 157 CPU minutes summed over its simulations (154 sampled, and about 3 for the short sense_offset and column_alone runs), inside the budget of 30 minutes and 200 CPU minutes. The spec check of signoff/wakesram.toml took 1,365 s and its planted fault 79 s. A second clean-clone run on commit d884f40, whose changes after cbb55fe are documents and one Makefile comment, gave the same figures and took 26.9 minutes (1,612 s) and about 173 CPU minutes, because its macro runs took 811 to 901 CPU-s. The CPU time of one run varies by about 10 % between runs on this machine. The runs of the first are listed below.

| Bench | Runs | CPU of one run, s | CPU in all, s | Peak memory of one run |
|---|---|---|---|---|
| macro | 5 | 740 to 802 | 3,842 | 3.46 GB |
| column (nominal and samples) | 55 | 55 to 119, mean 76 | 4,166 | 0.72 GB |
| column, planted fault | 5 | 67 to 77 | 343 | 0.72 GB |
| retention | 3 | 267 to 308 | 873 | 3.46 GB |
| sense_offset | 30 | about 3.5 | about 105 | 0.18 GB |
| column_alone (column.toml, with its fault) | 10 | about 5.5 | about 55 | 0.20 GB |

The nominal runs at each corner are listed below, with their accepted time points.

| Run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| macro, CPU-s | 792 | 761 | 747 | 802 | 740 |
| macro, time points | 7,100 | 6,799 | 7,102 | 7,088 | 6,911 |
| column nominal, CPU-s | 63 | 73 | 71 | 70 | 57 |
| column nominal, time points | 6,834 | 6,528 | 6,788 | 6,611 | 6,626 |

The retention runs took 308 CPU-s and 2,204 time points at ss and 0 C, 298 CPU-s and 2,196 points at ss and 85 C, and 267 CPU-s and 2,332 points at ff. No corner takes far longer than the others.

Against the run before (34.2 minutes, about 203 CPU minutes), two changes made the difference. The kit's multi-finger logic cells in the periphery and the bench drivers are simulated with each group of parallel fingers as one finger with the multiplier m, which cut a column run by about a fifth and a macro run by about a tenth. The retention bench reads two words after the second wake instead of sixteen and checks every stored node, which cut it from 41 to 27 cycles. The three retention runs still start last and run alone at the end, because the rows are taken in the locked order. A truncation tolerance that would bring the convergence target into agreement costs 1.4 to 1.6 times as much (section 2.5). The five macro runs and the three retention runs hold 3.5 GB each, and of eight jobs at most five are macro-size at once.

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

## 3. Set-up and use

The project needs the machine's EDA tools on PATH (ngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Two commands do all set-up on a fresh machine.

| Command | Does |
|---------|------|
| `make macro` | builds the sequencer netlist and the column layout and runs the main job, the whole-macro bench at tt |
| `bash .ci/run` | installs what the tests use, builds the netlists and the column layout, runs pytest and then `signoff run` whole on signoff/wakesram.toml and signoff/column.toml |

A whole-macro run holds about 3.5 GB, and `make signoff` passes `-j 8` to `signoff run`. `make convergence` compares the column and macro benches at tt with a tight reference run (section 2.5). `make blocks` runs every block testbench once at tt (set `CORNER=ss` for another corner), and `make crossings` runs every one at each crossing of section 2.8. `make layout` draws the column into build/layout. `make yield` runs the seeded mismatch samples of section 2.9 (about 80 minutes on 8 cores).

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
