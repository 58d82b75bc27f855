* ==============================================================================
* row_decoder.spice    Static wordline decoder with ISO clamps
* ==============================================================================

* ------------------------------------------------------------------------------
* 2-to-4 predecoder
* ------------------------------------------------------------------------------
* Each output drives eight NAND3 inputs down the full height of the decoder.

.subckt predecoder y0 y1 y2 y3 a b vddp vss
xinv_a  a    vss vss vddp vddp a_n sky130_fd_sc_hd__inv_1
xinv_b  b    vss vss vddp vddp b_n sky130_fd_sc_hd__inv_1

xnand0  a_n  b_n  vss vss vddp vddp y0_n merged_nand2_2
xnand1  a    b_n  vss vss vddp vddp y1_n merged_nand2_2
xnand2  a_n  b    vss vss vddp vddp y2_n merged_nand2_2
xnand3  a    b    vss vss vddp vddp y3_n merged_nand2_2

* inv_4 for about 40 fF of NAND3 inputs and the line's wire
xout0   y0_n vss vss vddp vddp y0 merged_inv_4
xout1   y1_n vss vss vddp vddp y1 merged_inv_4
xout2   y2_n vss vss vddp vddp y2 merged_inv_4
xout3   y3_n vss vss vddp vddp y3 merged_inv_4

* estimated wire, 16 rows of predecode line
cwire0  y0   vss  10f
cwire1  y1   vss  10f
cwire2  y2   vss  10f
cwire3  y3   vss  10f
.ends

* ------------------------------------------------------------------------------
* Wordline driver
* ------------------------------------------------------------------------------
* The enable goes on pin A, the NAND3 input next to the output, because it
* arrives last. nand3_1 is enough for the 8 fF driver gate and halves the
* predecode line load and the device count of the 32 rows.

.subckt wordline_driver wl low high enable iso vddp vss
xnand  enable high low vss vss vddp vddp wl_n sky130_fd_sc_hd__nand3_1

* The PMOS is kept wide so the rise stays well inside 0.6 ns at ss even if the
* wordline wire turns out many times the estimate. WWL carries 32 access gates.
xmp  wl wl_n vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn  wl wl_n vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ISO is always-on and holds the line low while VDDP is collapsed or ramps.
* With the enable held low the driver is off, and what lifts the line is the
* VDDP ramp through the driver's drain junction and its lagging gate. 1 um
* keeps that under 50 mV with margin at ff, where 0.42 um let 19 mV through.
xclamp wl iso vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------

.subckt row_decoder rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ a0 a1 a2 a3 rwlen wwlen iso vddp vss

* predecode
xpre_lo pl0 pl1 pl2 pl3 a0 a1 vddp vss predecoder
xpre_hi ph0 ph1 ph2 ph3 a2 a3 vddp vss predecoder

* read wordlines
xrwl0   rwl0   pl0 ph0 rwlen iso vddp vss wordline_driver
xrwl1   rwl1   pl1 ph0 rwlen iso vddp vss wordline_driver
xrwl2   rwl2   pl2 ph0 rwlen iso vddp vss wordline_driver
xrwl3   rwl3   pl3 ph0 rwlen iso vddp vss wordline_driver
xrwl4   rwl4   pl0 ph1 rwlen iso vddp vss wordline_driver
xrwl5   rwl5   pl1 ph1 rwlen iso vddp vss wordline_driver
xrwl6   rwl6   pl2 ph1 rwlen iso vddp vss wordline_driver
xrwl7   rwl7   pl3 ph1 rwlen iso vddp vss wordline_driver
xrwl8   rwl8   pl0 ph2 rwlen iso vddp vss wordline_driver
xrwl9   rwl9   pl1 ph2 rwlen iso vddp vss wordline_driver
xrwl10  rwl10  pl2 ph2 rwlen iso vddp vss wordline_driver
xrwl11  rwl11  pl3 ph2 rwlen iso vddp vss wordline_driver
xrwl12  rwl12  pl0 ph3 rwlen iso vddp vss wordline_driver
xrwl13  rwl13  pl1 ph3 rwlen iso vddp vss wordline_driver
xrwl14  rwl14  pl2 ph3 rwlen iso vddp vss wordline_driver
xrwl15  rwl15  pl3 ph3 rwlen iso vddp vss wordline_driver

* write wordlines
xwwl0   wwl0   pl0 ph0 wwlen iso vddp vss wordline_driver
xwwl1   wwl1   pl1 ph0 wwlen iso vddp vss wordline_driver
xwwl2   wwl2   pl2 ph0 wwlen iso vddp vss wordline_driver
xwwl3   wwl3   pl3 ph0 wwlen iso vddp vss wordline_driver
xwwl4   wwl4   pl0 ph1 wwlen iso vddp vss wordline_driver
xwwl5   wwl5   pl1 ph1 wwlen iso vddp vss wordline_driver
xwwl6   wwl6   pl2 ph1 wwlen iso vddp vss wordline_driver
xwwl7   wwl7   pl3 ph1 wwlen iso vddp vss wordline_driver
xwwl8   wwl8   pl0 ph2 wwlen iso vddp vss wordline_driver
xwwl9   wwl9   pl1 ph2 wwlen iso vddp vss wordline_driver
xwwl10  wwl10  pl2 ph2 wwlen iso vddp vss wordline_driver
xwwl11  wwl11  pl3 ph2 wwlen iso vddp vss wordline_driver
xwwl12  wwl12  pl0 ph3 wwlen iso vddp vss wordline_driver
xwwl13  wwl13  pl1 ph3 wwlen iso vddp vss wordline_driver
xwwl14  wwl14  pl2 ph3 wwlen iso vddp vss wordline_driver
xwwl15  wwl15  pl3 ph3 wwlen iso vddp vss wordline_driver
.ends
