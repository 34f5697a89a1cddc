// APB register block of the synthesizer control, in the reference clock domain.

module registers (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,         // with the access phase of a refused write

  // CONTROL
  output logic        enable,
  output logic        frac_en,
  output logic        auto_recal,
  output logic        manual_band,
  output logic        start,           // one-cycle pulse from a CTRL write with the start bit
  output logic [5:0]  nint,
  output logic [15:0] nfrac,
  output logic [5:0]  band_manual,

  // STATUS
  input  logic        loop_closed,
  input  logic        lock,
  input  logic        lost,            // one-cycle pulse
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        out_of_reach,
  input  logic        retries_exhausted,
  input  logic [2:0]  state,
  input  logic [5:0]  band_result,
  input  logic [10:0] last_count
);

  localparam logic [3:0] CTRL        = 4'h0;
  localparam logic [3:0] NINT        = 4'h1;
  localparam logic [3:0] NFRAC       = 4'h2;
  localparam logic [3:0] BAND        = 4'h3;
  localparam logic [3:0] STATUS      = 4'h4;
  localparam logic [3:0] BAND_RESULT = 4'h5;
  localparam logic [3:0] CAL_WINDOW  = 4'h6;

  logic lost_sticky, write_refused;

  // The divider takes 28 to 32, and the modulator swings the integer part by -1 to +2.
  function automatic logic ratio_ok(input logic [15:0] integer_part, input logic fractional);
    if (fractional)
      ratio_ok = integer_part == 16'd29 || integer_part == 16'd30;
    else
      ratio_ok = integer_part >= 16'd28 && integer_part <= 16'd32;
  endfunction

  // WRITE CHECK
  logic write, accepted, fraction_request, band_too_high;

  assign write            = psel && penable && pwrite;
  assign fraction_request = pwdata[2];
  assign band_too_high    = |pwdata[15:6];

  // The ratio is refused while the loop is closed, because the search that chose
  // the code aimed at the old one.
  always_comb begin
    case (paddr)
      CTRL:    accepted = ratio_ok({10'd0, nint}, fraction_request);
      NINT:    accepted = ratio_ok(pwdata, frac_en) && !loop_closed;
      NFRAC:   accepted = !loop_closed;
      BAND:    accepted = !band_too_high;
      STATUS:  accepted = 1'b1;
      default: accepted = 1'b0;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      frac_en       <= 1'b0;
      auto_recal    <= 1'b0;
      manual_band   <= 1'b0;
      start         <= 1'b0;
      nint          <= 6'd30;
      nfrac         <= '0;
      band_manual   <= 6'd32;
      lost_sticky   <= 1'b0;
      write_refused <= 1'b0;
    end else begin
      start <= 1'b0;
      if (lost)
        lost_sticky <= 1'b1;

      if (write && !accepted) begin
        write_refused <= 1'b1;
      end else if (write) begin
        case (paddr)
          CTRL: begin
            enable      <= pwdata[0];
            start       <= pwdata[1];
            frac_en     <= pwdata[2];
            auto_recal  <= pwdata[3];
            manual_band <= pwdata[4];
          end
          NINT:  nint        <= pwdata[5:0];
          NFRAC: nfrac       <= pwdata;
          BAND:  band_manual <= pwdata[5:0];
          STATUS: begin
            if (pwdata[1])
              lost_sticky <= lost;
            if (pwdata[6])
              write_refused <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // READ AND RESPONSE
  assign pready  = 1'b1;
  assign pslverr = write && !accepted;

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        CTRL:        prdata = {11'd0, manual_band, auto_recal, frac_en, 1'b0, enable};
        NINT:        prdata = {10'd0, nint};
        NFRAC:       prdata = nfrac;
        BAND:        prdata = {10'd0, band_manual};
        STATUS:      prdata = {5'd0, state, 1'b0, write_refused, retries_exhausted,
                               out_of_reach, cal_failed, cal_done, lost_sticky, lock};
        BAND_RESULT: prdata = {10'd0, band_result};
        CAL_WINDOW:  prdata = {5'd0, last_count};
        default:     prdata = '0;
      endcase
    end
  end

endmodule
