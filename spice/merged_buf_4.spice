* ==============================================================================
* merged_buf_4.spice       Kit buf_4 with merged fingers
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

.subckt merged_buf_4 A VGND VNB VPB VPWR X
* 10 kit devices as 4
x0 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.16625 as=0.135 pd=1.5825 ps=1.27 mult=4 m=4
x1 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.108063 pd=0.92 ps=1.145 mult=4 m=4
x2 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52
x3 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.169 pd=0.92 ps=1.82
cw0 A VGND 1.94e-17
cw1 A VNB 1.0661e-16
cw2 A VPB 3.609e-17
cw3 A VPWR 1.843e-17
cw4 A X 1.45e-18
cw5 A a_27_47 1.7157e-16
cw6 VGND VNB 3.7171e-16
cw7 VGND VPB 9.95e-18
cw8 VGND VPWR 7.213e-17
cw9 VGND X 2.3387e-16
cw10 VGND a_27_47 1.6941e-16
cw11 VNB VPB 6.0476e-16
cw12 VNB VPWR 3.1371e-16
cw13 VNB X 2.608e-17
cw14 VNB a_27_47 3.2284e-16
cw15 VPB VPWR 8.072e-17
cw16 VPB X 1.753e-17
cw17 VPB a_27_47 1.3472e-16
cw18 VPWR X 3.3846e-16
cw19 VPWR a_27_47 2.2227e-16
cw20 X a_27_47 2.2665e-16
.ends
