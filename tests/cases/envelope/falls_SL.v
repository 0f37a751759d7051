// An INVx1 driving AOI22xp5's B1 with A1 = 1, A2 = 0 and B2 = 1: at a large input slew the
// AOI22xp5 SL cell_fall of that state falls as the slew rises (below zero at 160 and 320 ps).
module falls (in, a1, a2, b2, out);
  input in, a1, a2, b2;
  output out;
  wire n1;
  INVx1_ASAP7_75t_SL u1 (.A(in), .Y(n1));
  AOI22xp5_ASAP7_75t_SL u2 (.A1(a1), .A2(a2), .B1(n1), .B2(b2), .Y(out));
endmodule
