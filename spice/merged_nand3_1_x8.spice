* ==============================================================================
* merged_nand3_1_x8.spice  8 kit nand3_1 with joined outputs
* ==============================================================================
* Written by scripts/merge_fingers.py from the kit's layout of the cell, as
* extracted by `signoff extract`. Edit the script, not this file.

* Each group of fingers with the same gate, bulk, size and pair of diffusion
* nets is one finger with the multiplier m, so the simulator evaluates one
* device where the layout holds each finger. The kit's models scale the
* corner threshold shift with the width of a device, so the fingers keep their
* own width rather than becoming one wide device, and mult gives the group
* the mismatch of its whole area. Each merged finger carries the mean
* junction areas and perimeters of its group, so the group's junctions add up
* to the drawn ones, and the wiring capacitors are kept as extracted.

* The 8 copies have their outputs joined. They switch together, so no
* current flows in the join, and one device of each kind with the multiplier
* 8 stands for 8. Every wiring capacitor is 8 times the drawn one.

.subckt merged_nand3_1_x8 A B C VGND VNB VPB VPWR Y
* 48 kit devices as 6
x0 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.165 as=0.135 pd=1.33 ps=1.27 mult=8 m=8
x1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.165 pd=2.52 ps=1.33 mult=8 m=8
x2 a_193_47 B a_109_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.10725 as=0.08775 pd=0.98 ps=0.92 mult=8 m=8
x3 Y A a_193_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.10725 pd=1.82 ps=0.98 mult=8 m=8
x4 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52 mult=8 m=8
x5 a_109_47 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.169 pd=0.92 ps=1.82 mult=8 m=8
cw0 A B 6.5824e-16
cw1 A VGND 8.016e-17
cw2 A VNB 8.7536e-16
cw3 A VPB 2.9464e-16
cw4 A VPWR 1.4872e-16
cw5 A Y 7.2744e-16
cw6 B C 4.0768e-16
cw7 B VGND 9.272e-17
cw8 B VNB 5.1408e-16
cw9 B VPB 2.1424e-16
cw10 B VPWR 1.5536e-16
cw11 B Y 1.19208e-15
cw12 B a_193_47 2.776e-17
cw13 C VGND 3.4152e-16
cw14 C VNB 9.8592e-16
cw15 C VPB 2.9856e-16
cw16 C VPWR 3.6016e-16
cw17 C Y 5.7904e-16
cw18 VGND VNB 2.0996e-15
cw19 VGND VPB 4.152e-17
cw20 VGND VPWR 3.3288e-16
cw21 VGND Y 1.44544e-15
cw22 VGND a_109_47 8.08e-18
cw23 VGND a_193_47 1.216e-17
cw24 VNB VPB 3.42056e-15
cw25 VNB VPWR 1.93216e-15
cw26 VNB Y 6.5312e-16
cw27 VPB VPWR 4.4688e-16
cw28 VPB Y 1.3264e-16
cw29 VPWR Y 2.5368e-15
cw30 Y a_109_47 8.664e-17
cw31 Y a_193_47 9.376e-17
.ends
