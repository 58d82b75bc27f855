* ==============================================================================
* merged_nand2_4.spice     Kit nand2_4 with merged fingers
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

.subckt merged_nand2_4 A B VGND VNB VPB VPWR Y
* 16 kit devices as 4
x0 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0 mult=4 m=4
x1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mult=4 m=4
x2 VGND B a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0 mult=4 m=4
x3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mult=4 m=4
.ends
