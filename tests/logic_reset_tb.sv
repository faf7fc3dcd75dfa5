// Reset testbench of the conversion control that counts unknown and wrong outputs.
`timescale 1ns/1ps

module logic_reset_tb;

  localparam realtime HALF = 20ns;
  localparam realtime PERIOD = 2 * HALF;
  localparam realtime FRAME_TIME = 20 * PERIOD;

  // DUT
  // TEST_CODE and the decision start unknown, and so do the flops until the first reset.
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       decision = 1'bx;
  logic       test_mode = 1'b0;
  logic [9:0] test_code = 'x;
  logic       sample_top, sample_in, conv, latch_clk, amp_on, tail_track, valid, test_decision;
  logic [9:0] hi, lo, data;

  control dut (.*);

  always #(HALF) clk = ~clk;

  // COMPARATOR
  // The decision is unknown from just after each rising edge until the latch
  // has fired, so it is unknown through sampling and in every clock that does
  // not evaluate.
  int decision_seed = 3;

  always @(posedge clk) #2ns decision = 1'bx;
  always @(posedge latch_clk) #3ns decision = 1'($urandom(decision_seed));

  // UNKNOWN OUTPUTS
  wire [37:0] outputs = {sample_top, sample_in, conv, latch_clk, amp_on, tail_track, hi, lo, data, valid,
                         test_decision};
  string      names[38];
  bit  [37:0] unknown = '0;
  bit         started = 1'b0;
  int         samples = 0;
  int         strobes = 0;

  initial begin
    names[37] = "sample_top";
    names[36] = "sample_in";
    names[35] = "conv";
    names[34] = "latch_clk";
    names[33] = "amp_on";
    names[32] = "tail_track";
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      names[22 + bit_index] = $sformatf("hi[%0d]", bit_index);
      names[12 + bit_index] = $sformatf("lo[%0d]", bit_index);
      names[2 + bit_index] = $sformatf("data[%0d]", bit_index);
    end
    names[1] = "valid";
    names[0] = "test_decision";
  end

  task automatic sample();
    samples++;
    for (int index = 0; index < 38; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown %s = %b at %0t ns", names[index], outputs[index], $realtime);
      end
  endtask

  always @(negedge rst_n) started = 1'b1;

  // Read a picosecond after each change, once the time step has settled
  always @(outputs) if (started) #1ps sample();
  always @(clk) if (started) #(HALF / 2) sample();
  always @(posedge valid) strobes++;

  // RESET VALUES
  // Every output is low from the assertion of RST_N or the fall of EN until
  // the first frame starts at the third rising edge after both are high.
  int failures = 0;
  bit in_reset = 1'b0;
  int release_edges = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %.3f ns: %s", $realtime / 1ns, what);
  endtask

  task automatic check_reset_values(input string when);
    if (outputs !== '0)
      for (int index = 0; index < 38; index++)
        if (outputs[index] !== 1'b0) fail($sformatf("%s = %b %s", names[index], outputs[index], when));
  endtask

  always @(negedge rst_n or negedge en) begin
    in_reset = 1'b1;
    release_edges = 0;
    #1ps check_reset_values(rst_n ? "just after EN fell" : "just after RST_N fell");
  end

  always @(posedge clk)
    if (in_reset && rst_n && en) begin
      release_edges++;
      if (release_edges == 3) in_reset = 1'b0;
    end

  always @(clk) if (in_reset) #(HALF / 2) if (in_reset) check_reset_values("in reset");

  // WATCHDOG
  // Waits for the rising edge of one output, or counts a failure after a number
  // of clocks. The task is static because Icarus loses an automatic task's
  // arguments inside fork and join_any.
  typedef enum {LATCH_CLK, SAMPLE_TOP, CONV, VALID} watched_output;

  int            timeouts = 0;
  watched_output watched;
  int            watch_clocks;

  task wait_rise(input watched_output which, input int clocks);
    watched = which;
    watch_clocks = clocks;
    fork
      case (watched)
        LATCH_CLK:  @(posedge latch_clk);
        SAMPLE_TOP: @(posedge sample_top);
        CONV:       @(posedge conv);
        VALID:      @(posedge valid);
      endcase
      begin
        repeat (watch_clocks) @(posedge clk);
        timeouts++;
        fail($sformatf("no rising edge of %s within %0d clocks", watched.name(), watch_clocks));
      end
    join_any
    disable fork;
  endtask

  // STIMULUS
  task automatic frames(input int count);
    #(count * FRAME_TIME);
  endtask

  task automatic pulse_reset(input realtime width);
    rst_n = 1'b0;
    #(width) rst_n = 1'b1;
  endtask

  task automatic pulse_standby(input realtime width);
    en = 1'b0;
    #(width) en = 1'b1;
  endtask

  initial begin
    // Power-up with unknown state, then reset
    #(3 * PERIOD + 5ns);
    pulse_reset(2 * PERIOD);
    frames(3);

    // DAC-force frames, reset while the forced trial is decided
    test_code = 10'd517;
    test_mode = 1'b1;
    frames(3);
    wait_rise(LATCH_CLK, 40);
    #5ns pulse_reset(PERIOD + 7ns);
    frames(3);

    // Back to normal frames with TEST_CODE unknown once the mode has changed
    test_mode = 1'b0;
    frames(2);
    test_code = 'x;
    frames(3);

    // Reset while sampling, after the strobe and by a short pulse
    wait_rise(SAMPLE_TOP, 40);
    #(4 * PERIOD + 5ns) pulse_reset(3 * PERIOD);
    frames(2);
    wait_rise(VALID, 40);
    #(HALF + 5ns) pulse_reset(HALF);
    frames(2);
    wait_rise(CONV, 40);
    #(7 * PERIOD + 13ns) pulse_reset(3ns);
    frames(3);

    // EN LOW
    // Standby in a conversion, then RST_N pulsed and released while EN is low
    wait_rise(CONV, 40);
    #(3 * PERIOD + 7ns) en = 1'b0;
    frames(1);
    pulse_reset(2 * PERIOD);
    frames(2);
    en = 1'b1;
    frames(3);

    // EN low across a reset with TEST_CODE and the decision unknown, and EN
    // raised before RST_N
    test_code = 'x;
    #(5 * PERIOD + 3ns) rst_n = 1'b0;
    #(PERIOD) en = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;
    frames(1);
    rst_n = 1'b0;
    #(PERIOD) en = 1'b1;
    #(PERIOD) rst_n = 1'b1;
    frames(3);

    // Standby in a DAC-force frame and a short EN pulse while sampling
    test_code = 10'd211;
    test_mode = 1'b1;
    frames(3);
    wait_rise(LATCH_CLK, 40);
    #5ns pulse_standby(PERIOD + 7ns);
    frames(3);
    test_mode = 1'b0;
    frames(2);
    wait_rise(SAMPLE_TOP, 40);
    #(2 * PERIOD + 13ns) pulse_standby(3ns);
    frames(3);

    // A run without strobes has not exercised the outputs
    if (strobes < 10) fail($sformatf("%0d strobes", strobes));
    $display("logic_reset_tb: %0d samples, %0d strobes, %0d timeouts", samples, strobes, timeouts);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
