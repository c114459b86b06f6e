// Self-checking bench of the test logic

`timescale 1ns / 1ps

module sar_test_bench;

  localparam int BITS = 10;
  localparam int WIDTH = 16;
  localparam int CHAIN = BITS * WIDTH;
  localparam int CONVERSIONS = 65536;
  localparam int FULL = 65535;
  localparam int SHOWN = 20;

  // Pattern kinds
  localparam int NONE = 0;
  localparam int D9_FIRST = 1;
  localparam int D9_RATE = 2;
  localparam int FORCED = 3;
  localparam int NEAR_FULL = 4;
  localparam int WEIGHTS = 5;
  localparam int RANDOM = 6;

  logic CLK, RST_N, TEST_EN, SHIFT;
  logic [9:0] D, TO;
  wire [9:0] DOUT;
  wire SDO, BUSY;

  sar_test dut (.CLK, .RST_N, .D, .TO, .TEST_EN, .SHIFT, .DOUT, .SDO, .BUSY);

  `include "stimulus.svh"

  // Reference model
  // It keeps each count as an integer and the read-out as a position in the serial stream,
  // so it shares no structure with the register chain of the design.
  localparam int IDLE = 0;
  localparam int COUNTING = 1;
  localparam int READY = 2;
  int phase;
  int model_counts[BITS];
  int model_conversions;
  int model_position;
  logic [9:0] model_dout;
  logic model_valid;

  // Every part of the bench starts as a failure, which it clears once it has run to its end.
  localparam int PARTS = 11;
  int failures;
  int unfinished;
  int seed;
  int rates[BITS];

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("bench: FAIL at %0.0f ns: %s", $realtime, message);
    if (failures == SHOWN) $display("bench: further failures are counted only");
  endtask

  // Model step at a rising edge
  task automatic model_edge(input logic [9:0] code, input logic [9:0] flags, input logic test_en,
                            input logic shift);
    model_dout = code;
    if (!test_en) begin
      phase = IDLE;
      model_conversions = 0;
      model_position = 0;
      for (int k = 0; k < BITS; k++) model_counts[k] = 0;
    end else if (phase == IDLE) begin
      phase = COUNTING;
    end else if (phase == COUNTING) begin
      for (int k = 0; k < BITS; k++)
        if (flags[k]) model_counts[k] = model_counts[k] + 1 > FULL ? FULL : model_counts[k] + 1;
      model_conversions++;
      if (model_conversions == CONVERSIONS) phase = READY;
    end else if (shift) begin
      model_position = (model_position + 1) % CHAIN;
    end
  endtask

  // Serial bit at the model's read-out position, count of D9 first and MSB first
  function automatic logic model_sdo();
    int counter;
    int place;
    counter = BITS - 1 - model_position / WIDTH;
    place = WIDTH - 1 - model_position % WIDTH;
    return (model_counts[counter] >> place) & 1;
  endfunction

  // Outputs against the model
  task automatic compare();
    if (model_valid && DOUT !== model_dout)
      fail($sformatf("DOUT is %b, expected %b", DOUT, model_dout));
    if (BUSY !== (phase == COUNTING))
      fail($sformatf("BUSY is %b, expected %b", BUSY, phase == COUNTING));
    if (SDO !== model_sdo())
      fail($sformatf("SDO is %b, expected %b at read-out position %0d", SDO, model_sdo(),
                     model_position));
  endtask

  // One period through the design and the model
  task automatic step(input logic [9:0] flags, input logic test_en, input logic shift);
    logic [9:0] code;
    code = $random(seed);
    period(code, flags, test_en, shift);
    model_edge(code, flags, test_en, shift);
    model_valid = 1'b1;
    compare();
  endtask

  // Time-out flags of one conversion in a count
  function automatic logic [9:0] flags_for(input int kind, input int index, input int rate);
    logic [9:0] flags;
    flags = '0;
    case (kind)
      D9_FIRST: flags[9] = index < rate;
      D9_RATE: flags[9] = $unsigned($random(seed)) % 100000 < rate;
      FORCED: flags = '1;
      NEAR_FULL: for (int k = 0; k < BITS; k++) flags[k] = index >= k;
      WEIGHTS: for (int k = 0; k < BITS; k++) flags[k] = index < (1 << k) + k;
      RANDOM: for (int k = 0; k < BITS; k++) flags[k] = $unsigned($random(seed)) % 100000 < rates[k];
      default: flags = '0;
    endcase
    return flags;
  endfunction

  // One whole count and its read-out
  // The start period and the periods after the count carry every flag, which must not be counted.
  task automatic count_block(input string name, input int kind, input int rate,
                             input logic shift_while_counting);
    int counts_read[BITS];
    int expected[BITS];
    int earlier;
    $display("bench: count '%s'", name);
    earlier = failures;
    repeat (2) step('1, 1'b0, 1'b1);
    step('1, 1'b1, 1'b1);
    for (int index = 0; index < CONVERSIONS; index++)
      step(flags_for(kind, index, rate), 1'b1, shift_while_counting ? $random(seed) : 1'b0);
    repeat (3) step('1, 1'b1, 1'b0);
    for (int k = 0; k < BITS; k++) expected[k] = model_counts[k];
    // Serial read-out as the tester does it, SDO read before each shift edge
    for (int k = 0; k < BITS; k++) counts_read[k] = 0;
    for (int position = 0; position < CHAIN; position++) begin
      counts_read[BITS - 1 - position / WIDTH] = 2 * counts_read[BITS - 1 - position / WIDTH] + (SDO === 1'b1);
      step($random(seed), 1'b1, 1'b1);
    end
    for (int k = 0; k < BITS; k++)
      if (counts_read[k] != expected[k]) fail($sformatf("'%s' read %0d time-outs of D%0d, expected %0d",
                                                 name, counts_read[k], k, expected[k]));
    // The read-out has rotated the counts back in place
    step('0, 1'b1, 1'b0);
    $display("bench: '%s' read D9 %0d, D8 %0d, D0 %0d, %0d failures", name, counts_read[9], counts_read[8],
             counts_read[0], failures - earlier);
    unfinished--;
  endtask

  // A count stopped part way, then a read-out cut short
  task automatic interrupted();
    $display("bench: count stopped after 1000 conversions, then a short read-out");
    repeat (2) step('0, 1'b0, 1'b0);
    for (int index = 0; index < 1000; index++) step('1, 1'b1, 1'b1);
    step('1, 1'b0, 1'b0);
    for (int index = 0; index < CONVERSIONS + 1; index++) step(flags_for(D9_FIRST, index, 300), 1'b1, 1'b0);
    for (int position = 0; position < WIDTH; position++) step('0, 1'b1, 1'b1);
    repeat (2) step('1, 1'b0, 1'b1);
    unfinished--;
  endtask

  initial begin
    failures = 0;
    unfinished = PARTS;
    model_valid = 1'b0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("bench: seed %0d", seed);
    RST_N = 1'b0;
    TEST_EN = 1'b0;
    SHIFT = 1'b0;
    D = '0;
    TO = '0;
    model_edge('0, '0, 1'b0, 1'b0);

    // Reset, released in the low phase, and the synchroniser's two edges
    repeat (3) to_read();
    #(TESTER - READ);
    RST_N = 1'b1;
    to_read();
    repeat (2) begin
      period('0, '0, 1'b0, 1'b0);
    end

    // Directed counts
    count_block("no time-outs", NONE, 0, 1'b0);
    count_block("D9 only, 10 time-outs", D9_FIRST, 10, 1'b0);
    count_block("D9 only at 10%", D9_RATE, 10000, 1'b0);
    count_block("D9 only at 0.02%", D9_RATE, 20, 1'b0);
    count_block("every flag, saturated", FORCED, 0, 1'b0);
    count_block("near saturation", NEAR_FULL, 0, 1'b0);
    count_block("distinct weights", WEIGHTS, 0, 1'b0);
    interrupted();

    // Fixed-seed random counts, one with SHIFT moving during the count
    for (int block = 0; block < 3; block++) begin
      for (int k = 0; k < BITS; k++) begin
        case ($unsigned($random(seed)) % 4)
          0: rates[k] = 0;
          1: rates[k] = 100000;
          default: rates[k] = $unsigned($random(seed)) % 100001;
        endcase
      end
      count_block($sformatf("random %0d", block), RANDOM, 0, block == 2);
    end

    if (unfinished != 0) $display("bench: %0d of %0d parts did not run to their end", unfinished, PARTS);
    $display("failures = %0d", failures + unfinished);
    $finish;
  end

endmodule
