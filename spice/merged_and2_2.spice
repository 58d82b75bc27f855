* ==============================================================================
* merged_and2_2.spice      Kit and2_2 with merged fingers
* ==============================================================================
* Written by scripts/merge_fingers.py from the kit's sky130_fd_sc_hd netlist.
* Edit the script, not this file.

* Each group of fingers with the same gate, bulk, size and pair of diffusion
* nets is one finger with the multiplier m, so the simulator evaluates one
* device where the kit netlist lists each finger. The kit's models scale the
* corner threshold shift with the width of a device, so the fingers keep their
* own width rather than becoming one wide device, and mult gives the group
* the mismatch of its whole area. The kit netlist gives no diffusion areas or
* perimeters, and they stay at zero.

.subckt merged_and2_2 A B VGND VNB VPB VPWR X
* 8 kit devices as 6
x0 VPWR a_61_75# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mult=2 m=2
x1 VPWR A a_61_75# VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
x2 a_147_75# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
x3 a_61_75# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
x4 VGND a_61_75# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0 mult=2 m=2
x5 a_61_75# A a_147_75# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
.ends
