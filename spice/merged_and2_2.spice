* ==============================================================================
* merged_and2_2.spice      Kit and2_2 with merged fingers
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

.subckt merged_and2_2 A B VGND VNB VPB VPWR X
* 8 kit devices as 6
x0 X a_61_75 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.195 as=0.273275 pd=1.39 ps=2.075 mult=2 m=2
x1 VPWR B a_61_75 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.16655 as=0.0567 pd=1.39 ps=0.69
x2 VGND B a_147_75 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1118 as=0.0567 pd=1.04 ps=0.69
x3 X a_61_75 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.12675 as=0.1794 pd=1.04 ps=1.55 mult=2 m=2
x4 a_61_75 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 as=0.1176 pd=0.69 ps=1.4
x5 a_147_75 A a_61_75 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 as=0.1176 pd=0.69 ps=1.4
cw0 A B 9.658e-17
cw1 A VGND 1.79e-17
cw2 A VNB 1.4359e-16
cw3 A VPB 8.239e-17
cw4 A VPWR 4.362e-17
cw5 A a_61_75 8.586e-17
cw6 B VGND 1.324e-17
cw7 B VNB 7.784e-17
cw8 B VPB 6.425e-17
cw9 B VPWR 1.438e-17
cw10 B X 2.8e-18
cw11 B a_61_75 1.42e-16
cw12 VGND VNB 3.8442e-16
cw13 VGND VPB 9.5e-18
cw14 VGND VPWR 7.134e-17
cw15 VGND X 1.5319e-16
cw16 VGND a_147_75 5.11e-18
cw17 VGND a_61_75 1.308e-16
cw18 VNB VPB 6.0476e-16
cw19 VNB VPWR 3.3413e-16
cw20 VNB X 2.52e-17
cw21 VNB a_61_75 1.9696e-16
cw22 VPB VPWR 1.044e-16
cw23 VPB X 6.83e-18
cw24 VPB a_61_75 8.705e-17
cw25 VPWR X 1.9466e-16
cw26 VPWR a_61_75 1.6377e-16
cw27 X a_61_75 1.5043e-16
cw28 a_147_75 a_61_75 6.57e-18
.ends
