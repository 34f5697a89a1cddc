`timescale 1ns / 1ps

module mash11_cosim #(
  parameter int NINT = 30,
  parameter int NFRAC = 0,
  parameter bit FRAC_EN = 1'b1
) (
  input  logic [1:0] control,     // {rst_n, clk}
  output logic [5:0] moduli       // {div_p, div_s}
);

  mash11 modulator (
    .clk     (control[0]),
    .rst_n   (control[1]),
    .frac_en (FRAC_EN),
    .nint    (6'(NINT)),
    .nfrac   (16'(NFRAC)),
    .div_p   (moduli[5:2]),
    .div_s   (moduli[1:0])
  );

endmodule
