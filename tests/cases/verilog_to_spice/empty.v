module empty(a, y);
  input a;
  wire a;
  output y;
  wire y;
endmodule
