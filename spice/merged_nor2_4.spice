* ==============================================================================
* merged_nor2_4.spice      Kit nor2_4 with merged fingers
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

.subckt merged_nor2_4 A B VGND VNB VPB VPWR Y
* 16 kit devices as 4
x0 VPWR A a_27_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.17125 pd=1.27 ps=1.5925 mult=4 m=4
x1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.111312 pd=0.92 ps=1.155 mult=4 m=4
x2 a_27_297 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.16875 as=0.135 pd=1.5875 ps=1.27 mult=4 m=4
x3 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.108063 as=0.08775 pd=1.145 ps=0.92 mult=4 m=4
cw0 A B 6.252e-17
cw1 A VGND 9.266e-17
cw2 A VNB 2.5702e-16
cw3 A VPB 1.2004e-16
cw4 A VPWR 8.257e-17
cw5 A Y 1.6535e-16
cw6 A a_27_297 2.0816e-16
cw7 B VGND 6.428e-17
cw8 B VNB 2.4466e-16
cw9 B VPB 1.207e-16
cw10 B VPWR 3.331e-17
cw11 B Y 3.6112e-16
cw12 B a_27_297 5.946e-17
cw13 VGND VNB 5.1985e-16
cw14 VGND VPB 7.43e-18
cw15 VGND VPWR 8.158e-17
cw16 VGND Y 5.6427e-16
cw17 VGND a_27_297 1.272e-17
cw18 VNB VPB 8.7055e-16
cw19 VNB VPWR 3.8895e-16
cw20 VNB Y 7.873e-17
cw21 VNB a_27_297 5.611e-17
cw22 VPB VPWR 9.228e-17
cw23 VPB Y 2.331e-17
cw24 VPB a_27_297 3.172e-17
cw25 VPWR Y 2.992e-17
cw26 VPWR a_27_297 6.0186e-16
cw27 Y a_27_297 2.5441e-16
.ends
