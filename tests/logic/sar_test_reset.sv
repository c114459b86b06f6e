// Reset test of the test logic

`timescale 1ns / 1ps

module sar_test_reset;

  localparam int OUTPUTS = 12;

  logic CLK, RST_N, TEST_EN, SHIFT;
  logic [9:0] D, TO;
  wire [9:0] DOUT;
  wire SDO, BUSY;

  sar_test dut (.CLK, .RST_N, .D, .TO, .TEST_EN, .SHIFT, .DOUT, .SDO, .BUSY);

  `include "stimulus.svh"

  // The count starts with every output of every planned check unknown, and each check made
  // replaces its share with what it found.
  localparam int PLANNED = 1251;
  int unknown_outputs;
  int checks;
  int seed;
  logic shown;

  // Every output bit that is X or Z counts once at each check
  task automatic check(input string where);
    logic [OUTPUTS-1:0] outputs;
    int unknown;
    outputs = {DOUT, SDO, BUSY};
    unknown = 0;
    for (int k = 0; k < OUTPUTS; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown++;
    if (unknown > 0 && !shown)
      $display("reset: first unknown output %s: DOUT %b SDO %b BUSY %b", where, DOUT, SDO, BUSY);
    shown |= unknown > 0;
    if (checks < PLANNED) unknown_outputs -= OUTPUTS;
    unknown_outputs += unknown;
    checks++;
  endtask

  // Check in every low phase once reset has been applied
  logic watching;
  always @(negedge CLK)
    if (watching) begin
      #30ns;
      check($sformatf("in the low phase at %0.0f ns", $realtime));
    end

  // Periods with random inputs, checked after each edge
  task automatic run(input int periods, input logic test_en, input int shift_per_mille);
    for (int index = 0; index < periods; index++) begin
      period($random(seed), $random(seed), test_en,
             $unsigned($random(seed)) % 1000 < shift_per_mille);
      check($sformatf("after the edge at %0.0f ns", $realtime));
    end
  endtask

  initial begin
    unknown_outputs = OUTPUTS * PLANNED;
    checks = 0;
    shown = 1'b0;
    watching = 1'b0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("reset: seed %0d", seed);

    // Power-up with every input unknown, then RST_N low before the first edge
    RST_N = 1'bx;
    TEST_EN = 1'bx;
    SHIFT = 1'bx;
    D = 'x;
    TO = 'x;
    #10ns;
    RST_N = 1'b0;
    #10ns;
    $display("reset: RST_N low before any clock edge");
    check("before any clock edge");
    watching = 1'b1;

    // Clock edges in reset with the inputs still unknown
    repeat (3) begin
      to_read();
      check($sformatf("in reset at %0.0f ns", $realtime));
    end

    // Release in the low phase, inputs defined, the logic idle
    #(TESTER - READ);
    TEST_EN = 1'b0;
    SHIFT = 1'b0;
    D = '0;
    TO = '0;
    RST_N = 1'b1;
    to_read();
    $display("reset: released, 20 idle periods");
    run(20, 1'b0, 0);

    // A count started right after reset, with SHIFT moving
    $display("reset: 300 periods of a count with SHIFT moving");
    run(300, 1'b1, 300);

    // Reset again part way through the count, between edges
    #(TESTER - READ);
    RST_N = 1'b0;
    #1ns;
    $display("reset: RST_N low again during the count");
    check("just after RST_N fell in a count");
    to_read();
    check("at the next edge in reset");
    #(TESTER - READ);
    RST_N = 1'b1;
    to_read();
    $display("reset: released with TEST_EN high, 300 periods");
    run(300, 1'b1, 100);

    $display("reset: %0d checks of %0d outputs, %0d planned", checks, OUTPUTS, PLANNED);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
