// Yosys techmap: adders onto the sa13rings full-adder cell.
//   $alu (from alumacc: a+b, a-b, comparisons) -> a ripple chain of 1-bit $fa
//   $fa  (from the $alu map above, or from `extract_fa`) -> one SA13_FA_CELL per bit
// The cell is chosen by the caller among the released cells (sa13.adderbench.techmap_cell):
//   techmap -D SA13_FA_CELL=sa13_fa_mirror_x1 -map techmap/sa13_fa_map.v
// Pins of the cell: A, B, CI -> S, CO (S = A^B^CI, CO = majority).
`ifndef SA13_FA_CELL
`define SA13_FA_CELL sa13_fa_mirror_x1
`endif

(* techmap_celltype = "$fa" *)
module _sa13_fa_map (A, B, C, X, Y);
  parameter WIDTH = 1;
  // constant inputs (Yosys fills these): a bit with A = B = 0 is only a wire (the carry out
  // of a result one bit wider than its operands), no cell
  parameter _TECHMAP_CONSTMSK_A_ = 0;
  parameter _TECHMAP_CONSTVAL_A_ = 0;
  parameter _TECHMAP_CONSTMSK_B_ = 0;
  parameter _TECHMAP_CONSTVAL_B_ = 0;
  input  [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;
  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : bit
    if (_TECHMAP_CONSTMSK_A_[i] && _TECHMAP_CONSTMSK_B_[i] &&
        !_TECHMAP_CONSTVAL_A_[i] && !_TECHMAP_CONSTVAL_B_[i]) begin : wire_only
      assign Y[i] = C[i];
      assign X[i] = 1'b0;
    end else begin : cell
      `SA13_FA_CELL fa (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
    end
  end endgenerate
endmodule

(* techmap_celltype = "$alu" *)
module _sa13_alu_map (A, B, CI, BI, X, Y, CO);
  parameter A_SIGNED = 0;
  parameter B_SIGNED = 0;
  parameter A_WIDTH = 1;
  parameter B_WIDTH = 1;
  parameter Y_WIDTH = 1;
  input  [A_WIDTH-1:0] A;
  input  [B_WIDTH-1:0] B;
  input  CI, BI;
  output [Y_WIDTH-1:0] X, Y, CO;
  wire [Y_WIDTH-1:0] AA, BB;
  // sign- or zero-extend both operands to the result width, as the $alu cell does (pure wiring,
  // so the $fa map below sees the constant upper bits)
  genvar i;
  generate for (i = 0; i < Y_WIDTH; i = i + 1) begin : ext
    if (i < A_WIDTH) begin : a_in
      assign AA[i] = A[i];
    end else if (A_SIGNED && B_SIGNED) begin : a_sign
      assign AA[i] = A[A_WIDTH-1];
    end else begin : a_zero
      assign AA[i] = 1'b0;
    end
    if (i < B_WIDTH) begin : b_in
      assign BB[i] = B[i];
    end else if (A_SIGNED && B_SIGNED) begin : b_sign
      assign BB[i] = B[B_WIDTH-1];
    end else begin : b_zero
      assign BB[i] = 1'b0;
    end
  end endgenerate
  // B inverted for subtraction; a constant BI (the usual case) leaves no gates, so the $fa map
  // sees constant bits
  parameter _TECHMAP_CONSTMSK_BI_ = 0;
  parameter _TECHMAP_CONSTVAL_BI_ = 0;
  wire [Y_WIDTH-1:0] BX;
  generate
    if (_TECHMAP_CONSTMSK_BI_ && !_TECHMAP_CONSTVAL_BI_) begin : add
      assign BX = BB;
    end else if (_TECHMAP_CONSTMSK_BI_) begin : sub
      assign BX = ~BB;
    end else begin : var
      assign BX = BB ^ {Y_WIDTH{BI}};
    end
  endgenerate
  wire [Y_WIDTH:0] C = {CO, CI};
  \$fa #(.WIDTH(Y_WIDTH)) ripple (.A(AA), .B(BX), .C(C[Y_WIDTH-1:0]), .X(CO), .Y(Y));
  assign X = AA ^ BX;
endmodule
