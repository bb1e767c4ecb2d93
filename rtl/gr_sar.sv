// Successive-approximation control and trim register of the rail-current monitor.
`timescale 1ns / 1ps

module gr_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    input  logic [4:0] T_IN,
    output logic [8:0] DAC,
    output logic [4:0] T,
    output logic       LATCH,
    output logic [8:0] CODE,
    output logic       DONE
);

  localparam logic [6:0] LAST = 7'd79;
  localparam logic [8:0] MSB_TRIAL = 9'h100;
  localparam logic [4:0] T_ZERO = 5'd16;  // trim code that adds nothing

  logic [6:0] count;  // clock within the frame
  logic       start;  // first clock after reset
  logic [6:0] count_next;
  logic [3:0] bit_index;
  logic [8:0] decided;

  // MSB slot is clocks 0 to 15, bit k owns the eight clocks from 16 + 8 (7 - k)
  function automatic logic slot_end(input logic [6:0] n);
    return (n == 7'd15) || ((n > 7'd16) && (n[2:0] == 3'd7));
  endfunction

  assign count_next = (count == LAST) ? 7'd0 : count + 7'd1;
  assign bit_index  = (count < 7'd16) ? 4'd8 : 4'd7 - 4'(3'((count - 7'd16) >> 3));

  always_comb begin
    decided = DAC;
    decided[bit_index] = CMP;
  end

  // FRAME
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      count <= 7'd0;
      start <= 1'b1;
      DAC   <= 9'd0;
      T     <= T_ZERO;
      LATCH <= 1'b0;
      CODE  <= 9'd0;
      DONE  <= 1'b0;
    end else if (start) begin
      // The trim pins are taken here too, so the first conversion already uses them.
      start <= 1'b0;
      count <= 7'd0;
      DAC   <= MSB_TRIAL;
      T     <= T_IN;
      LATCH <= 1'b0;
      DONE  <= 1'b0;
    end else begin
      count <= count_next;
      LATCH <= slot_end(count_next);
      DONE  <= 1'b0;
      if (count == LAST) begin
        CODE <= decided;
        DONE <= 1'b1;
        DAC  <= MSB_TRIAL;
        T    <= T_IN;
      end else if (slot_end(count)) begin
        DAC <= decided | (9'd1 << (bit_index - 4'd1));
      end
    end
  end

endmodule
