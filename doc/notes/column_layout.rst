.. ==============================================================================
.. column_layout.rst    Drawn read column
.. ==============================================================================

Drawn read column
=================

The read column is drawn by layout/column.tcl in Magic from the kit's device generators (sky130_fd_pr__nfet_01v8 and pfet_01v8, gate contact on top, no guard ring) and the kit's own sky130_fd_sc_hd cells for the output latch. `make layout` writes build/layout/column.mag and column.gds. The figures below come from `signoff run signoff/column.toml` on the extracted layout (capacitance only), except where a row says otherwise. doc/column_layout.png is drawn from the same GDS by scripts/plot_layout.py.

1. Floorplan
------------

The column is one strip, 8.64 um wide and 87.6 um tall. The 16 bitcells sit on top, word 0 next to the periphery, with a tap row above word 3 and another above word 11. The periphery rows follow below the array.

Every row of devices has a gate channel above it and a source/drain channel below it, both of horizontal tracks, and nets whose spans do not overlap share a track. In the periphery the tracks are metal2 of minimum width (0.14 um), and a metal1 stub drops from every pad to the track of its net, where one via1 joins them. The generator's contact from each stripe to metal1 is placed at the end of the stripe nearest the tracks, so the stubs are short. Nets that join rows run on vertical metal3 risers, at least 0.63 um apart where they share rows, and a riser lands on a track with a via2 alone. The VSS riser runs at the right edge of the periphery, 1.4 um from the drain_hi riser, and the array's right VSS line joins it on the write row's VSS track. WBL, WBLB, RBL, VDDA and VSS cross the array on metal3 lines.

In the bitcell the write wordline, the q gates, the qb gates and the read wordline follow each other along one gate track of metal1, and q and qb each have one drain track. Two metal2 jumpers in the gaps beside the VDDA well join the drain and gate tracks of q and qb. Neighbouring stripes of one net (VDDA, VSS and the read stack's middle node) are joined by metal1 bars.

The periphery is ordered so that each inner net of the amplifier rises only through neighbouring rows. The rows are listed below, from the array down.

=========================== ============================================================ ==========
Row                         Devices                                                      Well
=========================== ============================================================ ==========
bitcell (16)                two write access devices, pull-down, two pull-ups,           VDDA
                            pull-down, read buffer, read access
array tap (2)               p-taps on both sides of the VDDA well and one well tap       VDDA
write                       write driver (xnt, xnb, xpb, xpt) and precharge (xmp)        VDDP
reference                   dummy read stack (2 + 2 fingers) and the sampling PMOS       VDD
cap_top, cap_bottom         matched MOS capacitors on RBL and REFN with dummies
cascode                     tail switch finger, cascode (2 fingers), tail switch finger
pair                        input pair in common centroid with two dummies
sense_n                     latch NMOS, one device of two fingers for each side
sense_p                     drain reset, output reset and latch PMOS of each side,       VDDP
                            mirrored
output latch                nor2_1, inv_1, tapvpwrvgnd_1, inv_1, nor2_1                  VDDP
=========================== ============================================================ ==========

The common source rises from the pair to the cascode row, and the tail stays inside that row. drain_hi and drain_lo rise from the pair through the latch NMOS to their reset devices, and hi_n and lo_n rise from the latch NMOS through the latch PMOS to the output latch. Each inverter of the output latch is placed with its input under the riser of its net, so hi_n and lo_n drop onto the input pins through a via stack and need no track in the latch. The two sides of the amplifier are mirrored about the middle of the latch, with lo_n at 2.9 um and hi_n at 4.74 um.

The bitcell pull-ups sit in one n-well strip on VDDA that runs through the array. The precharge and write driver share one VDDP well, the amplifier PMOS have a second and the output latch's kit cells a third, and the sampling PMOS of ref_sample has its own well on VDD. Wells that are not joined are at least 1.27 um apart. The substrate is tied to VSS only, with a p-tap in every NMOS row of the periphery except sense_n and on both sides of the VDDA well in every tap row of the array. The two tap rows keep every device of the array within the 15 um of the latch-up rule, and sense_n, which has no tap of its own, lies within that distance of the pair row's tap.

2. Matching
-----------

The input pair (xmin_hi on RBL, xmin_lo on REFN) is one generator device of four fingers, each w = 2 um and l = 0.5 um. The fingers are A B B A with a shared source stripe between A and B, so the stripes read drain_hi, source, drain_lo, source, drain_hi. A dummy finger of the same size on its own diffusion sits 0.27 um beyond each end, with gate, source and drain on VSS. LVS merges the two fingers of each side and drops the dummies.

The matched capacitors xcap_rbl and xcap_refn are split into two fingers of w = 1 um and l = 1.5 um each. They form a cross-coupled quad over two rows, with a dummy finger at each end of each row, as shown below (d is a dummy on VSS).

========== =================
Row        Fingers
========== =================
cap_top    d, RBL, REFN, d
cap_bottom d, REFN, RBL, d
========== =================

The wiring of the two inputs and of the two sides of the latch is matched as well. RBL carries the array's metal3 line, so the REFN riser goes on up into the array between the VDDA and VSS lines as a dummy line, which ends at word 15. The pair gives drain_hi two outer stripes and drain_lo one middle stripe, so the drain_lo tracks of the pair, sense_n and sense_p rows are drawn longer than their stripes need. The dummy line's end and these lengths were set from the extracted column, and they must be set again when the wiring of RBL, REFN or the drains moves.

3. Area and extraction
----------------------

The area and extraction figures of the sign-off run are given below.

============================================== ==================
Figure                                         Value
============================================== ==================
Column area (bounding box)                     757 um2
Array part with tap rows (8.64 x 39.4 um)      341 um2
Periphery part (8.64 x 48.2 um)                416 um2
Bitcell (8.63 x 2.29 um)                       19.8 um2
Plan budget                                    700 um2
Extracted wiring capacitance                   197 fF
Devices matched by netgen                      205, 43 ports
============================================== ==================

The column is 8 % over its plan budget. The bitcell's eight generator devices stand in one row, each with its own diffusion and contacts, which sets the width of the whole column. The periphery is nine rows of up to six devices, and its tracks take about as much height as its devices. A bitcell with shared diffusion would be needed to reach the budget.

The wiring capacitance of the amplifier's nets and of its inputs is listed in the following table. Each figure is the sum of every capacitor of build/extracted/column.spice that touches the net, from `signoff extract signoff/column.toml column`. The first floorplan is the one described in section 6, and the present one is the floorplan above.

===================== ================ =============
Net                   First floorplan  Present
===================== ================ =============
rbl                   21.5 fF          16.8 fF
refn                  10.8 fF          16.7 fF
xsense_drain_hi       12.0 fF          5.2 fF
xsense_drain_lo       10.0 fF          5.2 fF
hi_n                  9.7 fF           5.6 fF
lo_n                  9.6 fF           5.8 fF
xsense_tail           8.8 fF           3.1 fF
xsense_source         8.0 fF           3.7 fF
pre_n                 8.8 fF           2.8 fF
sae                   4.9 fF           7.3 fF
===================== ================ =============

C_REFN is within 0.3 % of C_RBL, drain_lo equals drain_hi within 0.1 fF, and lo_n is within 4 % of hi_n. The tail and the common source are below 4 fF. drain_hi, drain_lo, hi_n and lo_n stay between 5.1 and 5.8 fF. About 1.6 fF of hi_n and of lo_n is the gate poly of the latch devices and the inverter outside their channels, and another 1.6 fF is the coupling between hi_n and lo_n. SAE gained wiring, because it now runs from the reset devices past the latch NMOS and the pair down to the tail switch.

4. Column testbench
-------------------

The column_alone bench precharges the extracted column, reads word 0 (held, against 15 leaking cells) and then word 1 (discharging), with SAE 1 ns after the read wordline. Wordlines, PRE_N, SAE and WDATA come through kit buffers on a bench supply, VREF through 1 kOhm, and VCAS from a copy of the bias block's 1 um diode fed with 10 uA through a PMOS mirror. The bias block itself cannot be in this bench, because an analog configuration judges a row on the schematic as soon as its bench holds a block that is not drawn. The figures of the sign-off run are listed below. One run takes about 5.5 CPU-s.

========================== ====== ====== ====== ====== ======
Figure (extracted column)  tt     ss     ff     sf     fs
========================== ====== ====== ====== ====== ======
RBL difference at SAE, mV  1733   1267   1962   1602   1132
Held margin to REFN, mV    232    236    230    236    234
Falling margin to REFN, mV 1449   995    1669   1317   865
Read errors                0      0      0      0      0
========================== ====== ====== ====== ====== ======

The row bitline_difference (at least 120 mV) is met at every corner. The planted fault tests/faults/pair_finger_gate.patch ties the gate of the fourth pair finger to REFN, and LVS catches it.

5. Changing the amplifier or the output latch
---------------------------------------------

The device sizes are in the table at the top of layout/column.tcl. A change of width, length or finger count in sense_amp.spice or dout_latch.spice is one edit there. A new device needs a place in the sense_p, sense_n, cascode or pair row and its nets in that row's track lists, and a new kit cell of the output latch needs an entry in the latch's cell list with its pin offsets. The inverters must stay under the hi_n and lo_n risers, and the script stops if a pin and its riser part. It also reports tracks that meet and taps beside a stub, and `signoff extract signoff/column.toml column` checks the match in seconds. The summed capacitances of section 3 must then be read again, because the REFN dummy line and the drain_lo tracks are sized to them.

6. Failures met
---------------

The failures met while drawing the column are listed below with their cause and fix.

- The script's own grid helper was first named `snap`, which replaced Magic's command of that name. The kit's generators call `snap internal`, so the first device failed. The helper is now `on_grid`.
- Magic wrote a GDS whose top cell was the bitcell. Each new generator cell was loaded for drawing and the wrong cell was loaded back. The parent cell is now named explicitly.
- LVS refused the port labels, which lay on the bitcell's own wordline tracks. A label must sit on a shape of the top cell, so a small piece of metal is drawn under each label.
- The two pull-ups were 0.22 um apart in diffusion, because a pfet of l = 0.2 um is 0.05 um wider than the nfets. Their pitch is now 1.05 um.
- Magic's latch-up rule (LU.2) failed in the middle of the array. The VDDA well strip runs through the whole array, so a p-tap on one side of it does not reach the NMOS on the other. Every bitcell first got a p-tap on each side, and the taps now sit on both sides in the two tap rows.
- Pads of one net closer than the metal2 spacing (a stub next to a jumper, a landing next to a stub) and two landings of RBL or REFN 0.4 um apart gave spacing and notch errors. Such pads are now joined by metal of pad width, and the rows keep 0.5 um between their outer tracks.
- The via1 of the VDDA landing overlapped the stub vias beside it. VDDA now rises from the middle of a metal1 bar that joins the two pull-up sources.
- Two VDDP wells of the write and sense_p rows were less than 1.27 um apart. They are joined.
- LVS found four NMOS more in the schematic than in the layout. sense_amp.spice had gained the VCAS charge cancellation (xmcomp, xmcup, xmcdn_hi, xmcdn_lo) while the column was drawn. They were added to the cascode row, with the cascode in two fingers of 5 um. Later xmcomp grew from 7.0 to 7.5 um, which was one edit of the size table.
- The charge cancellation was later taken out of sense_amp.spice again (see the note on the VCAS kick). Its four devices were removed from the cascode row, whose VCAS track became shorter than the VCAS port label's old place, so the label was moved onto the track.
- The bench with the bias block was judged on the schematic, so the row failed although it was met. VCAS now comes from a bench-side diode (section 4).
- The first layout passed at 1487 um2, with every riser in a corridor to the right of the devices, which made the periphery 13.6 um wide. The risers now run over the device rows.
- With the taps moved out of the bitcell, the two VSS lines of the array met only through the substrate, which the LVS check refuses. A metal1 bar in every tap row joins them, and the right line comes down to the VSS track of the write row.
- A landing next to a stub via of the same net put two via1 cuts 0.01 um apart. Such a landing now uses the stub's via.
- The first floorplan that passed (775 um2) carried far more wiring on the amplifier's inner nets than the schematic's estimates, and the amplifier decided more slowly on the extracted column than on the schematic. Its rows ran write, sense_p, sense_n with the tail switch, output latch, cascode, pair, reference and capacitors. drain_hi, drain_lo and the tail therefore rose past the output latch and the cascode on metal3 risers 0.62 um apart, PRE_N ran down the whole periphery beside hi_n, every stripe carried metal1 over its full width, and every stub had a via1 at each end. RBL also carried twice the wiring of REFN. The rows were reordered as in section 1, the tail switch moved into the cascode row, each side of the latch NMOS became one device of two fingers, the periphery tracks became minimum-width metal2, and the REFN dummy line and the longer drain_lo tracks were added (section 2). The summed capacitances fell as listed in section 3.
- Metal1 tracks of minimum width left a notch between two pads of one net less than 0.46 um apart. Such pads are joined at pad height in metal1 as well as in metal2.
- A well tap 0.28 um from a via1 of its own net put two via1 cuts 0.02 um apart, and one 0.1 um away left a metal2 sliver. A tap now sits on a via of its net or at least 0.43 um from it, and the script checks this.
- The PRE_N port label stayed where the write row's PRE_N track ended before its riser moved, so LVS found PRE_N in two pieces. The label is now placed on the track.
