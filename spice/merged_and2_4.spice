* ==============================================================================
* merged_and2_4.spice      Kit and2_4 with merged fingers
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

.subckt merged_and2_4 A B VGND VNB VPB VPWR X
* 12 kit devices as 6
x0 VPWR B a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.1775 as=0.14 pd=1.355 ps=1.28
x1 a_27_47 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.14 as=0.265 pd=1.28 ps=2.53
x2 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.126345 pd=0.93 ps=1.20125 mult=4 m=4
x3 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.185625 as=0.14 pd=1.62125 ps=1.28 mult=4 m=4
x4 VGND B a_110_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.13813 as=0.06825 pd=1.075 ps=0.86
x5 a_110_47 A a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.06825 as=0.17225 pd=0.86 ps=1.83
cw0 A B 9.218e-17
cw1 A VGND 1.426e-17
cw2 A VNB 1.1191e-16
cw3 A VPB 3.695e-17
cw4 A VPWR 4.77e-17
cw5 A a_27_47 6.091e-17
cw6 B VGND 1.631e-17
cw7 B VNB 5.805e-17
cw8 B VPB 2.718e-17
cw9 B VPWR 2.062e-17
cw10 B X 1.14e-18
cw11 B a_27_47 1.561e-16
cw12 VGND VNB 3.9013e-16
cw13 VGND VPB 5.7e-18
cw14 VGND VPWR 6.652e-17
cw15 VGND X 1.9136e-16
cw16 VGND a_110_47 5.12e-18
cw17 VGND a_27_47 1.9806e-16
cw18 VNB VPB 6.9336e-16
cw19 VNB VPWR 3.5342e-16
cw20 VNB X 6.636e-17
cw21 VNB a_27_47 2.982e-16
cw22 VPB VPWR 8.095e-17
cw23 VPB X 1.277e-17
cw24 VPB a_27_47 1.3414e-16
cw25 VPWR X 3.2642e-16
cw26 VPWR a_27_47 2.5315e-16
cw27 X a_27_47 3.8707e-16
cw28 a_110_47 a_27_47 7.69e-18
.ends
