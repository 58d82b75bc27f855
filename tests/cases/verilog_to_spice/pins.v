// ==============================================================================
// pins.v    Pin directions of a few kit cells
// ==============================================================================

module sky130_fd_sc_hd__inv_1 (Y, A);
    output Y;
    input  A;
endmodule

module sky130_fd_sc_hd__nand2_1 (Y, A, B);
    output Y;
    input  A;
    input  B;
endmodule

module sky130_fd_sc_hd__dfrtp_1 (Q, CLK, D, RESET_B);
    output Q;
    input  CLK;
    input  D;
    input  RESET_B;
endmodule

module sky130_fd_sc_hd__conb_1 (HI, LO);
    output HI;
    output LO;
endmodule
