// Hold mux of a register that loads on an enable, with the enable on the fast select input.
(* techmap_celltype = "$_MUX_" *)
module step_hold (
    input  A,
    input  B,
    input  S,
    output Y
);
  sky130_fd_sc_hd__mux2i_1 _TECHMAP_REPLACE_ (
      .A0(~A),
      .A1(~B),
      .S (S),
      .Y (Y)
  );
endmodule
