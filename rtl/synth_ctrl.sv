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
  output logic        pslverr,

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
  logic        ref_rst_n, fdiv_rst_n;

  // RESETS
  // rst_n clears the two synchroniser flops at once and is released through them,
  // so every other flop leaves reset on a clock edge. The fdiv domain's reset is
  // taken from the reference domain's, so it can never leave reset first.
  synchronizer reference_reset (
    .clk      (clk_ref),
    .rst_n    (rst_n),
    .async_in (1'b1),
    .sync_out (ref_rst_n)
  );

  synchronizer fdiv_reset (
    .clk      (fdiv),
    .rst_n    (ref_rst_n),
    .async_in (1'b1),
    .sync_out (fdiv_rst_n)
  );

  // REGISTERS
  registers registers (
    .clk               (clk_ref),
    .rst_n             (ref_rst_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .loop_closed       (loop_closed),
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
    .rst_n             (ref_rst_n),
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

  // CALIBRATED RATIO
  // NINT, NFRAC and the mode are taken while the sequencer waits, so a write
  // reaches the search and the modulator at the next calibration. ratio is N in
  // units of 2^-17, with the modulator's fixed half step in fractional mode.
  localparam logic [2:0] WAIT = 3'd1;

  logic [5:0]  nint_used;
  logic [15:0] nfrac_used;
  logic        frac_used;
  logic [22:0] ratio;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      nint_used  <= 6'd30;
      nfrac_used <= '0;
      frac_used  <= 1'b0;
      ratio      <= {6'd30, 17'd0};
    end else if (state == WAIT) begin
      nint_used  <= nint;
      nfrac_used <= nfrac;
      frac_used  <= frac_en;
      ratio      <= {nint, frac_en ? {nfrac, 1'b1} : 17'd0};
    end
  end

  // BAND SEARCH
  band_search band_search (
    .clk          (clk_ref),
    .rst_n        (ref_rst_n),
    .start        (search_start),
    .cancel       (search_cancel),
    .ratio        (ratio),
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
    .rst_n    (ref_rst_n),
    .async_in (in_window),
    .sync_out (window_sync)
  );

  lock_detector lock_detector (
    .clk       (clk_ref),
    .rst_n     (ref_rst_n),
    .enable    (loop_closed),
    .in_window (window_sync),
    .lock      (detector_lock),
    .lost      (detector_lost)
  );

  // MODULATOR
  // NINT and NFRAC cross into fdiv unsynchronised. They change only in WAIT,
  // while S is forced to 0 and the modulator runs in integer mode.
  logic       modulator_frac;
  logic [1:0] mash_s;

  synchronizer fraction_enable (
    .clk      (fdiv),
    .rst_n    (fdiv_rst_n),
    .async_in (frac_used && loop_closed),
    .sync_out (modulator_frac)
  );

  mash11 modulator (
    .clk     (fdiv),
    .rst_n   (fdiv_rst_n),
    .frac_en (modulator_frac),
    .nint    (nint_used),
    .nfrac   (nfrac_used),
    .div_p   (div_p),
    .div_s   (mash_s)
  );

  assign div_s = force_s0 ? 2'd0 : mash_s;

endmodule
