* ==============================================================================
* merged_and2b_4.spice     Kit and2b_4 with merged fingers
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

.subckt merged_and2b_4 A_N B VGND VNB VPB VPWR X
* 14 kit devices as 8
x0 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.106313 pd=0.93 ps=0.98375 mult=4 m=4
x1 VGND B a_109_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1365 as=0.0715 pd=1.07 ps=0.87
x2 VPWR B a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.185 as=0.135 pd=1.37 ps=1.27
x3 a_33_199 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.10675 pd=1.37 ps=1.005
x4 a_33_199 A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1113 as=0.15575 pd=1.37 ps=1.355
x5 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.152688 as=0.1425 pd=1.31625 ps=1.285 mult=4 m=4
x6 a_27_47 a_33_199 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.26 pd=1.27 ps=2.52
x7 a_109_47 a_33_199 a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0715 as=0.169 pd=0.87 ps=1.82
cw0 A_N VGND 4.03e-17
cw1 A_N VNB 9.092e-17
cw2 A_N VPB 3.993e-17
cw3 A_N VPWR 1.185e-17
cw4 A_N X 9.231e-17
cw5 A_N a_27_47 4.301e-17
cw6 A_N a_33_199 1.3394e-16
cw7 B VGND 1.591e-17
cw8 B VNB 5.815e-17
cw9 B VPB 2.72e-17
cw10 B VPWR 1.661e-17
cw11 B a_27_47 1.4962e-16
cw12 B a_33_199 9.901e-17
cw13 VGND VNB 4.3978e-16
cw14 VGND VPB 8.56e-18
cw15 VGND VPWR 7.537e-17
cw16 VGND X 1.1043e-16
cw17 VGND a_109_47 5.37e-18
cw18 VGND a_27_47 1.9972e-16
cw19 VGND a_33_199 4.098e-17
cw20 VNB VPB 7.8196e-16
cw21 VNB VPWR 3.6482e-16
cw22 VNB X 5.87e-18
cw23 VNB a_27_47 2.7008e-16
cw24 VNB a_33_199 1.9767e-16
cw25 VPB VPWR 9.785e-17
cw26 VPB X 5.12e-18
cw27 VPB a_27_47 1.2982e-16
cw28 VPB a_33_199 5.99e-17
cw29 VPWR X 3.501e-17
cw30 VPWR a_27_47 8.974e-17
cw31 VPWR a_33_199 2.6345e-16
cw32 X a_27_47 2.8467e-16
cw33 X a_33_199 1.2224e-16
cw34 a_109_47 a_27_47 8.17e-18
cw35 a_27_47 a_33_199 1.8721e-16
.ends
