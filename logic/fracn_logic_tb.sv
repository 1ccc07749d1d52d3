// Prints the divider periods and modulator steps after reset, for comparison with the reference.
// With NETLIST defined it runs the synthesized netlist and prints the periods only.
module fracn_logic_tb;

  int unsigned n_int = 30;
  int unsigned frac = 0;
  int unsigned cycles = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [0:0] pins_out;
  int unsigned clock_count = 0;
  int unsigned last_rise = 0;
  int unsigned rises = 0;
  int unsigned steps = 0;
  logic div_before = 1'b0;

  fracn_logic dut (
      .pins_in({clk, rst_n, n_int[5:0], frac[15:0]}),
      .pins_out(pins_out)
  );

  always #2 clk = ~clk;

  initial begin
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("cycles=%d", cycles));
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
  end

  // Sampled before the edge updates the registers
  always @(posedge clk) begin
    if (rst_n) begin
`ifndef NETLIST
      if (dut.advance) begin
        $display("step %0d %0d %0d", steps, dut.modulator.level_signed * 2 + 1, dut.modulator.v);
        steps++;
      end
`endif
      if (pins_out[0] && !div_before) begin
        if (rises > 0) $display("period %0d %0d", rises - 1, clock_count - last_rise);
        last_rise = clock_count;
        rises++;
        if (rises > cycles) $finish;
      end
      div_before = pins_out[0];
      clock_count++;
    end
  end

endmodule
