// A real block (issue 13): a 16-bit synchronous up-counter with enable and an active-low
// asynchronous reset, and a registered compare output.  The counter's flops clear on rst_n
// (they map onto sa13_dffr_x1); the compare register has no reset (sa13_dff_x1): hit is
// unknown until the first clock edge and then says whether count equalled cmp at that edge.
module cnt16 (
  input         clk,
  input         rst_n,
  input         en,
  input  [15:0] cmp,
  output [15:0] count,
  output reg    hit
);
  reg [15:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)  q <= 16'd0;
    else if (en) q <= q + 16'd1;
  always @(posedge clk) hit <= (q == cmp);
  assign count = q;
endmodule
