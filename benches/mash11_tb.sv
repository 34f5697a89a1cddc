`timescale 1ns / 1ps

module mash11_tb;

  localparam int PERIOD = 1 << 17;     // first accumulator period in fdiv cycles

  logic        clk = 1'b0;
  logic        rst_n;
  logic        frac_en = 1'b0;
  logic [5:0]  nint = 6'd30;
  logic [15:0] nfrac = '0;
  logic [3:0]  div_p;
  logic [1:0]  div_s;

  logic [5:0]  ratio;
  int          passed = 0;
  int          failed = 0;
  int          mismatches = 0;
  longint      window_sum [2];
  longint      sum_nfrac_one, sum_nfrac_two;

  mash11 dut (.*);

  assign ratio = {div_p, div_s};

  always #5 clk = ~clk;

  // CHECKS
  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  // The outputs reset to the constant ratio 30 whatever nint is.
  task automatic check_reset(input string label);
    check(!$isunknown(ratio) && ratio == 6'd30,
          $sformatf("%s: outputs %b_%b in reset, expected N = 30", label, div_p, div_s));
  endtask

  // Windows start one edge after the first accumulator leaves zero, because the
  // carries are registered before the ratio. Only a window aligned to its wrap
  // sums exactly.
  task automatic run_windows(input string label, input int windows);
    longint expected;
    int     low, high, out_of_range;

    expected = longint'(nint) * PERIOD + 2 * longint'(nfrac) + 1;
    low = 63;
    high = 0;
    out_of_range = 0;
    window_sum[0] = 0;
    window_sum[1] = 0;

    @(posedge clk);
    for (int cycle = 0; cycle < windows * PERIOD; cycle++) begin
      @(posedge clk);
      #1;
      if ($isunknown(ratio) || ratio + 1 < nint || ratio > nint + 2 || ratio < 28 || ratio > 32) begin
        if (out_of_range == 0)
          $display("FAIL %s: N = %0d (%b_%b) at cycle %0d", label, ratio, div_p, div_s, cycle);
        out_of_range++;
      end
      if (!$isunknown(ratio)) begin
        low = ratio < low ? ratio : low;
        high = ratio > high ? ratio : high;
      end
      window_sum[cycle / PERIOD] += ratio;
    end

    check(out_of_range == 0, $sformatf("%s: %0d cycles out of range", label, out_of_range));
    for (int window = 0; window < windows; window++)
      check(window_sum[window] == expected,
            $sformatf("%s: window %0d sums to %0d, expected %0d", label, window,
                      window_sum[window], expected));

    $display("%s: NINT %0d NFRAC %0d, mean %0d + %0d/%0d, N %0d to %0d", label, nint, nfrac,
             window_sum[0] / PERIOD, window_sum[0] % PERIOD, PERIOD, low, high);
  endtask

  task automatic fractional_case(input int integer_part, input int fraction, input string label,
                                 input int windows = 1);
    @(negedge clk);
    frac_en = 1'b1;
    nint = 6'(integer_part);
    nfrac = 16'(fraction);
    rst_n = 1'b0;
    #1;
    check_reset(label);

    @(negedge clk);
    rst_n = 1'b1;
    run_windows(label, windows);
  endtask

  // SEQUENCE
  initial begin
    // Reset test before any clock edge. rst_n leaves x for 0 at 1 ns.
    #1;
    rst_n = 1'b0;
    #1;
    check_reset("power-up reset");

    // Integer mode
    @(negedge clk);
    rst_n = 1'b1;
    nint = 6'd29;
    nfrac = 16'd39321;
    repeat (4096) begin
      @(negedge clk);
      if (ratio !== nint)
        mismatches++;
    end
    check(mismatches == 0, $sformatf("integer mode: N differs from %0d in %0d cycles", nint, mismatches));

    // Fractional requests
    fractional_case(29, 13107, "29.2");
    fractional_case(30, 0, "30.0 fractional");
    fractional_case(30, 16384, "30.25");
    fractional_case(30, 32768, "30.5");
    fractional_case(30, 39321, "30.6", 2);
    fractional_case(30, 1, "NFRAC 1");
    sum_nfrac_one = window_sum[0];
    fractional_case(30, 2, "NFRAC 2");
    sum_nfrac_two = window_sum[0];
    check(sum_nfrac_one != sum_nfrac_two, "NFRAC 1 and 2 give the same mean");

    // Dropping frac_en clears the accumulators, so a fresh enable must again
    // give an exact first window without a reset.
    @(negedge clk);
    nint = 6'd30;
    nfrac = 16'd16384;
    frac_en = 1'b0;
    @(negedge clk);
    check(ratio == nint, $sformatf("frac_en low: N = %0d, expected %0d", ratio, nint));
    @(negedge clk);
    frac_en = 1'b1;
    run_windows("re-enable 30.25", 1);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
