* ==============================================================================
* merged_clkinv_8.spice    Kit clkinv_8 with merged fingers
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

.subckt merged_clkinv_8 A VGND VNB VPB VPWR Y
* 20 kit devices as 2
x0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.071925 pd=0.7 ps=0.8675 mult=8 m=8
x1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.15625 as=0.135 pd=1.47917 ps=1.27 mult=12 m=12
cw0 A VGND 1.8315e-16
cw1 A VNB 8.2072e-16
cw2 A VPB 3.7183e-16
cw3 A VPWR 2.7908e-16
cw4 A Y 1.25589e-15
cw5 VGND VNB 7.1063e-16
cw6 VGND VPB 1.445e-17
cw7 VGND VPWR 1.24e-16
cw8 VGND Y 5.6763e-16
cw9 VNB VPB 1.22494e-15
cw10 VNB VPWR 5.734e-16
cw11 VNB Y 1.4322e-16
cw12 VPB VPWR 1.5921e-16
cw13 VPB Y 2.868e-17
cw14 VPWR Y 1.08213e-15
.ends
