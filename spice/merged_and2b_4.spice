* ==============================================================================
* merged_and2b_4.spice     Kit and2b_4 with merged fingers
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

.subckt merged_and2b_4 A_N B VGND VNB VPB VPWR X
* 14 kit devices as 8
x0 VPWR A_N a_33_199# VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
x1 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0 mult=4 m=4
x2 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mult=4 m=4
x3 VGND A_N a_33_199# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
x4 a_27_47# a_33_199# a_109_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0
x5 VPWR a_33_199# a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0
x6 a_27_47# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0
x7 a_109_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0
.ends
