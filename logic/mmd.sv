// Multi-modulus divider, modulus 12 to 64, counting M = N - 3 + level VCO cycles. A
// down-counter reloads at zero and strobes advance, so the modulator steps once per output
// cycle. The output div is registered on the VCO clock, rises one cycle after the reload
// and stays high for ceil(M/2) cycles.
module mmd (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] n_int,
    input  logic [2:0] level,
    output logic       advance,
    output logic       div
);

  logic [6:0] modulus;
  logic [5:0] count;
  logic [5:0] half;

  // Multicycle path from level, which changes only on advance and is used at the next one
  assign modulus = {1'b0, n_int} - 7'd3 + {4'b0, level};
  assign advance = (count == 6'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      half <= '1;
      div <= 1'b0;
    end else begin
      if (advance) begin
        count <= 6'(modulus - 7'd1);
        half <= modulus[6:1];
      end else begin
        count <= count - 6'd1;
      end
      div <= (count >= half);
    end
  end

endmodule
