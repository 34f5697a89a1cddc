// Reset test of synth_ctrl: every output must be known in reset and after it.
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        fdiv = 1'b0;
  logic        in_window = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [10:0] cal_count = '0;
  logic [15:0] prdata;
  logic        pready, pslverr;
  logic [5:0]  band;
  logic [3:0]  div_p;
  logic [1:0]  div_s;
  logic [1:0]  hold;
  logic        cal_gate, pump_en, pd, lock;

  int unknowns = 0;
  logic [5:0] ratio;
  int wait_min = 1 << 30, wait_max = 0, wait_errors = 0;
  realtime exit_min = 1.0e9;

  synth_ctrl dut (.*);

  // START-UP WAIT AFTER A RELEASE
  // Offsets in ns from a rising edge of clk_ref. The start-up wait is counted in
  // cycles of the sequencer's WAIT state, from reset exit to the search. pd must
  // fall two to three clk_ref periods after the release, on the third edge that
  // the reset synchroniser takes.
  localparam int START_WAIT = 100;
  localparam logic [2:0] WAIT = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;

  realtime release_offsets[] = '{-5.0, -1.0, -0.010, -0.003, 0.0, 0.003, 0.5, 4.0};

  task automatic release_at(input realtime offset);
    int cycles;
    realtime released, reset_exit;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #(10.0 + offset) rst_n = 1'b1;
    released = $realtime;
    @(negedge pd);
    reset_exit = $realtime - released;

    cycles = 0;
    repeat (START_WAIT + 20) begin
      @(negedge clk_ref);
      if (dut.sequencer.state == WAIT)
        cycles++;
      if (dut.sequencer.state == SEARCH)
        break;
    end
    count_unknowns($sformatf("release at %0.3f ns", offset));
    $display("release at %0.3f ns from an edge: pd after %0.3f ns, wait %0d cycles, state %0d", offset,
             reset_exit, cycles, dut.sequencer.state);
    wait_min = cycles < wait_min ? cycles : wait_min;
    wait_max = cycles > wait_max ? cycles : wait_max;
    exit_min = reset_exit < exit_min ? reset_exit : exit_min;
    if (cycles != START_WAIT || dut.sequencer.state != SEARCH || reset_exit < 19.999 || reset_exit > 30.001)
      wait_errors++;
  endtask

  // Each output is tested on its own, because Icarus can report a
  // concatenation of variables as unknown when no bit is.
  task automatic count_unknowns(input string label);
    int found;
    found = 0;
    if ($isunknown(prdata))   begin found++; $display("%s: prdata %b", label, prdata); end
    if ($isunknown(pready))   begin found++; $display("%s: pready %b", label, pready); end
    if ($isunknown(pslverr))  begin found++; $display("%s: pslverr %b", label, pslverr); end
    if ($isunknown(band))     begin found++; $display("%s: band %b", label, band); end
    if ($isunknown(div_p))    begin found++; $display("%s: div_p %b", label, div_p); end
    if ($isunknown(div_s))    begin found++; $display("%s: div_s %b", label, div_s); end
    if ($isunknown(hold))     begin found++; $display("%s: hold %b", label, hold); end
    if ($isunknown(cal_gate)) begin found++; $display("%s: cal_gate %b", label, cal_gate); end
    if ($isunknown(pump_en))  begin found++; $display("%s: pump_en %b", label, pump_en); end
    if ($isunknown(pd))       begin found++; $display("%s: pd %b", label, pd); end
    if ($isunknown(lock))     begin found++; $display("%s: lock %b", label, lock); end
    unknowns += found;
  endtask

  initial begin
    // Reset with no clock edge at all, so only the asynchronous reset sets the flops.
    #1 rst_n = 1'b0;
    #1 count_unknowns("in reset");
    ratio = {div_p, div_s};
    $display("reset_ratio = %0d", ratio);
    $display("reset_pd = %0d", pd);

    // Clocks on, reset released between edges.
    fork
      forever #5 clk_ref = ~clk_ref;
      forever #4.6 fdiv = ~fdiv;
    join_none
    #52 rst_n = 1'b1;
    repeat (20) @(negedge clk_ref);
    count_unknowns("after reset");
    psel = 1'b1;
    for (int address = 0; address < 16; address++) begin
      paddr = 4'(address);
      #1 count_unknowns($sformatf("read of address %0d", address));
    end

    psel = 1'b0;

    // Release against clk_ref at several phases, one of them on the edge itself.
    foreach (release_offsets[index])
      release_at(release_offsets[index]);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_wait_min = %0d", wait_min);
    $display("reset_wait_max = %0d", wait_max);
    $display("reset_exit_ns_min = %0.3f", exit_min);
    $display("reset_wait_errors = %0d", wait_errors);
    $finish;
  end

endmodule
