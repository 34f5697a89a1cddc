// Testbench top of the logic bench: the reference clock, fdiv edges placed by the plant, and packed ports.
`timescale 1ns / 1ps

module harness;

  logic        clk_ref = 1'b0;
  logic        rst_n;                // driven by the bench from time 0
  logic        fdiv = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready, pslverr;
  logic [10:0] cal_count;
  logic        in_window;
  logic [5:0]  band;
  logic [3:0]  div_p;
  logic [1:0]  div_s;
  logic [1:0]  hold;
  logic        cal_gate, pump_en, pd, lock;

  // {serial, in_window, cal_count, second edge, first edge}; an edge field of
  // 16'hffff is no edge, otherwise picoseconds after the write
  logic [44:0] stimulus = {1'b0, 1'b0, 11'd0, 16'hffff, 16'hffff};
  logic [18:0] observed;

  always #5 clk_ref = ~clk_ref;

  assign in_window = stimulus[43];
  assign cal_count = stimulus[42:32];
  assign observed  = {pslverr, lock, pd, pump_en, cal_gate, hold, band, div_p, div_s};

  // DIVIDED CLOCK
  // Each write may place up to two rising edges, each followed by a 3 ns pulse.
  always @(stimulus) begin
    if (stimulus[15:0] != 16'hffff) begin
      fdiv <= #(stimulus[15:0] * 0.001) 1'b1;
      fdiv <= #(stimulus[15:0] * 0.001 + 3.0) 1'b0;
    end
    if (stimulus[31:16] != 16'hffff) begin
      fdiv <= #(stimulus[31:16] * 0.001) 1'b1;
      fdiv <= #(stimulus[31:16] * 0.001 + 3.0) 1'b0;
    end
  end

  synth_ctrl dut (.*);

endmodule
