// Second-order MASH 1-1 modulator that sets the divider moduli on every fdiv cycle.

module mash11 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        frac_en,
  input  logic [5:0]  nint,
  input  logic [15:0] nfrac,
  output logic [3:0]  div_p,
  output logic [1:0]  div_s
);

  // STATE
  logic [16:0] acc1, acc2;
  logic        carry2_delayed;

  // ACCUMULATORS
  // The increment carries a fixed LSB of 1, so every request has an odd
  // numerator over 2^17 and the first stage always has its full period.
  logic [17:0] sum1, sum2;
  logic        carry1, carry2;

  assign sum1   = {1'b0, acc1} + {1'b0, nfrac, 1'b1};
  assign sum2   = {1'b0, acc2} + {1'b0, sum1[16:0]};
  assign carry1 = sum1[17];
  assign carry2 = sum2[17];

  // OUTPUT RATIO
  // The correction runs from -1 to +2. Modulo-64 arithmetic gives the right
  // ratio for any nint from 1 to 61, so no signed type is needed. The carries
  // are registered first, which delays the sequence by one fdiv cycle and keeps
  // the adders out of the path to div_p at the slow corner.
  logic [5:0] ratio;
  logic       carry1_q, carry2_q, frac_q;

  assign ratio = frac_q ? nint + 6'(carry1_q) + 6'(carry2_q) - 6'(carry2_delayed)
                        : nint;

  // REGISTERS
  // The outputs reset to the constant ratio 30 (P 7, S 2), so the divider never
  // counts with a zero modulus and no flop is set or reset from an input.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1           <= '0;
      acc2           <= '0;
      carry2_delayed <= 1'b0;
      carry1_q       <= 1'b0;
      carry2_q       <= 1'b0;
      frac_q         <= 1'b0;
      div_p          <= 4'd7;
      div_s          <= 2'd2;
    end else begin
      if (frac_en) begin
        acc1           <= sum1[16:0];
        acc2           <= sum2[16:0];
        carry2_delayed <= carry2_q;
      end else begin
        acc1           <= '0;
        acc2           <= '0;
        carry2_delayed <= 1'b0;
      end
      carry1_q <= frac_en && carry1;
      carry2_q <= frac_en && carry2;
      frac_q   <= frac_en;
      div_p <= ratio[5:2];
      div_s <= ratio[1:0];
    end
  end

endmodule
