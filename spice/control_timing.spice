* ==============================================================================
* control_timing.spice    Clock buffer, cycle registers and wordline timing
* ==============================================================================

.subckt control_timing ra0 ra1 ra2 ra3 rwlen wwlen pre_n clkb rd wr_d dclk clk en we a0 a1 a2 a3
+ ready sleep peri_rst iso vddp vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* The first stage sits on VDD and is held by ISO, so the output stage's NMOS
* gate is at VDD and clkb stays low while VDDP ramps. The nand takes the place
* of clkbuf_8's first inverter, which keeps the clock delay.
xisn  iso             vss vss vdd  vdd  iso_n  sky130_fd_sc_hd__inv_1
xclkg clk iso_n       vss vss vdd  vdd  clkg_n merged_nand2_4
* clkinv_8 for 8 flop clocks, the replica pulse, the precharge gate, the sense
* delay and about 40 fF of wire
xclk  clkg_n          vss vss vddp vddp clkb   merged_clkinv_8

* ------------------------------------------------------------------------------
* Write-data clock
* ------------------------------------------------------------------------------

* DCLK rises with CLK in write cycles only, so the data registers hold through
* reads without clocking. The latch is open while CLK is low and holds the
* write qualify through the high phase. The gate has its own nand on VDD,
* so ISO holds DCLK low as it does CLKB, and it takes the same two stages as
* CLKB, because a nor2 second stage put DCLK 0.29 ns behind CLKB at ss and
* broke the 0.5 ns input hold.
xwrl  wr_d clkg_n     vss vss vddp vddp wr_l   sky130_fd_sc_hd__dlxtp_1
xdclg clk iso_n wr_l  vss vss vdd  vdd  dclk_n sky130_fd_sc_hd__nand3_2
* clkinv_4 for 16 flop clocks and about 20 fF of wire
xdclk dclk_n          vss vss vddp vddp dclk   sky130_fd_sc_hd__clkinv_4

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

* always-on, so the reset holds while VDDP ramps
xrstn peri_rst vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1
xrdq  clkb rd_d rst_n vss vss vddp vddp rd sky130_fd_sc_hd__dfrtp_1
xwrq  clkb wr_d rst_n vss vss vddp vddp wr sky130_fd_sc_hd__dfrtp_1

* address
xa0   clkb a0 vss vss vddp vddp ra0 sky130_fd_sc_hd__dfxtp_1
xa1   clkb a1 vss vss vddp vddp ra1 sky130_fd_sc_hd__dfxtp_1
xa2   clkb a2 vss vss vddp vddp ra2 sky130_fd_sc_hd__dfxtp_1
xa3   clkb a3 vss vss vddp vddp ra3 sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Replica reset pulse
* ------------------------------------------------------------------------------

* Both replica flops are returned to their idle state by a pulse after the
* falling edge, so each rising edge moves them exactly like an address bit.
* PERI_RST holds them there, and its NMOS in the a21oi keeps the reset low
* while VDDP ramps.
xrinv clkb        vss vss vddp vddp clkb_n    sky130_fd_sc_hd__inv_1
xrdl0 clkb        vss vss vddp vddp clkb_d0   sky130_fd_sc_hd__clkdlybuf4s50_1
xrdl1 clkb_d0     vss vss vddp vddp clkb_d1   sky130_fd_sc_hd__clkdlybuf4s50_1
xrpul clkb_n clkb_d1 peri_rst vss vss vddp vddp rep_rst_n sky130_fd_sc_hd__a21oi_1

* ------------------------------------------------------------------------------
* Replica predecode, falling line
* ------------------------------------------------------------------------------

* Copies the predecoder path through its input inverter: flop rise, inv_1,
* nand2_2, inv_4 and a line of eight nand3_1 inputs with its wire.
xfq   clkb vddp rep_rst_n vss vss vddp vddp fall_q sky130_fd_sc_hd__dfrtp_1
xfqn  fall_q           vss vss vddp vddp fall_q_n    sky130_fd_sc_hd__inv_1
xfqd  fall_q vddp      vss vss vddp vddp fall_dummy  merged_nand2_2
xfnd  fall_q_n vddp    vss vss vddp vddp fall_line_n merged_nand2_2
xfdr  fall_line_n      vss vss vddp vddp fall_line   merged_inv_4
* Eight nand3_1 C inputs, as on a predecode line. Their enable input A is
* low, as the decoder's is while the predecode settles, so the outputs stay
* high and add no Miller charge or switching energy that the real line lacks.
xfld  vss vddp fall_line vss vss vddp vddp fall_load merged_nand3_1_x8
* predecode line wire, as estimated in the decoder
cfw   fall_line vss 10f

* ------------------------------------------------------------------------------
* Replica predecode, rising line
* ------------------------------------------------------------------------------

* The same path with opposite edges, so the pull-ups and the nand2 stack are
* both covered at every process skew.
xrq   clkb vss rep_rst_n vss vss vddp vddp rise_q sky130_fd_sc_hd__dfstp_1
xrqn  rise_q           vss vss vddp vddp rise_q_n    sky130_fd_sc_hd__inv_1
xrqd  rise_q vddp      vss vss vddp vddp rise_dummy  merged_nand2_2
xrnd  rise_q_n vddp    vss vss vddp vddp rise_line_n merged_nand2_2
xrdr  rise_line_n      vss vss vddp vddp rise_line   merged_inv_4
xrld  vss vddp rise_line vss vss vddp vddp rise_load merged_nand3_1_x8
crw   rise_line vss 10f

* ------------------------------------------------------------------------------
* Wordline enables
* ------------------------------------------------------------------------------

* wlen waits for both replica lines, then a margin buffer
xrdone fall_line rise_line vss vss vddp vddp rep_done sky130_fd_sc_hd__and2b_1
xmarg  rep_done            vss vss vddp vddp wlen_raw sky130_fd_sc_hd__buf_1

* wlen falls with the clock, so no wordline outlives its address
xwl   wlen_raw clkb vss vss vddp vddp wlen  merged_and2_2
* and2_4 for 16 nand3_1 enable inputs and the decoder wire
xrwl  wlen rd       vss vss vddp vddp rwlen merged_and2_4
xwwl  wlen wr       vss vss vddp vddp wwlen merged_and2_4

* ISO pull-downs, gates on the always-on ISO. 4 um holds an and2_4 that is
* fully on to 139 mV at ff and 85 C, where 2 um leaves 300 mV.
xpdr  rwlen iso vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdw  wwlen iso vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

* Precharge runs while clkb is low and is held on in isolation.
* and2b_4 for 32 pmos gates and the column wire
xpre  iso clkb vss vss vddp vddp pre_n merged_and2b_4
.ends
