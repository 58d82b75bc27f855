* ==============================================================================
* control.spice    Clock buffer, input registers and wordline timing
* ==============================================================================

.subckt control ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ rwlen wwlen pre_n clkb rd clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ready sleep peri_rst iso vddp vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* clkbuf_8 for 24 flop clocks, the replica pulse, the sense delay and about
* 40 fF of wire
xclk  clk vss vss vddp vddp clkb sky130_fd_sc_hd__clkbuf_8

* ------------------------------------------------------------------------------
* Access qualify
* ------------------------------------------------------------------------------

* An access counts only with ready high and sleep low at the same edge.
xacc  sleep en ready vss vss vddp vddp acc  sky130_fd_sc_hd__and3b_1
xrdd  we acc         vss vss vddp vddp rd_d sky130_fd_sc_hd__and2b_1
xwrd  acc we         vss vss vddp vddp wr_d sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------------------
* Cycle registers
* ------------------------------------------------------------------------------

xrstn peri_rst vss vss vddp vddp rst_n sky130_fd_sc_hd__inv_1
xrdq  clkb rd_d rst_n vss vss vddp vddp rd sky130_fd_sc_hd__dfrtp_1
xwrq  clkb wr_d rst_n vss vss vddp vddp wr sky130_fd_sc_hd__dfrtp_1

* address
xa0   clkb a0 vss vss vddp vddp ra0 sky130_fd_sc_hd__dfxtp_1
xa1   clkb a1 vss vss vddp vddp ra1 sky130_fd_sc_hd__dfxtp_1
xa2   clkb a2 vss vss vddp vddp ra2 sky130_fd_sc_hd__dfxtp_1
xa3   clkb a3 vss vss vddp vddp ra3 sky130_fd_sc_hd__dfxtp_1

* write data, loaded on writes only so it holds through reads
xd0   clkb d0  wr_d vss vss vddp vddp wd0  sky130_fd_sc_hd__edfxtp_1
xd1   clkb d1  wr_d vss vss vddp vddp wd1  sky130_fd_sc_hd__edfxtp_1
xd2   clkb d2  wr_d vss vss vddp vddp wd2  sky130_fd_sc_hd__edfxtp_1
xd3   clkb d3  wr_d vss vss vddp vddp wd3  sky130_fd_sc_hd__edfxtp_1
xd4   clkb d4  wr_d vss vss vddp vddp wd4  sky130_fd_sc_hd__edfxtp_1
xd5   clkb d5  wr_d vss vss vddp vddp wd5  sky130_fd_sc_hd__edfxtp_1
xd6   clkb d6  wr_d vss vss vddp vddp wd6  sky130_fd_sc_hd__edfxtp_1
xd7   clkb d7  wr_d vss vss vddp vddp wd7  sky130_fd_sc_hd__edfxtp_1
xd8   clkb d8  wr_d vss vss vddp vddp wd8  sky130_fd_sc_hd__edfxtp_1
xd9   clkb d9  wr_d vss vss vddp vddp wd9  sky130_fd_sc_hd__edfxtp_1
xd10  clkb d10 wr_d vss vss vddp vddp wd10 sky130_fd_sc_hd__edfxtp_1
xd11  clkb d11 wr_d vss vss vddp vddp wd11 sky130_fd_sc_hd__edfxtp_1
xd12  clkb d12 wr_d vss vss vddp vddp wd12 sky130_fd_sc_hd__edfxtp_1
xd13  clkb d13 wr_d vss vss vddp vddp wd13 sky130_fd_sc_hd__edfxtp_1
xd14  clkb d14 wr_d vss vss vddp vddp wd14 sky130_fd_sc_hd__edfxtp_1
xd15  clkb d15 wr_d vss vss vddp vddp wd15 sky130_fd_sc_hd__edfxtp_1

* ------------------------------------------------------------------------------
* Replica reset pulse
* ------------------------------------------------------------------------------

* Both replica flops are returned to their idle state by a pulse after the
* falling edge, so each rising edge moves them exactly like an address bit.
xrinv clkb        vss vss vddp vddp clkb_n    sky130_fd_sc_hd__inv_1
xrdl0 clkb        vss vss vddp vddp clkb_d0   sky130_fd_sc_hd__clkdlybuf4s50_1
xrdl1 clkb_d0     vss vss vddp vddp clkb_d1   sky130_fd_sc_hd__clkdlybuf4s50_1
xrpul clkb_n clkb_d1 vss vss vddp vddp rep_rst_n sky130_fd_sc_hd__nand2_1

* ------------------------------------------------------------------------------
* Replica predecode, falling line
* ------------------------------------------------------------------------------

* Copies the predecoder path through its input inverter: flop rise, inv_1,
* nand2_2, inv_4 and a line of eight nand3_2 inputs with its wire.
xfq   clkb vddp rep_rst_n vss vss vddp vddp fall_q sky130_fd_sc_hd__dfrtp_1
xfqn  fall_q           vss vss vddp vddp fall_q_n    sky130_fd_sc_hd__inv_1
xfqd  fall_q vddp      vss vss vddp vddp fall_dummy  sky130_fd_sc_hd__nand2_2
xfnd  fall_q_n vddp    vss vss vddp vddp fall_line_n sky130_fd_sc_hd__nand2_2
xfdr  fall_line_n      vss vss vddp vddp fall_line   sky130_fd_sc_hd__inv_4
xfl0  vddp vddp fall_line vss vss vddp vddp fall_l0 sky130_fd_sc_hd__nand3_2
xfl1  vddp vddp fall_line vss vss vddp vddp fall_l1 sky130_fd_sc_hd__nand3_2
xfl2  vddp vddp fall_line vss vss vddp vddp fall_l2 sky130_fd_sc_hd__nand3_2
xfl3  vddp vddp fall_line vss vss vddp vddp fall_l3 sky130_fd_sc_hd__nand3_2
xfl4  vddp vddp fall_line vss vss vddp vddp fall_l4 sky130_fd_sc_hd__nand3_2
xfl5  vddp vddp fall_line vss vss vddp vddp fall_l5 sky130_fd_sc_hd__nand3_2
xfl6  vddp vddp fall_line vss vss vddp vddp fall_l6 sky130_fd_sc_hd__nand3_2
xfl7  vddp vddp fall_line vss vss vddp vddp fall_l7 sky130_fd_sc_hd__nand3_2
* predecode line wire, as estimated in the decoder
cfw   fall_line vss 10f

* ------------------------------------------------------------------------------
* Replica predecode, rising line
* ------------------------------------------------------------------------------

* The same path with opposite edges, so the pull-ups and the nand2 stack are
* both covered at every process skew.
xrq   clkb vss rep_rst_n vss vss vddp vddp rise_q sky130_fd_sc_hd__dfstp_1
xrqn  rise_q           vss vss vddp vddp rise_q_n    sky130_fd_sc_hd__inv_1
xrqd  rise_q vddp      vss vss vddp vddp rise_dummy  sky130_fd_sc_hd__nand2_2
xrnd  rise_q_n vddp    vss vss vddp vddp rise_line_n sky130_fd_sc_hd__nand2_2
xrdr  rise_line_n      vss vss vddp vddp rise_line   sky130_fd_sc_hd__inv_4
xrl0  vddp vddp rise_line vss vss vddp vddp rise_l0 sky130_fd_sc_hd__nand3_2
xrl1  vddp vddp rise_line vss vss vddp vddp rise_l1 sky130_fd_sc_hd__nand3_2
xrl2  vddp vddp rise_line vss vss vddp vddp rise_l2 sky130_fd_sc_hd__nand3_2
xrl3  vddp vddp rise_line vss vss vddp vddp rise_l3 sky130_fd_sc_hd__nand3_2
xrl4  vddp vddp rise_line vss vss vddp vddp rise_l4 sky130_fd_sc_hd__nand3_2
xrl5  vddp vddp rise_line vss vss vddp vddp rise_l5 sky130_fd_sc_hd__nand3_2
xrl6  vddp vddp rise_line vss vss vddp vddp rise_l6 sky130_fd_sc_hd__nand3_2
xrl7  vddp vddp rise_line vss vss vddp vddp rise_l7 sky130_fd_sc_hd__nand3_2
crw   rise_line vss 10f

* ------------------------------------------------------------------------------
* Wordline enables
* ------------------------------------------------------------------------------

* wlen waits for both replica lines, then a margin buffer
xrdone fall_line rise_line vss vss vddp vddp rep_done sky130_fd_sc_hd__and2b_1
xmarg  rep_done            vss vss vddp vddp wlen_raw sky130_fd_sc_hd__buf_1

* wlen falls with the clock, so no wordline outlives its address
xwl   wlen_raw clkb vss vss vddp vddp wlen  sky130_fd_sc_hd__and2_2
* and2_4 for 16 nand3_2 enable inputs and the decoder wire
xrwl  wlen rd       vss vss vddp vddp rwlen sky130_fd_sc_hd__and2_4
xwwl  wlen wr       vss vss vddp vddp wwlen sky130_fd_sc_hd__and2_4

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

* Precharge runs while clkb is low and is held on in isolation.
* and2b_4 for 32 pmos gates and the column wire
xpre  iso clkb vss vss vddp vddp pre_n sky130_fd_sc_hd__and2b_4
.ends
