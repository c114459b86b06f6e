// Converter and tester stimulus

// Included inside a bench module that declares CLK, D, TO, TEST_EN, SHIFT and RST_N.
// One conversion period of 200 ns with CLK high for the 50 ns sampling phase. The macro
// clears D and TO 2 ns after CLK rises and gives the new code at EOC. The tester moves
// its pins in the low phase, well away from the rising edge.
localparam realtime PERIOD = 200ns;
localparam realtime SAMPLING = 50ns;
localparam realtime CLEAR = 2ns;
localparam realtime TESTER = 100ns;
localparam realtime EOC = 150ns;
localparam realtime READ = 1ns;

// Clock
initial begin
  CLK = 1'b0;
  #(PERIOD - SAMPLING);
  forever begin
    CLK = 1'b1;
    #SAMPLING;
    CLK = 1'b0;
    #(PERIOD - SAMPLING);
  end
end

// One conversion period
// Starts READ after a rising edge and returns READ after the next one, where that edge's
// results can be read. The inputs are the ones that the next edge takes.
task automatic period(input logic [9:0] code, input logic [9:0] flags, input logic test_en,
                      input logic shift);
  #(CLEAR - READ);
  D  = '0;
  TO = '0;
  #(TESTER - CLEAR);
  TEST_EN = test_en;
  SHIFT   = shift;
  #(EOC - TESTER);
  D  = code;
  TO = flags;
  @(posedge CLK);
  #READ;
endtask

// Align to the read after the next rising edge
task automatic to_read();
  @(posedge CLK);
  #READ;
endtask
