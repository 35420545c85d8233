`timescale 1ns/1ps
// Gate-level bench of cnt16 (sa13/gatesim.py): the routed netlist, through the wrapper gate_cnt16
// that sa13/gatesim.py writes (the RTL's ports, bit-blasted onto the netlist's), beside the RTL,
// cycle by cycle, with a fixed seed.  Outputs are compared at every falling clock edge and right
// after each asynchronous reset assertion (before any clock edge).  Inputs change at the falling
// edge, half a period from the rising edge that samples them.
//   phase 1 (PHASE1 cycles): random enable (1 in 3 cycles off), resets asserted and released
//            mid-cycle (about 1 in 200 cycles, 1-3 cycles long), cmp near the count half the time
//   phase 2: enable on, no reset, for 65600 cycles: the counter wraps from ffff to 0000
// It prints one line: @@ cycles N mismatches M hits H enoff E resets R wraps W
module tb;
  parameter integer PHASE1 = 3000;
  parameter integer PHASE2 = 65600;
  reg clk = 1'b0, rst_n = 1'b1, en = 1'b0;
  reg [15:0] cmp = 16'd0;
  wire [15:0] count_g, count_r;
  wire hit_g, hit_r;
  gate_cnt16 dut (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .count(count_g), .hit(hit_g));
  cnt16      rtl (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .count(count_r), .hit(hit_r));

  integer seed = 13;
  integer cycle = 0, bad = 0, hits = 0, enoff = 0, resets = 0, wraps = 0, hold = 0;
  reg [15:0] last = 16'd0;
  always #5 clk = ~clk;

  task compare;
    begin
      if ({count_g, hit_g} !== {count_r, hit_r}) begin
        bad = bad + 1;
        if (bad <= 5)
          $display("mismatch at %0t: gate count %h hit %b, rtl count %h hit %b", $time, count_g, hit_g, count_r, hit_r);
      end
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;            // reset from the start (a clean falling edge for both)
    resets = 1;
    @(negedge clk) rst_n = 1'b1;
    for (cycle = 0; cycle < PHASE1 + PHASE2; cycle = cycle + 1) begin
      @(negedge clk);
      compare;
      if (hit_r === 1'b1) hits = hits + 1;
      if (last == 16'hffff && count_r == 16'h0000 && rst_n) wraps = wraps + 1;
      last = count_r;
      if (cycle < PHASE1) begin
        en = ({$random(seed)} % 3) != 0;
        if (hold > 0) begin
          hold = hold - 1;
          if (hold == 0) rst_n = 1'b1;   // release mid-cycle
        end else if ({$random(seed)} % 200 == 0) begin
          #1 rst_n = 1'b0;               // assert mid-cycle: the outputs clear at once
          #1 compare;
          resets = resets + 1;
          hold = 1 + ({$random(seed)} % 3);
        end
      end else begin
        en = 1'b1;
        rst_n = 1'b1;
      end
      if (!en) enoff = enoff + 1;
      // half the cycles aim cmp a few counts ahead, so that hits happen; else anywhere
      if ($random(seed) & 1) cmp = count_r + ({$random(seed)} % 4);
      else cmp = $random(seed);
    end
    $display("@@ cycles %0d mismatches %0d hits %0d enoff %0d resets %0d wraps %0d",
             cycle, bad, hits, enoff, resets, wraps);
    $finish;
  end
endmodule
