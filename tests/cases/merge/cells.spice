* Made-up cells in the form that signoff extract writes
.subckt nokit__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.65 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=4.0 as=0.3 ps=3.0 w=0.65 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 3e-16
Cw1 VPWR Y 1.5e-16
.ends nokit__inv_2
.subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X2 a_109_47 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.9 as=0.17 ps=1.8 w=0.65 l=0.15
X3 VGND B a_109_47 VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.08 ps=0.9 w=0.65 l=0.15
X4 VGND B a_109_47 VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.06 ps=0.7 w=0.42 l=0.15
Cw0 A B 8e-17
.ends nokit__nand2_1
.subckt nokit__bad_1 A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=1
.ends nokit__bad_1
.subckt nokit__garbled_1 A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.65um l=0.15
.ends nokit__garbled_1
