// Third-order, 8-level error-feedback sigma-delta modulator with LFSR dither. It takes
// x = 2F/65536 - 1 and returns odd y from -7 to +7 as level = (y + 7) / 2, realizing
// the NTF (z-1)(z^2-1.908z+1)/((z+0.3691)(z^2-0.5227z+0.5018)) with coefficients rounded
// to sums of powers of two, in the error-feedback form of "Analysis and evaluation of a
// Sigma-Delta fractional frequency synthesizer" (Carlos III University of Madrid, 2011),
// chapter 3, section 3.1. It advances once per divider cycle, so every path from its state back to
// its state or to level is a multicycle path of 12 VCO cycles.
module sdm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        advance,
    input  logic [15:0] frac,
    output logic [2:0]  level
);

  localparam int W = 22;
  localparam int FB = 15;
  localparam logic [22:0] LFSR_SEED = 23'h1A5F3C;

  logic signed [W-1:0] x;
  logic signed [W-1:0] g1, g2, g3;
  logic signed [W-1:0] e1, e2;
  logic        [22:0]  lfsr, lfsr_next;
  logic signed [W-1:0] dither;
  logic signed [W-1:0] u, v;
  logic signed [W-1:0] q;
  logic signed [2:0]   level_signed;
  logic signed [W-1:0] y_scaled;
  logic signed [W-1:0] e0, g0;

  assign x = W'($signed({1'b0, frac})) - W'(32768);

  // Eight LFSR steps per sample
  always_comb begin
    lfsr_next = lfsr;
    for (int i = 0; i < 8; i++) lfsr_next = {lfsr_next[21:0], lfsr_next[22] ^ lfsr_next[17]};
  end

  // Dither spans +-0.25 in units of y, an eighth of a quantizer step. A quarter step pushed
  // the quantizer input to 8.7 near either end of the word range.
  assign dither = W'($signed(lfsr_next[7:0])) <<< 6;

  // Feedback filter, kept in step with logic/sdm_reference.py
  always_comb begin
    u = x - g1
      + (g1 >>> 3) + (g1 >>> 5)
      - (g2 >>> 2) - (g2 >>> 4)
      - (g3 >>> 3) - (g3 >>> 4)
      - (e1 <<< 1) + (e1 >>> 4) + (e1 >>> 5)
      + e2;
    v = u + dither;
  end

  // Quantizer
  always_comb begin
    q = v >>> (FB + 1);
    if (q > 3) level_signed = 3'sd3;
    else if (q < -4) level_signed = -3'sd4;
    else level_signed = q[2:0];
    y_scaled = (W'(level_signed) <<< (FB + 1)) + W'(1 << FB);
    e0 = y_scaled - u;

    // g is the running sum of y - x and is never truncated. The filter's shifts lose bits,
    // but the mean of y stays exactly x as long as g stays bounded.
    g0 = g1 + y_scaled - x;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g1 <= '0;
      g2 <= '0;
      g3 <= '0;
      e1 <= '0;
      e2 <= '0;
      lfsr <= LFSR_SEED;
      level <= 3'd3;
    end else if (advance) begin
      g1 <= g0;
      g2 <= g1;
      g3 <= g2;
      e1 <= e0;
      e2 <= e1;
      lfsr <= lfsr_next;
      level <= 3'(level_signed + 3'sd4);
    end
  end

endmodule
