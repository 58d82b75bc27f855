* ==============================================================================
* merged_nand2_4.spice     Kit nand2_4 with merged fingers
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

.subckt merged_nand2_4 A B VGND VNB VPB VPWR Y
* 16 kit devices as 4
x0 a_27_47 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.108063 as=0.08775 pd=1.145 ps=0.92 mult=4 m=4
x1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.16625 pd=1.27 ps=1.5825 mult=4 m=4
x2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.16625 as=0.135 pd=1.5825 ps=1.27 mult=4 m=4
x3 a_27_47 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.108063 as=0.08775 pd=1.145 ps=0.92 mult=4 m=4
cw0 A B 5.096e-17
cw1 A VGND 4.362e-17
cw2 A VNB 2.6313e-16
cw3 A VPB 1.2775e-16
cw4 A VPWR 9.693e-17
cw5 A Y 2.6435e-16
cw6 A a_27_47 6.635e-17
cw7 B VGND 6.573e-17
cw8 B VNB 2.8407e-16
cw9 B VPB 1.3391e-16
cw10 B VPWR 1.0623e-16
cw11 B Y 2.001e-16
cw12 B a_27_47 2.0372e-16
cw13 VGND VNB 4.7681e-16
cw14 VGND VPB 9.06e-18
cw15 VGND VPWR 8.405e-17
cw16 VGND Y 2.468e-17
cw17 VGND a_27_47 4.819e-16
cw18 VNB VPB 8.7055e-16
cw19 VNB VPWR 4.3892e-16
cw20 VNB Y 2.901e-17
cw21 VNB a_27_47 6.603e-17
cw22 VPB VPWR 1.3249e-16
cw23 VPB Y 1.985e-17
cw24 VPWR Y 7.3087e-16
cw25 VPWR a_27_47 7.21e-18
cw26 Y a_27_47 1.7572e-16
.ends
