// Self-checking testbench of gr_sar around a behavioural comparator, DAC and trim.
`timescale 1ns / 1ps

module gr_sar_tb;

  localparam real PERIOD_NS = 125.0;
  localparam int FRAME = 80;  // clocks a conversion
  localparam real DECISION_NS = 20.0;  // LATCH rise to CMP
  localparam logic [4:0] T_RESET = 5'd16;
  localparam int MAX_CONVERSIONS = 1024;
  localparam int PRINTED = 20;  // failures reported in full

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic [4:0] t_in = T_RESET;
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

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINTED) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // ANALOG PARAMETERS
  real lsb_uv;
  real offset_mv;
  real trim_step_mv;
  int  trim_zero;
  real weight[9];  // DAC bit weights in LSB

  function automatic bit load_parameters(input string path);
    int fd, fields;
    reg [8*200-1:0] line;
    string key;
    real value;
    bit known;
    bit [12:0] seen;
    seen = '0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", path);
      return 1'b0;
    end
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %f", key, value);
      if (fields >= 1 && key.substr(0, 0) != "#") begin
        if (fields != 2) begin
          $display("error: %s: no value in line '%0s'", path, line);
          $fclose(fd);
          return 1'b0;
        end
        known = 1'b1;
        if (key == "lsb_uv") begin
          lsb_uv = value;
          seen[9] = 1'b1;
        end else if (key == "offset_mv") begin
          offset_mv = value;
          seen[10] = 1'b1;
        end else if (key == "trim_step_mv") begin
          trim_step_mv = value;
          seen[11] = 1'b1;
        end else if (key == "trim_zero") begin
          trim_zero = $rtoi(value);
          seen[12] = 1'b1;
        end else begin
          known = 1'b0;
          for (int i = 0; i < 9; i++) begin
            if (key == $sformatf("weight_%0d", i)) begin
              weight[i] = value;
              seen[i] = 1'b1;
              known = 1'b1;
            end
          end
        end
        if (!known) begin
          $display("error: %s: unknown key %s", path, key);
          $fclose(fd);
          return 1'b0;
        end
      end
    end
    $fclose(fd);
    if (seen != '1) begin
      $display("error: %s lacks a value (found %b of weight_0 to trim_zero)", path, seen);
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // COMPARATOR MODEL
  real drop_mv = 0.0;  // input drop between the taps

  function automatic real dac_mv(input logic [8:0] value);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 9; i++) if (value[i] === 1'b1) sum += weight[i];
    return sum * lsb_uv * 1e-3;
  endfunction

  function automatic real reading_mv(input real drop, input int trim);
    return drop + offset_mv - (trim - trim_zero) * trim_step_mv;
  endfunction

  // The latch decides once LATCH rises and holds CMP until the next decision.
  always @(posedge latch) cmp <= #(DECISION_NS) (reading_mv(drop_mv, t) > dac_mv(dac));

  // REFERENCE SEARCH
  function automatic logic [8:0] expected_code(input real drop, input int trim);
    logic [8:0] trial;
    trial = '0;
    for (int k = 8; k >= 0; k--) begin
      trial[k] = 1'b1;
      if (!(reading_mv(drop, trim) > dac_mv(trial))) trial[k] = 1'b0;
    end
    return trial;
  endfunction

  // The MSB slot is clocks 0 to 15, and bit k below it owns clocks 16 + 8 (7 - k) to 23 + 8 (7 - k).
  function automatic int slot_first(input int k);
    return (k == 8) ? 0 : 16 + 8 * (7 - k);
  endfunction

  function automatic int slot_last(input int k);
    return (k == 8) ? 15 : slot_first(k) + 7;
  endfunction

  function automatic int bit_under_trial(input int position);
    for (int k = 8; k >= 0; k--) if (position >= slot_first(k) && position <= slot_last(k)) return k;
    return -1;
  endfunction

  // FRAME MONITOR
  int         edges = 0;  // rising edges since reset release
  int         current = -1;  // conversion in progress
  int         finished = -1;  // conversion whose DONE is due
  int         conversions = 0;  // conversions started
  int         done_pulses = 0;
  bit         start_queued = 1'b0;  // inputs set for the first conversion after reset
  real        drop_of[MAX_CONVERSIONS];
  logic [4:0] trim_of[MAX_CONVERSIONS];
  logic [8:0] expected_of[MAX_CONVERSIONS];
  int         code_of[MAX_CONVERSIONS];  // -1 until its DONE
  logic [8:0] held_code = '0;  // CODE between DONE edges

  initial for (int i = 0; i < MAX_CONVERSIONS; i++) code_of[i] = -1;

  always @(negedge rst_n) begin
    current  = -1;
    finished = -1;
    held_code = '0;
  end

  always @(posedge clk) begin
    if (!rst_n) begin
      edges = 0;
    end else begin
      edges++;
      start_queued = 1'b0;
      if ((edges - 1) % FRAME == 0) begin
        finished = (edges > 1) ? current : -1;
        if (conversions == MAX_CONVERSIONS) begin
          fail("more conversions than the monitor holds");
          $finish;
        end
        current = conversions++;
        drop_of[current] = drop_mv;
        trim_of[current] = t_in;
        expected_of[current] = expected_code(drop_mv, t_in);
      end
    end
  end

  always @(posedge done) done_pulses++;

  task automatic check_idle();
    if (dac !== 9'd0 || t !== T_RESET || latch !== 1'b0 || code !== 9'd0 || done !== 1'b0)
      fail($sformatf("outputs not at reset values: DAC %b T %b LATCH %b CODE %b DONE %b",
                     dac, t, latch, code, done));
  endtask

  task automatic check_frame(input int position);
    int k;
    logic [8:0] expected, trial;
    k = bit_under_trial(position);
    expected = expected_of[current];
    trial = (expected & (9'h1ff << (k + 1))) | (9'd1 << k);
    if (dac !== trial)
      fail($sformatf("conversion %0d clock %0d: DAC %b, expected %b", current, position, dac, trial));
    if (latch !== (position == slot_last(k)))
      fail($sformatf("conversion %0d clock %0d: LATCH %b", current, position, latch));
    if (t !== trim_of[current])
      fail($sformatf("conversion %0d clock %0d: T %0d, expected %0d", current, position, t,
                     trim_of[current]));
    if (position == 0 && finished >= 0) begin
      if (done !== 1'b1) fail($sformatf("conversion %0d: no DONE after 80 clocks", finished));
      if (code !== expected_of[finished])
        fail($sformatf("conversion %0d at %0.4f mV, T %0d: CODE %0d, expected %0d", finished,
                       drop_of[finished], trim_of[finished], code, expected_of[finished]));
      code_of[finished] = code;
      held_code = code;
      finished = -1;
    end else if (done !== 1'b0) begin
      fail($sformatf("conversion %0d clock %0d: DONE high", current, position));
    end
    if (code !== held_code)
      fail($sformatf("conversion %0d clock %0d: CODE moved to %b away from DONE", current, position,
                     code));
  endtask

  always @(negedge clk) begin
    if (!rst_n || edges == 0) check_idle();
    else check_frame((edges - 1) % FRAME);
  end

  // STIMULUS
  // Each drop and pin value is set during the last clock of the running conversion, or at once
  // while the logic waits for its first clock after reset.
  task automatic queue_conversion(input real drop, input logic [4:0] trim, output int id);
    int waited;
    waited = 0;
    if ((rst_n && edges > 0) || start_queued) begin
      do begin
        @(negedge clk);
        waited++;
      end while ((edges - 1) % FRAME != FRAME - 1 && waited <= 2 * FRAME);
    end
    start_queued = !rst_n || edges == 0;
    drop_mv = drop;
    t_in = trim;
    id = conversions;
  endtask

  task automatic wait_clock(input int position);
    int waited;
    waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while ((edges - 1) % FRAME != position && waited <= FRAME);
  endtask

  task automatic wait_result(input int id);
    int waited;
    waited = 0;
    while (code_of[id] < 0 && waited <= 2 * FRAME) begin
      @(negedge clk);
      waited++;
    end
    if (code_of[id] < 0) fail($sformatf("conversion %0d gave no code", id));
  endtask

  function automatic real lsb_mv();
    return lsb_uv * 1e-3;
  endfunction

  // SCENARIO
  string parameter_file;
  int id, first, last, before_change, after_change, aborted, after_reset, after_second_change;
  int covered;
  bit seen_code[512];
  real below[3], above[3];  // drops beyond the range in mV
  int below_id[3], above_id[3];

  initial begin
    if (!$value$plusargs("analog=%s", parameter_file)) parameter_file = "tb/analog_nominal.txt";
    if (!load_parameters(parameter_file)) begin
      $display("error: no analog parameters, no checks run");
      $finish;
    end

    // Reset with the clock running
    #10 rst_n = 1'b0;
    #1 check_idle();
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b1;

    // Whole code range, mid-LSB inputs at zero trim
    for (int k = 0; k < 512; k++) begin
      queue_conversion((k + 0.5) * lsb_mv() - offset_mv, trim_zero, id);
      if (k == 0) first = id;
    end
    last = id;
    wait_result(last);
    covered = 0;
    for (int i = first; i <= last; i++) begin
      if (code_of[i] < 0) fail($sformatf("sweep conversion %0d gave no code", i));
      else if (!seen_code[code_of[i]]) begin
        seen_code[code_of[i]] = 1'b1;
        covered++;
      end
    end
    $display("codes covered by the sweep: %0d of 512", covered);

    // Beyond the range, where the code must clip
    begin : clipping
      below[0] = -10.0;
      below[1] = -5.0;
      below[2] = -0.5;
      above[0] = 25.0;
      above[1] = 30.0;
      above[2] = 40.0;
      foreach (below[i]) queue_conversion(below[i], trim_zero, below_id[i]);
      foreach (above[i]) queue_conversion(above[i], trim_zero, above_id[i]);
      queue_conversion(0.0, trim_zero, id);
      queue_conversion(20.0 + 0.5 * lsb_mv(), trim_zero, id);
      wait_result(id);
      foreach (below[i])
        if (code_of[below_id[i]] != 0)
          fail($sformatf("%0.2f mV reads %0d, not 0", below[i], code_of[below_id[i]]));
      foreach (above[i])
        if (code_of[above_id[i]] != 511)
          fail($sformatf("%0.2f mV reads %0d, not 511", above[i], code_of[above_id[i]]));
    end

    // Every trim code at 10 mV
    for (int c = 0; c < 32; c++) queue_conversion(10.0 + 0.5 * lsb_mv(), c, id);
    wait_result(id);

    // Trim pin change inside a conversion acts one conversion later
    queue_conversion(10.0 + 0.5 * lsb_mv(), 5'd16, before_change);
    wait_clock(40);
    t_in = 5'd24;
    queue_conversion(10.0 + 0.5 * lsb_mv(), 5'd24, after_change);
    wait_result(after_change);
    if (expected_code(10.0 + 0.5 * lsb_mv(), 16) == expected_code(10.0 + 0.5 * lsb_mv(), 24))
      fail("trim codes 16 and 24 give the same code, so the pin change test proves nothing");
    if (code_of[before_change] != expected_code(10.0 + 0.5 * lsb_mv(), 16))
      fail($sformatf("conversion with the pin change reads %0d, not the code of T 16",
                     code_of[before_change]));
    if (code_of[after_change] != expected_code(10.0 + 0.5 * lsb_mv(), 24))
      fail($sformatf("conversion after the pin change reads %0d, not the code of T 24",
                     code_of[after_change]));

    // Reset in the middle of a conversion
    queue_conversion(5.0 + 0.5 * lsb_mv(), 5'd16, aborted);
    wait_clock(37);
    #30 rst_n = 1'b0;
    #1 check_idle();
    queue_conversion(7.5 + 0.5 * lsb_mv(), 5'd9, after_reset);
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b1;
    wait_clock(50);
    t_in = 5'd20;
    queue_conversion(7.5 + 0.5 * lsb_mv(), 5'd20, after_second_change);
    wait_result(after_second_change);
    if (code_of[aborted] >= 0) fail("the conversion cut by reset gave a code");
    if (after_reset != aborted + 1) fail("reset did not start a fresh conversion");
    if (code_of[after_reset] != expected_code(7.5 + 0.5 * lsb_mv(), 9))
      fail($sformatf("first conversion after reset reads %0d, not the code of T 9",
                     code_of[after_reset]));
    if (code_of[after_second_change] != expected_code(7.5 + 0.5 * lsb_mv(), 20))
      fail($sformatf("second conversion after reset reads %0d, not the code of T 20",
                     code_of[after_second_change]));

    // Every started conversion but the cut one and the running one ended in one DONE
    @(negedge clk);
    if (done_pulses != conversions - 2)
      fail($sformatf("%0d DONE pulses for %0d conversions", done_pulses, conversions - 2));

    $display("conversions run: %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bound on simulated time, far beyond the scenario's 600 conversions
  initial begin
    #20_000_000;
    fail("scenario did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
