// Pin-access probe: a handful of armorflop cells (tuff_1, celem2_1, celem2cg_1) and a little kit logic.
module armor_tiny (input clk, input [3:0] din, output [3:0] dout);
  wire [3:0] q, y, z;
  for (genvar i = 0; i < 4; i = i + 1) begin : s
    tuff_1     f (.CLK(clk), .D(din[i] ^ z[(i + 1) % 4]), .Q(q[i]));
    celem2_1   c (.A(q[i]), .B(q[(i + 1) % 4]), .Y(y[i]));
    celem2cg_1 g (.A(y[i]), .B(q[(i + 2) % 4]), .CLK(clk), .Y(z[i]));
  end
  assign dout = z ^ y;
endmodule
