* ==============================================================================
* merged_buf_2.spice       Kit buf_2 with merged fingers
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

.subckt merged_buf_2 A VGND VNB VPB VPWR X
* 6 kit devices as 4
x0 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.207 as=0.135 pd=1.9275 ps=1.27 mult=2 m=2
x1 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.149 as=0.1664 pd=1.325 ps=1.8
x2 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.134625 pd=0.92 ps=1.4025 mult=2 m=2
x3 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.097 as=0.1092 pd=0.975 ps=1.36
cw0 A VGND 1.989e-17
cw1 A VNB 1.5431e-16
cw2 A VPB 6.973e-17
cw3 A VPWR 2.211e-17
cw4 A X 3.06e-18
cw5 A a_27_47 1.6236e-16
cw6 VGND VNB 2.8216e-16
cw7 VGND VPB 6.42e-18
cw8 VGND VPWR 5.175e-17
cw9 VGND X 1.1137e-16
cw10 VGND a_27_47 1.3074e-16
cw11 VNB VPB 4.2757e-16
cw12 VNB VPWR 2.4432e-16
cw13 VNB X 2.15e-17
cw14 VNB a_27_47 2.125e-16
cw15 VPB VPWR 5.8e-17
cw16 VPB X 4.43e-18
cw17 VPB a_27_47 7.868e-17
cw18 VPWR X 1.691e-16
cw19 VPWR a_27_47 1.5768e-16
cw20 X a_27_47 1.4884e-16
.ends
