// Reset test of gr_sar: counts outputs that are unknown or floating after reset.
`timescale 1ns / 1ps

module gr_sar_reset_tb;

  localparam real PERIOD_NS = 125.0;
  localparam int HELD_CLOCKS = 4;
  localparam int RUN_CLOCKS = 170;  // two conversions after release
  localparam int WIDTH = 25;  // output bits

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic [4:0] t_in = 5'd11;
  logic [8:0] dac;
  logic [4:0] t;
  logic       latch;
  logic [8:0] code;
  logic       done;

  gr_sar dut (
      .CLK(clk),
      .RST_N(rst_n),
      .CMP(cmp),
      .T_IN(t_in),
      .DAC(dac),
      .T(t),
      .LATCH(latch),
      .CODE(code),
      .DONE(done)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // Alternate decisions, so CODE holds both levels
  always @(posedge latch) cmp <= #20 ~cmp;

  // UNKNOWN OUTPUT BITS
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  int samples = 0;

  assign outputs = {dac, t, latch, code, done};

  task automatic sample();
    for (int i = 0; i < WIDTH; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  function automatic string names(input logic [WIDTH-1:0] bits);
    string list;
    list = "";
    for (int i = 0; i < 9; i++) if (bits[16+i]) list = {list, $sformatf(" DAC[%0d]", i)};
    for (int i = 0; i < 5; i++) if (bits[11+i]) list = {list, $sformatf(" T[%0d]", i)};
    if (bits[10]) list = {list, " LATCH"};
    for (int i = 0; i < 9; i++) if (bits[1+i]) list = {list, $sformatf(" CODE[%0d]", i)};
    if (bits[0]) list = {list, " DONE"};
    return list;
  endfunction

  // The registers start unknown, as at power-up, and reset is asserted between clock edges.
  initial begin
    #10 rst_n = 1'b0;
    #1 sample();
    repeat (HELD_CLOCKS) begin
      @(posedge clk) #1 sample();
      @(negedge clk) sample();
    end
    #20 rst_n = 1'b1;
    #1 sample();
    repeat (RUN_CLOCKS) begin
      @(posedge clk) #1 sample();
      @(negedge clk) sample();
    end
    if (samples != 2 + 2 * (HELD_CLOCKS + RUN_CLOCKS)) begin
      $display("error: %0d samples taken", samples);
      $finish;
    end
    if (unknown != '0) $display("unknown after reset:%s", names(unknown));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
