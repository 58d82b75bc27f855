* ==============================================================================
* merged_nand2_2.spice     Kit nand2_2 with merged fingers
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

.subckt merged_nand2_2 A B VGND VNB VPB VPWR Y
* 8 kit devices as 4
x0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.1975 as=0.135 pd=1.895 ps=1.27 mult=2 m=2
x1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.1975 as=0.135 pd=1.895 ps=1.27 mult=2 m=2
x2 a_27_47 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.128375 as=0.08775 pd=1.37 ps=0.92 mult=2 m=2
x3 a_27_47 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.128375 as=0.08775 pd=1.37 ps=0.92 mult=2 m=2
cw0 A B 7.482e-17
cw1 A VGND 1.833e-17
cw2 A VNB 1.3107e-16
cw3 A VPB 5.711e-17
cw4 A VPWR 3.699e-17
cw5 A Y 1.7765e-16
cw6 A a_27_47 3.869e-17
cw7 B VGND 3.144e-17
cw8 B VNB 1.4259e-16
cw9 B VPB 5.68e-17
cw10 B VPWR 6.605e-17
cw11 B Y 6.205e-17
cw12 B a_27_47 8.955e-17
cw13 VGND VNB 2.9432e-16
cw14 VGND VPB 5.76e-18
cw15 VGND VPWR 4.761e-17
cw16 VGND Y 2.084e-17
cw17 VGND a_27_47 2.5971e-16
cw18 VNB VPB 5.1617e-16
cw19 VNB VPWR 2.9933e-16
cw20 VNB Y 6.235e-17
cw21 VNB a_27_47 4.765e-17
cw22 VPB VPWR 7.58e-17
cw23 VPB Y 1.595e-17
cw24 VPWR Y 3.9837e-16
cw25 VPWR a_27_47 3.38e-18
cw26 Y a_27_47 9.575e-17
.ends
