// Production-test logic

module sar_test #(
    parameter int BITS = 10,
    parameter int WIDTH = 16
) (
    input  logic            CLK,
    input  logic            RST_N,
    input  logic [BITS-1:0] D,
    input  logic [BITS-1:0] TO,
    input  logic            TEST_EN,
    input  logic            SHIFT,
    output logic [BITS-1:0] DOUT,
    output logic            SDO,
    output logic            BUSY
);

  localparam int CHAIN = BITS * WIDTH;
  localparam logic [WIDTH-1:0] FULL = '1;

  logic [1:0]       reset_sync;
  logic             reset_n;
  logic             busy;
  logic             done;
  logic [WIDTH-1:0] conversions;
  // Counter k holds bits k*WIDTH to k*WIDTH+WIDTH-1, so the counter of D9 sits at the top.
  logic [CHAIN-1:0] counts;

  // Reset synchroniser
  // RST_N clears everything at once, and its release reaches the registers two edges later.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Output register
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) DOUT <= '0;
    else DOUT <= D;

  // Time-out counters and read-out
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      conversions <= '0;
      counts      <= '0;
    end else if (!TEST_EN) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      conversions <= '0;
      counts      <= '0;
    end else if (!busy && !done) begin
      // The conversion on hand when the count starts is not counted, since TM may just have changed.
      busy <= 1'b1;
    end else if (busy) begin
      for (int k = 0; k < BITS; k++)
        if (TO[k] && counts[k*WIDTH+:WIDTH] != FULL)
          counts[k*WIDTH+:WIDTH] <= counts[k*WIDTH+:WIDTH] + 1'b1;
      conversions <= conversions + 1'b1;
      if (conversions == FULL) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end else if (SHIFT) begin
      // Rotate, so that the counts are back in place after a whole read-out
      counts <= {counts[CHAIN-2:0], counts[CHAIN-1]};
    end

  assign SDO  = counts[CHAIN-1];
  assign BUSY = busy;

endmodule
