# wakesram

wakesram is a 16-word by 16-bit SRAM hard macro on SKY130 for per-queue state in an Ethernet line-card chip. The array holds 256 8T cells on their own supply VDDA, so it keeps its data while the periphery rail VDDP is switched off by a PMOS sleep header between packet bursts. A wake sequencer on the always-on supply VDD drives the header, the isolation clamps and READY. Each column is read by a single-ended NMOS-input dynamic latch whose clocked tail carries a biased NMOS device on VCAS, so its overdrive stays put while the read bitline falls. The latch compares the read bitline with REFN, a node that samples the external reference VREF through a copy of the precharge device and floats on a matched capacitance, so the latch's kickback is common-mode. The macro is built from nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells for 1.62 to 1.98 V, 0 to 85 C and a 50 MHz clock.

## 1. Block diagram

The blocks and their supplies are shown below.

```
 VDD (always-on)                  VDDP (gated)                                  VDDA (array)
 CLK, RESET_N, SLEEP
   --> wake_seq --HDR_N--> header --> VDDP
         |  ISO, PERI_RST, BIAS_EN, BOOST
         +--> READY
 CLK --> control (clock buffer on VDDP) --RWLEN, WWLEN--> row_decoder --RWL[15:0], WWL[15:0]--> column x16 --> iso_out x16 --> DOUT[15:0]
 EN, WE, ADDR, DIN --> |  PRE_N, WD[15:0]                (16 bitcells, precharge, ref_sample,
                       +--> sae_delay --SAE-------------> write_driver, sense_amp, dout_latch)
 IBIAS --> bias --VCAS--> sense_amp x16, sae_delay
 VREF -------------------> ref_sample x16
```

## 2. Results

The figures below come from `signoff sim signoff/wakesram.toml BENCH --corner CORNER` on the schematic (every block as transistors, estimated wire loads, no layout). The column is not drawn yet, so no figure comes from an extracted layout. Corners are those of the specification: tt (1.80 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 85 C), sf (1.62 V, 0 C) and fs (1.62 V, 85 C).

RESULTS_TABLE

Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI prints.

## 3. Set-up and use

The project needs the machine's EDA tools on PATH (ngspice, Yosys with read_slang, Icarus Verilog), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all set-up on a fresh machine:

| Command | Does |
|---------|------|
| `make macro` | builds the sequencer netlist and runs the main job, the whole-macro bench at tt |
| `bash .ci/run` | installs what the tests use, builds, runs pytest and then `signoff run signoff/wakesram.toml` |

`make blocks` runs every block testbench once at tt (set `CORNER=ss` for another corner).

## 4. Layout of the project

| Path | Holds |
|------|-------|
| spice/ | one SPICE subcircuit per block. column.spice and wakesram.spice are written by scripts/write_netlists.py |
| rtl/ | the wake sequencer in SystemVerilog and its Yosys script |
| benches/ | the sign-off benches (macro, column, sense_offset, retention) |
| benches/blocks/ | block testbenches, run with `signoff sim benches/blocks/NAME.toml BENCH` |
| scripts/ | the sequencer build, the netlist writer and the read-back measurement (readback.py) |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review findings and design notes |
