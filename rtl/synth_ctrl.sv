// Control logic of the synthesizer: registers, sequencer, band search, lock detector and modulator.

module synth_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fdiv,
  input  logic        in_window,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  // ANALOG TOP
  input  logic [10:0] cal_count,
  output logic [5:0]  band,
  output logic [3:0]  div_p,
  output logic [1:0]  div_s,
  output logic [1:0]  hold,
  output logic        cal_gate,
  output logic        pump_en,
  output logic        pd,
  output logic        lock
);

  logic        enable, frac_en, auto_recal, manual_band, start;
  logic [5:0]  nint, band_manual, search_band;
  logic [15:0] nfrac;
  logic [2:0]  state;
  logic        cal_done, cal_failed, out_of_reach, retries_exhausted;
  logic        search_start, search_cancel, search_done, search_failed;
  logic [1:0]  search_hold;
  logic [10:0] last_count;
  logic        loop_closed, force_s0;
  logic        window_sync, detector_lock, detector_lost;

  // REGISTERS
  registers registers (
    .clk               (clk_ref),
    .rst_n             (rst_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .enable            (enable),
    .frac_en           (frac_en),
    .auto_recal        (auto_recal),
    .manual_band       (manual_band),
    .start             (start),
    .nint              (nint),
    .nfrac             (nfrac),
    .band_manual       (band_manual),
    .lock              (lock),
    .lost              (detector_lost),
    .cal_done          (cal_done),
    .cal_failed        (cal_failed),
    .out_of_reach      (out_of_reach),
    .retries_exhausted (retries_exhausted),
    .state             (state),
    .band_result       (search_band),
    .last_count        (last_count)
  );

  // SEQUENCER
  sequencer sequencer (
    .clk               (clk_ref),
    .rst_n             (rst_n),
    .enable            (enable),
    .start             (start),
    .manual_band       (manual_band),
    .auto_recal        (auto_recal),
    .search_done       (search_done),
    .search_failed     (search_failed),
    .detector_lock     (detector_lock),
    .detector_lost     (detector_lost),
    .search_start      (search_start),
    .search_cancel     (search_cancel),
    .pd                (pd),
    .pump_en           (pump_en),
    .loop_closed       (loop_closed),
    .force_s0          (force_s0),
    .state             (state),
    .cal_done          (cal_done),
    .cal_failed        (cal_failed),
    .out_of_reach      (out_of_reach),
    .retries_exhausted (retries_exhausted),
    .lock              (lock)
  );

  // BAND SEARCH
  // The count targets carry the fraction rounded to a whole count, NFRAC / 4096
  // in a 64-cycle window and NFRAC / 2048 in a 128-cycle window.
  logic [4:0]  fraction_short;
  logic [5:0]  fraction_long;
  logic [11:0] target_short, target_long;

  assign fraction_short = 5'(({1'b0, nfrac} + 17'd2048) >> 12);
  assign fraction_long  = 6'(({1'b0, nfrac} + 17'd1024) >> 11);
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      target_short <= 12'd480;
      target_long  <= 12'd960;
    end else begin
      target_short <= {2'b0, nint, 4'b0} + (frac_en ? {7'd0, fraction_short} : 12'd0);
      target_long  <= {1'b0, nint, 5'b0} + (frac_en ? {6'd0, fraction_long} : 12'd0);
    end
  end

  band_search band_search (
    .clk          (clk_ref),
    .rst_n        (rst_n),
    .start        (search_start),
    .cancel       (search_cancel),
    .target_short (target_short),
    .target_long  (target_long),
    .cal_count    (cal_count),
    .band         (search_band),
    .hold         (search_hold),
    .cal_gate     (cal_gate),
    .done         (search_done),
    .failed       (search_failed),
    .last_count   (last_count)
  );

  assign band = manual_band ? band_manual : search_band;
  assign hold = loop_closed ? 2'd0 : search_hold;

  // LOCK DETECTOR
  synchronizer window_synchronizer (
    .clk      (clk_ref),
    .rst_n    (rst_n),
    .async_in (in_window),
    .sync_out (window_sync)
  );

  lock_detector lock_detector (
    .clk       (clk_ref),
    .rst_n     (rst_n),
    .enable    (loop_closed),
    .in_window (window_sync),
    .lock      (detector_lock),
    .lost      (detector_lost)
  );

  // MODULATOR
  // The fdiv domain leaves reset two fdiv edges after rst_n rises. NINT and
  // NFRAC cross unsynchronised, so they are written while the loop is open.
  logic fdiv_rst_n, modulator_frac;
  logic [1:0] mash_s;

  synchronizer fdiv_reset (
    .clk      (fdiv),
    .rst_n    (rst_n),
    .async_in (1'b1),
    .sync_out (fdiv_rst_n)
  );

  synchronizer fraction_enable (
    .clk      (fdiv),
    .rst_n    (rst_n),
    .async_in (frac_en && loop_closed),
    .sync_out (modulator_frac)
  );

  mash11 modulator (
    .clk     (fdiv),
    .rst_n   (fdiv_rst_n),
    .frac_en (modulator_frac),
    .nint    (nint),
    .nfrac   (nfrac),
    .div_p   (div_p),
    .div_s   (mash_s)
  );

  assign div_s = force_s0 ? 2'd0 : mash_s;

endmodule
