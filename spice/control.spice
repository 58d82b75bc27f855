* ==============================================================================
* control.spice    Access control with the write-data registers
* ==============================================================================

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The write-data registers sit apart from the timing part, so the column
* testbench can hold the real timing with one data register.

.subckt control ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ rwlen wwlen pre_n clkb rd clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ready sleep peri_rst iso vddp vdd vss
xtiming ra0 ra1 ra2 ra3 rwlen wwlen pre_n clkb rd wr_d dclk clk en we a0 a1 a2 a3
+ ready sleep peri_rst iso vddp vdd vss control_timing

* write data, clocked and loaded in write cycles only, so it holds through
* reads
xd0   dclk d0  wr_d vss vss vddp vddp wd0  sky130_fd_sc_hd__edfxtp_1
xd1   dclk d1  wr_d vss vss vddp vddp wd1  sky130_fd_sc_hd__edfxtp_1
xd2   dclk d2  wr_d vss vss vddp vddp wd2  sky130_fd_sc_hd__edfxtp_1
xd3   dclk d3  wr_d vss vss vddp vddp wd3  sky130_fd_sc_hd__edfxtp_1
xd4   dclk d4  wr_d vss vss vddp vddp wd4  sky130_fd_sc_hd__edfxtp_1
xd5   dclk d5  wr_d vss vss vddp vddp wd5  sky130_fd_sc_hd__edfxtp_1
xd6   dclk d6  wr_d vss vss vddp vddp wd6  sky130_fd_sc_hd__edfxtp_1
xd7   dclk d7  wr_d vss vss vddp vddp wd7  sky130_fd_sc_hd__edfxtp_1
xd8   dclk d8  wr_d vss vss vddp vddp wd8  sky130_fd_sc_hd__edfxtp_1
xd9   dclk d9  wr_d vss vss vddp vddp wd9  sky130_fd_sc_hd__edfxtp_1
xd10  dclk d10 wr_d vss vss vddp vddp wd10 sky130_fd_sc_hd__edfxtp_1
xd11  dclk d11 wr_d vss vss vddp vddp wd11 sky130_fd_sc_hd__edfxtp_1
xd12  dclk d12 wr_d vss vss vddp vddp wd12 sky130_fd_sc_hd__edfxtp_1
xd13  dclk d13 wr_d vss vss vddp vddp wd13 sky130_fd_sc_hd__edfxtp_1
xd14  dclk d14 wr_d vss vss vddp vddp wd14 sky130_fd_sc_hd__edfxtp_1
xd15  dclk d15 wr_d vss vss vddp vddp wd15 sky130_fd_sc_hd__edfxtp_1

* estimated wire of the write-data clock along 16 columns
cw_dclk dclk vss 20f
.ends
