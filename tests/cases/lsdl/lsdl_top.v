// tests/test_88_lsdl_liberty.py: one path through each LSDL latch.
// inv -> latch A (and B) -> Q_N -> inv; VBIAS on a port (an analog bias, untimed).
module lsdl_top (clk, bias, d1, d2, d3, d4, y1, y2, y3);
  input clk, bias, d1, d2, d3, d4;
  output y1, y2, y3;
  wire a1, a2, b2, a3, q1, q2, q3;
  ocsel__inv_1 u1 (.A(d1), .Y(a1));
  ocsel__lsdlinvm_1 l1 (.A(a1), .CLK(clk), .VBIAS(bias), .Q_N(q1));
  ocsel__inv_1 o1 (.A(q1), .Y(y1));
  ocsel__inv_1 u2 (.A(d2), .Y(a2));
  ocsel__inv_1 v2 (.A(d3), .Y(b2));
  ocsel__lsdlnand2m_1 l2 (.A(a2), .B(b2), .CLK(clk), .VBIAS(bias), .Q_N(q2));
  ocsel__inv_1 o2 (.A(q2), .Y(y2));
  ocsel__inv_1 u3 (.A(d4), .Y(a3));
  ocsel__lsdlinvk_1 l3 (.A(a3), .CLK(clk), .VBIAS(bias), .Q_N(q3));
  ocsel__inv_1 o3 (.A(q3), .Y(y3));
endmodule
