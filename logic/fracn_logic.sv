// Divider and modulator behind one input and one output vector for d_cosim.
module fracn_logic (
    input  logic [23:0] pins_in,
    output logic [0:0]  pins_out
);

  // pins_in is {clk, rst_n, n_int[5:0], frac[15:0]}, the order of the d_cosim instance
  logic        clk;
  logic        rst_n;
  logic [5:0]  n_int;
  logic [15:0] frac;
  logic        advance;
  logic [2:0]  level;
  logic        div;

  assign {clk, rst_n, n_int, frac} = pins_in;
  assign pins_out = div;

  mmd divider (
      .clk(clk),
      .rst_n(rst_n),
      .n_int(n_int),
      .level(level),
      .advance(advance),
      .div(div)
  );

  sdm modulator (
      .clk(clk),
      .rst_n(rst_n),
      .advance(advance),
      .frac(frac),
      .level(level)
  );

endmodule
