// Counts the output bits that are x or z at clock edges after reset, from a start with every register at x.
module fracn_logic_reset_tb;

  int unsigned n_int = 30;
  int unsigned frac = 0;
  int unsigned clocks = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [0:0] pins_out;
  int unsigned edges = 0;
  int unsigned periods = 0;
  int unsigned unknown_pins_out = 0;
  int unsigned unknown_advance = 0;
  int unsigned unknown_level[3];
  logic div_before = 1'b0;

  // count, half and div, five 22-bit filter registers, the LFSR and level
  localparam int STATE_BITS = 6 + 6 + 1 + 5 * 22 + 23 + 3;

  fracn_logic dut (
      .pins_in({clk, rst_n, n_int[5:0], frac[15:0]}),
      .pins_out(pins_out)
  );

  always #2 clk = ~clk;

  // Every register bit of the divider and the modulator
  function automatic int unsigned unknown_state_bits();
    logic [255:0] state;
    int unsigned count = 0;
    state = {dut.divider.count, dut.divider.half, dut.divider.div,
             dut.modulator.g1, dut.modulator.g2, dut.modulator.g3,
             dut.modulator.e1, dut.modulator.e2, dut.modulator.lfsr, dut.modulator.level};
    for (int i = 0; i < STATE_BITS; i++) if ($isunknown(state[i])) count++;
    return count;
  endfunction

  task automatic sample();
    if ($isunknown(pins_out[0])) unknown_pins_out++;
    if ($isunknown(dut.advance)) unknown_advance++;
    for (int i = 0; i < 3; i++) if ($isunknown(dut.level[i])) unknown_level[i]++;
    edges++;
  endtask

  initial begin
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("clocks=%d", clocks));
    for (int i = 0; i < 3; i++) unknown_level[i] = 0;
    $display("word %0d %0d clocks %0d", n_int, frac, clocks);

    // rst_n is low from time zero and never falls, so the registers hold x until the
    // first rising clock edge applies the reset
    #1 $display("start unknown %0d of %0d", unknown_state_bits(), STATE_BITS);
    repeat (5) @(negedge clk);
    rst_n = 1'b1;

    // Step past the last falling edge, so that its sample is counted
    repeat (clocks) @(negedge clk);
    #1;
    $display("unknown pins_out[0] %0d", unknown_pins_out);
    $display("unknown advance %0d", unknown_advance);
    for (int i = 2; i >= 0; i--) $display("unknown level[%0d] %0d", i, unknown_level[i]);
    $display("edges %0d periods %0d", edges, periods);
    $display("done");
    $finish;
  end

  // Both edges, from the first rising edge after the release
  always @(posedge clk) begin
    if (rst_n) begin
      sample();
      if (pins_out[0] === 1'b1 && div_before === 1'b0) periods++;
      div_before = pins_out[0];
    end
  end

  always @(negedge clk) if (rst_n && edges > 0) sample();

endmodule
