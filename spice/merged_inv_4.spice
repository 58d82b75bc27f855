* ==============================================================================
* merged_inv_4.spice       Kit inv_4 with merged fingers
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

.subckt merged_inv_4 A VGND VNB VPB VPWR Y
* 8 kit devices as 2
x0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.1975 as=0.135 pd=1.895 ps=1.27 mult=4 m=4
x1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.128375 pd=0.92 ps=1.37 mult=4 m=4
cw0 A VGND 8.83e-17
cw1 A VNB 3.1713e-16
cw2 A VPB 1.4198e-16
cw3 A VPWR 1.0792e-16
cw4 A Y 3.5989e-16
cw5 VGND VNB 3.2448e-16
cw6 VGND VPB 6.67e-18
cw7 VGND VPWR 5.009e-17
cw8 VGND Y 2.6279e-16
cw9 VNB VPB 5.1617e-16
cw10 VNB VPWR 2.885e-16
cw11 VNB Y 8.495e-17
cw12 VPB VPWR 7.324e-17
cw13 VPB Y 1.59e-17
cw14 VPWR Y 3.6198e-16
.ends
