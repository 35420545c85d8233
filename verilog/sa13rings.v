// sa13rings behavioural models (no UDPs): Icarus and Verilator run them.
// Power pins are omitted as in the kit's models; tap, fill and decap cells
// have no logic and are empty modules so that netlists with them elaborate.
`timescale 1ns/1ps

module sa13_inv_x1 (input A, output Y); assign Y = ~A; endmodule
module sa13_inv_x2 (input A, output Y); assign Y = ~A; endmodule
module sa13_inv_x4 (input A, output Y); assign Y = ~A; endmodule
module sa13_buf_x2 (input A, output X); assign X = A; endmodule
module sa13_buf_x4 (input A, output X); assign X = A; endmodule
module sa13_nand2_x1 (input A, input B, output Y); assign Y = ~(A & B); endmodule
module sa13_nor2_x1 (input A, input B, output Y); assign Y = ~(A | B); endmodule
module sa13_tiehi (output HI); assign HI = 1'b1; endmodule
module sa13_tielo (output LO); assign LO = 1'b0; endmodule
module sa13_tap (); endmodule
module sa13_fill_x1 (); endmodule
module sa13_fill_x2 (); endmodule
module sa13_fill_x4 (); endmodule
module sa13_decap_x4 (); endmodule
module sa13_decap_x8 (); endmodule

// ---- full adders ----
module sa13_xor2_gdi (input A, input B, output Y); assign Y = A ^ B; endmodule
module sa13_xnor2_gdi (input A, input B, output Y); assign Y = ~(A ^ B); endmodule
module sa13_ha (input A, input B, output S, output CO); assign S = A ^ B; assign CO = A & B; endmodule
module sa13_fa_8t (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI; assign CO = (A & B) | (CI & (A ^ B)); endmodule
module sa13_fa_8t_tg (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI; assign CO = (A & B) | (CI & (A ^ B)); endmodule
module sa13_fa_mirror_x1 (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI; assign CO = (A & B) | (CI & (A ^ B)); endmodule
module sa13_fa_mirror_x2 (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI; assign CO = (A & B) | (CI & (A ^ B)); endmodule
module sa13_fa_hybrid (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI; assign CO = (A & B) | (CI & (A ^ B)); endmodule
module sa13_fa_dpl (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI; assign CO = (A & B) | (CI & (A ^ B)); endmodule
module sa13_fa_srcpl (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI; assign CO = (A & B) | (CI & (A ^ B)); endmodule

// ---- flip-flops (issue 13): Q starts unknown (x) until the first edge or reset ----
module sa13_dff_x1 (input CLK, input D, output reg Q, output QN);
  always @(posedge CLK) Q <= D;
  assign QN = ~Q;
endmodule
module sa13_dffr_x1 (input CLK, input D, input RN, output reg Q, output QN);
  always @(posedge CLK or negedge RN) if (!RN) Q <= 1'b0; else Q <= D;
  assign QN = ~Q;
endmodule
