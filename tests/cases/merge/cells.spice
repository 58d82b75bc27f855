* Two made-up cells in the kit netlist's form
.subckt nokit__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 mid A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt nokit__bad_1 A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=1
.ends
