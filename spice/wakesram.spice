* ==============================================================================
* wakesram.spice   16 x 16 8T SRAM macro, power-gated periphery
* ==============================================================================
* Written by scripts/write_netlists.py. Edit the script, not this file.

.subckt wakesram
+ clk reset_n sleep ready en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5
+ d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dout0 dout1 dout2 dout3 dout4 dout5
+ dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 ibias vref vdd vdda vss

* ------------------------------------------------------------------------------
* Always-on domain
* ------------------------------------------------------------------------------
xseq     clk reset_n sleep seq_ready hdr_n seq_iso seq_rst bias_en boost vdd vss wake_seq

* buf_4 for 32 wordline clamps, 16 output gates and the PRE_N gate
xbuf_iso seq_iso   vss vss vdd vdd iso      merged_buf_4
xbuf_rst seq_rst   vss vss vdd vdd peri_rst merged_buf_2
xbuf_rdy seq_ready vss vss vdd vdd ready    merged_buf_2

xhdr     vddp hdr_n vdd vss header

* ------------------------------------------------------------------------------
* Gated periphery
* ------------------------------------------------------------------------------
xctl
+ ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11
+ wd12 wd13 wd14 wd15 rwlen wwlen pre_n clkb rd clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ready sleep peri_rst iso vddp vdd vss control
xrow
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ ra0 ra1 ra2 ra3 rwlen wwlen iso vddp vss row_decoder
xbias    vcas vdly vdlyp ibias bias_en boost vddp vss bias
xsae     sae clkb rd vdly vdlyp vddp vss sae_delay

* VDDP decoupling, 12 x 50 um2 of gate for about 5 pF
xcap0    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap1    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap2    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap3    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap4    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap5    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap6    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap7    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap8    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap9    vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap10   vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap11   vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire across 16 columns
cw_vddp  vddp  vss 1p
cw_vref  vref  vss 30f
cw_vcas  vcas  vss 30f
cw_pre   pre_n vss 40f
cw_sae   sae   vss 40f
cw_clkb  clkb  vss 30f
cw_iso   iso   vss 40f

* ------------------------------------------------------------------------------
* Columns and output isolation
* ------------------------------------------------------------------------------
xcol0
+ q0 qb0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd0 pre_n sae vcas vref vddp vdda vdd vss column
xcol1
+ q1 qb1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd1 pre_n sae vcas vref vddp vdda vdd vss column
xcol2
+ q2 qb2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd2 pre_n sae vcas vref vddp vdda vdd vss column
xcol3
+ q3 qb3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd3 pre_n sae vcas vref vddp vdda vdd vss column
xcol4
+ q4 qb4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd4 pre_n sae vcas vref vddp vdda vdd vss column
xcol5
+ q5 qb5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd5 pre_n sae vcas vref vddp vdda vdd vss column
xcol6
+ q6 qb6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd6 pre_n sae vcas vref vddp vdda vdd vss column
xcol7
+ q7 qb7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd7 pre_n sae vcas vref vddp vdda vdd vss column
xcol8
+ q8 qb8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd8 pre_n sae vcas vref vddp vdda vdd vss column
xcol9
+ q9 qb9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd9 pre_n sae vcas vref vddp vdda vdd vss column
xcol10
+ q10 qb10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd10 pre_n sae vcas vref vddp vdda vdd vss column
xcol11
+ q11 qb11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd11 pre_n sae vcas vref vddp vdda vdd vss column
xcol12
+ q12 qb12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd12 pre_n sae vcas vref vddp vdda vdd vss column
xcol13
+ q13 qb13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd13 pre_n sae vcas vref vddp vdda vdd vss column
xcol14
+ q14 qb14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd14 pre_n sae vcas vref vddp vdda vdd vss column
xcol15
+ q15 qb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wd15 pre_n sae vcas vref vddp vdda vdd vss column

xiso0    dout0  qb0  iso vdd vss iso_out
xiso1    dout1  qb1  iso vdd vss iso_out
xiso2    dout2  qb2  iso vdd vss iso_out
xiso3    dout3  qb3  iso vdd vss iso_out
xiso4    dout4  qb4  iso vdd vss iso_out
xiso5    dout5  qb5  iso vdd vss iso_out
xiso6    dout6  qb6  iso vdd vss iso_out
xiso7    dout7  qb7  iso vdd vss iso_out
xiso8    dout8  qb8  iso vdd vss iso_out
xiso9    dout9  qb9  iso vdd vss iso_out
xiso10   dout10 qb10 iso vdd vss iso_out
xiso11   dout11 qb11 iso vdd vss iso_out
xiso12   dout12 qb12 iso vdd vss iso_out
xiso13   dout13 qb13 iso vdd vss iso_out
xiso14   dout14 qb14 iso vdd vss iso_out
xiso15   dout15 qb15 iso vdd vss iso_out
.ends
