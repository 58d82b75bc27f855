* ==============================================================================
* macro_fixture.inc    Supplies, references, macro and output loads
* ==============================================================================
* Shared by the macro and retention benches. The macro's inputs are driven
* from the separate bench supply, so only its own current is counted.

vvdd   vdd   0 {vdd}
vvdda  vdda  0 {vdda}
vbench bench 0 {vdd}

* VREF 250 mV below VDD, through the reference buffer's output resistance
vvref  vref_src 0 {vdd - 0.25}
rvref  vref_src vref 1k

* IBIAS from a bench mirror, its current measured by vibias
iref   pgate 0 10u
xmref  pgate  pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc  ib_src pgate bench bench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ib_src ibias 0

* ==============================================================================
* Macro
* ==============================================================================
.include spice/wakesram.spice

* Blocks that hold kit cells, included here so that their kit cells are
* simulated as drawn
.include spice/control.spice
.include spice/control_timing.spice
.include spice/row_decoder.spice
.include spice/sae_delay.spice
.include build/spice/wake_seq.spice

xdut clk reset_n sleep ready en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ibias vref vdd vdda 0 wakesram

* ==============================================================================
* Output loads
* ==============================================================================
* An inv_1 stands for the chip's capture flop (about the same pin capacitance),
* with 5 fF of wire. A flop per output would add 384 kit devices, and every
* kit device adds set-up time and memory to each macro run.
xload0  dout0  0 0 bench bench cq0  sky130_fd_sc_hd__inv_1
xload1  dout1  0 0 bench bench cq1  sky130_fd_sc_hd__inv_1
xload2  dout2  0 0 bench bench cq2  sky130_fd_sc_hd__inv_1
xload3  dout3  0 0 bench bench cq3  sky130_fd_sc_hd__inv_1
xload4  dout4  0 0 bench bench cq4  sky130_fd_sc_hd__inv_1
xload5  dout5  0 0 bench bench cq5  sky130_fd_sc_hd__inv_1
xload6  dout6  0 0 bench bench cq6  sky130_fd_sc_hd__inv_1
xload7  dout7  0 0 bench bench cq7  sky130_fd_sc_hd__inv_1
xload8  dout8  0 0 bench bench cq8  sky130_fd_sc_hd__inv_1
xload9  dout9  0 0 bench bench cq9  sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 bench bench cq10 sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 bench bench cq11 sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 bench bench cq12 sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 bench bench cq13 sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 bench bench cq14 sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 bench bench cq15 sky130_fd_sc_hd__inv_1
cw_dout0  dout0  0 5f
cw_dout1  dout1  0 5f
cw_dout2  dout2  0 5f
cw_dout3  dout3  0 5f
cw_dout4  dout4  0 5f
cw_dout5  dout5  0 5f
cw_dout6  dout6  0 5f
cw_dout7  dout7  0 5f
cw_dout8  dout8  0 5f
cw_dout9  dout9  0 5f
cw_dout10 dout10 0 5f
cw_dout11 dout11 0 5f
cw_dout12 dout12 0 5f
cw_dout13 dout13 0 5f
cw_dout14 dout14 0 5f
cw_dout15 dout15 0 5f
xrdy   ready 0 0 bench bench ready_load sky130_fd_sc_hd__buf_1
