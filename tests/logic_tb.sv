// Self-checking testbench of the conversion control around the real-number model.
`timescale 1ns/1ps

module logic_tb;

  localparam realtime HALF = 20ns;
  localparam realtime PERIOD = 2 * HALF;
  localparam int FRAME = 20;
  localparam realtime FRAME_TIME = FRAME * PERIOD;
  localparam real VREF = 1.2;
  localparam real LSB = 2.4 / 1024;

  // MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       test_mode = 1'b0;
  logic [9:0] test_code = 10'd0;
  real        vinp = 0.6;
  real        vinn = 0.6;
  real        slope_p = 0.0;
  real        slope_n = 0.0;
  real        ripple_origin_ns = 0.0;
  logic [9:0] data;
  logic       valid, test_decision;

  borsar_model dut (.*);

  always #(HALF) clk = ~clk;

  // DRIVE OUTPUTS
  wire       sample_top = dut.sample_top;
  wire       sample_in = dut.sample_in;
  wire       conv = dut.conv;
  wire       latch_clk = dut.latch_clk;
  wire       amp_on = dut.amp_on;
  wire       tail_track = dut.tail_track;
  wire [9:0] hi = dut.hi;
  wire [9:0] lo = dut.lo;

  // CHECK COUNTS
  int checks = 0;
  int failures = 0;

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %.1f ns: %s", $realtime / 1ns, what);
    end
  endtask

  // INPUT
  real input_volts = 0.0;

  task automatic set_input(input real volts);
    input_volts = volts;
    vinp = 0.6 + volts / 2.0;
    vinn = 0.6 - volts / 2.0;
  endtask

  function automatic real transition(input int code);
    return -VREF + code * LSB;
  endfunction

  function automatic real centre(input int code);
    return transition(code) + LSB / 2.0;
  endfunction

  function automatic int ideal_code(input real volts);
    real position;
    position = (volts + VREF) / LSB;
    if (position < 0.0) return 0;
    if (position >= 1023.0) return 1023;
    return int'($floor(position));
  endfunction

  // REFERENCE FRAME
  // Counted from the pins alone. EN low is a reset like RST_N low. Frame 0
  // starts at the third rising edge after the later of the two releases and
  // runs in normal mode, because the mode flops are cleared in reset. Every
  // later frame takes the TEST_MODE that stood at the rising edge two clocks
  // before its start, and the TEST_CODE at its start.
  event    frame_started;
  realtime frame_start_time = 0.0;
  realtime reset_time = -1.0;
  bit      started = 1'b0;        // outputs are checked from the first reset on
  bit      in_reset = 1'b0;
  bit      running = 1'b0;
  int      release_edges = 0;
  int      clock_number = 0;
  int      frame = 0;             // frames since release
  bit      mode_one_back = 1'b0;  // TEST_MODE at the previous rising edge
  bit      mode_two_back = 1'b0;
  bit      frame_forced = 1'b0;
  bit      previous_forced = 1'b0;
  int      frame_code = 0;
  real     frame_volts = 0.0;
  bit      frame_strobed = 1'b0;
  bit      expected_valid = 1'b0;
  int      expected_data = 0;
  bit      expected_decision = 1'b0;
  int      latch_firings = 0;
  int      code_strobes = 0;
  int      decision_strobes = 0;
  bit      edge_decisions = 1'b0;  // the bench moves the decision at the capturing edges
  bit      after_standby = 1'b0;   // the last reset came from EN
  int      standby_code_strobes = 0;
  int      standby_decision_strobes = 0;

  always @(negedge rst_n or negedge en) begin
    after_standby = rst_n && !en;
    reset_time = $realtime;
    started = 1'b1;
    in_reset = 1'b1;
    running = 1'b0;
    release_edges = 0;
    expected_valid = 1'b0;
    expected_data = 0;
    expected_decision = 1'b0;
  end

  task automatic start_frame(input bit forced);
    previous_forced = frame_forced;
    frame_forced = forced;
    frame_code = test_code;
    frame_strobed = frame >= 1 && frame_forced == previous_forced;
    latch_firings = 0;
    frame_start_time = $realtime;
    -> frame_started;
  endtask

  always @(posedge latch_clk) latch_firings++;

  always @(posedge clk) begin
    bit mode_taken;
    mode_taken = mode_two_back;
    mode_two_back = mode_one_back;
    mode_one_back = test_mode;
    expected_valid = 1'b0;

    if (in_reset) begin
      if (rst_n && en) begin
        release_edges++;
        if (release_edges == 3) begin
          in_reset = 1'b0;
          running = 1'b1;
          clock_number = 0;
          frame = 0;
          frame_forced = 1'b0;
          start_frame(1'b0);
        end
      end
    end else if (running) begin
      clock_number++;
      if (clock_number == FRAME) begin
        check($sformatf("%0d latch firings in frame %0d, %s mode", latch_firings, frame,
                        frame_forced ? "DAC-force" : "normal"),
              latch_firings == (frame_forced ? 1 : 10));
        clock_number = 0;
        frame++;
        start_frame(mode_taken);
      end

      if (clock_number == 8) frame_volts = input_volts;

      if (frame_forced && frame_strobed && clock_number == 10) begin
        expected_valid = 1'b1;
        if (!edge_decisions) expected_decision = frame_volts >= transition(frame_code);
        decision_strobes++;
        if (after_standby && frame == 2) standby_decision_strobes++;
      end
      if (!frame_forced && frame_strobed && clock_number == 19) begin
        expected_valid = 1'b1;
        if (!edge_decisions) expected_data = ideal_code(frame_volts);
        code_strobes++;
        if (after_standby && frame == 1) standby_code_strobes++;
      end
    end
  end

  // DECISION AT THE CAPTURING EDGE
  // The bench drives the decision itself and moves it 1 ps before, at or 1 ps
  // after each rising edge. A flop that captures a moving decision can resolve
  // either way, so after each of the edges that decide bits 9 to 1 the bench
  // also flips the decided bit in hi_state at random. Bit 0 is left alone,
  // because data[0] takes its decision too.
  int      edge_seed = 5;
  int      flip_seed = 7;
  int      flips = 0;
  realtime flip_time = -1.0;

  always @(negedge clk)
    if (edge_decisions) begin
      int offset;
      offset = $urandom(edge_seed) % 3;
      #(HALF - 1ps + offset * 1ps);
      if (edge_decisions) force dut.decision = 1'($urandom(edge_seed));
    end

  always @(posedge clk)
    if (edge_decisions) begin
      logic [9:0] flipped;
      #2ps;
      if (running && !frame_forced && clock_number >= 10 && clock_number <= 18 &&
          $urandom(flip_seed) % 2 == 1) begin
        flipped = dut.u_control.hi_state ^ (10'd1 << (19 - clock_number));
        force dut.u_control.hi_state = flipped;
        release dut.u_control.hi_state;
        flip_time = $realtime;
        flips++;
      end
    end

  // EXPECTED DRIVE OUTPUTS
  function automatic logic [9:0] trial_code(input int code, input int bit_index);
    logic [9:0] above;
    above = 10'(code) & ~((10'd2 << bit_index) - 10'd1);
    return above | (10'd1 << bit_index);
  endfunction

  // The code on the array in a converting half clock. With the decision moved
  // at the edge, only the bit decided at this clock's edge is free.
  logic [9:0] clock_hi = '0;  // hi in the high half of the clock before

  function automatic logic [9:0] array_code(input bit low);
    int decided;
    logic [9:0] code;
    if (frame_forced) return clock_number == 9 ? 10'(frame_code) : 10'd512;
    if (edge_decisions && clock_number >= 10) begin
      if (low) return clock_hi;
      decided = 19 - clock_number;
      code = (clock_hi & ~((10'd2 << decided) - 10'd1)) | (hi & (10'd1 << decided));
      if (clock_number <= 18) code |= 10'd1 << (18 - clock_number);
      return code;
    end
    if (clock_number == 19) return 10'(ideal_code(frame_volts));
    return trial_code(ideal_code(frame_volts), 18 - clock_number);
  endfunction

  // OUTPUT CHECKS
  // Made in the middle of each half clock, away from every edge.
  task automatic check_outputs(input bit low);
    string where;
    bit sampling, input_on, amplifying, tracking, converting, evaluating;
    logic [9:0] hi_expected;

    if (running)
      where = $sformatf("frame %0d %s, clock %0d %s half, input %.5f V, TEST_CODE %0d", frame,
                        frame_forced ? "DAC-force" : "normal", clock_number,
                        low ? "low" : "high", frame_volts, frame_code);
    else
      where = en ? "reset" : "standby";

    // Edge frames take their strobed values from the outputs.
    if (running && edge_decisions && !low && expected_valid) begin
      if (frame_forced) begin
        check({"unknown test_decision in ", where}, !$isunknown(test_decision));
        expected_decision = test_decision;
      end else begin
        check($sformatf("data %0d against hi %0d in %s", data, hi, where), data === hi);
        expected_data = hi;
      end
    end

    // Icarus reads a concatenation of more than 32 bits as unknown in $isunknown,
    // so amp_on is tested apart.
    check({"unknown output in ", where},
          !$isunknown({valid, data, test_decision, hi, lo}) && !$isunknown({amp_on, tail_track}));
    check($sformatf("valid %b in %s", valid, where), valid === expected_valid);
    check($sformatf("data %0d, not %0d, in %s", data, expected_data, where),
          data === 10'(expected_data));
    check($sformatf("test_decision %b in %s", test_decision, where),
          test_decision === expected_decision);

    // Phases of the switches and the latch
    sampling = running && clock_number <= 7;
    input_on = sampling || (running && clock_number == 8 && !low);
    amplifying = running && clock_number >= 7 && clock_number <= 18;
    tracking = running && ((clock_number == 7 && low) || (clock_number >= 8 && clock_number <= 17) ||
                           (clock_number == 18 && !low));
    converting = running && ((clock_number >= 9 && clock_number <= 18) ||
                             (clock_number == 19 && !low));
    evaluating = running && low && clock_number >= 9 && clock_number <= (frame_forced ? 9 : 18);
    check($sformatf("sample_top %b in %s", sample_top, where), sample_top === sampling);
    check($sformatf("sample_in %b in %s", sample_in, where), sample_in === input_on);
    check($sformatf("conv %b in %s", conv, where), conv === converting);
    check($sformatf("latch_clk %b in %s", latch_clk, where), latch_clk === evaluating);
    check($sformatf("amp_on %b in %s", amp_on, where), amp_on === amplifying);
    check($sformatf("tail_track %b in %s", tail_track, where), tail_track === tracking);
    if (!en)
      check($sformatf("switches %b, hi %b, lo %b, valid %b in %s",
                      {sample_top, sample_in, conv, latch_clk, amp_on, tail_track}, hi, lo, valid, where),
            {sample_top, sample_in, conv, latch_clk, amp_on, tail_track, hi, lo, valid} === '0);

    hi_expected = converting ? array_code(low) : 10'd0;
    check($sformatf("hi %b, not %b, in %s", hi, hi_expected, where), hi === hi_expected);
    check($sformatf("lo %b, not %b, in %s", lo, converting ? ~hi_expected : 10'd0, where),
          lo === (converting ? ~hi_expected : 10'd0));
    if (!low) clock_hi = hi;
  endtask

  always @(posedge clk)
    if (started) begin
      #(HALF / 2) check_outputs(1'b0);
      #(HALF) check_outputs(1'b1);
    end

  // CONTINUOUS CHECKS
  // Read a picosecond late, once both buses have updated in the time step.
  always @(hi or lo or sample_in)
    if (started) begin
      #1ps;
      check($sformatf("hi %b and lo %b overlap", hi, lo), (hi & lo) === 10'd0);
      check($sformatf("sample_in with hi %b, lo %b", hi, lo), !(sample_in && (hi | lo) != 10'd0));
    end

  // The tail gate holds its charge only while the tail switch is off.
  always @(amp_on or tail_track)
    if (started) begin
      #1ps;
      check("tail_track high with amp_on low", !(tail_track === 1'b1 && amp_on !== 1'b1));
    end

  // ARRAY CODE AT THE BUS EDGES
  // Icarus updates conv and the code in one time step, but in silicon a code
  // that changes at the edge where conv turns the buses on or off pulses
  // single switches of the array. The code is read a picosecond after each
  // edge of conv.
  wire [9:0] code_state = dut.u_control.hi_state;
  realtime   code_changed = -1.0;

  always @(code_state) code_changed = $realtime;

  always @(conv)
    if (started && !in_reset && $realtime != reset_time) begin
      realtime edge_time;
      edge_time = $realtime;
      #1ps;
      check($sformatf("array code changes at the conv edge at %.3f ns", edge_time / 1ns),
            code_changed != edge_time);
    end

  // Every output changes at most once in a time step, and only at a clock edge,
  // at the assertion of reset or EN low, or at a flip of the bench.
  realtime changed[11];

  initial foreach (changed[index]) changed[index] = -1.0;

  task automatic check_edge(input string name, input int index);
    bit on_edge;
    on_edge = $realtime == reset_time || $realtime == flip_time ||
              $realtime / HALF == $floor($realtime / HALF);
    if (started) begin
      check($sformatf("%s changes off a clock edge at %.3f ns", name, $realtime / 1ns), on_edge);
      check($sformatf("%s glitches at %.3f ns", name, $realtime / 1ns),
            $realtime != changed[index] || $realtime == reset_time);
    end
    changed[index] = $realtime;
  endtask

  always @(sample_top)    check_edge("sample_top", 0);
  always @(sample_in)     check_edge("sample_in", 1);
  always @(conv)          check_edge("conv", 2);
  always @(latch_clk)     check_edge("latch_clk", 3);
  always @(hi)            check_edge("hi", 4);
  always @(lo)            check_edge("lo", 5);
  always @(data)          check_edge("data", 6);
  always @(valid)         check_edge("valid", 7);
  always @(test_decision) check_edge("test_decision", 8);
  always @(amp_on)        check_edge("amp_on", 9);
  always @(tail_track)    check_edge("tail_track", 10);

  // STIMULUS
  // The input, mode and code of frame n+1 are set in clock 12 of frame n.
  task automatic next_frame(input bit forced, input real volts, input int code);
    #(12 * PERIOD + 5ns);
    test_mode = forced;
    test_code = 10'(code);
    set_input(volts);
    @(frame_started);
  endtask

  // A new input in clock 12 of every frame, while wandering
  bit wander = 1'b0;
  int wander_seed = 11;

  always @(frame_started)
    if (wander) begin
      #(12 * PERIOD + 5ns);
      if (wander) set_input(centre(100 + $urandom(wander_seed) % 600));
    end

  // Pulls RST_N, or EN for a standby, low in a frame and lets it go at a given
  // half clock of the frame grid at least two clocks later.
  task automatic reset_and_release(input realtime assert_offset, input int release_half,
                                   input bit standby = 1'b0);
    realtime elapsed, target;
    @(frame_started);
    #(assert_offset);
    if (standby) en = 1'b0;
    else         rst_n = 1'b0;
    #(2 * PERIOD);
    elapsed = $realtime - frame_start_time;
    target = release_half * HALF + HALF / 2;
    while (target <= elapsed) target += FRAME_TIME;
    #(target - elapsed);
    if (standby) en = 1'b1;
    else         rst_n = 1'b1;
  endtask

  int carries[] = '{1, 128, 256, 384, 512, 640, 768, 896, 1023};
  real over_range[] = '{-2.4, -1.3, -1.2, 1.2, 1.3, 2.4};

  initial begin
    int code;

    // A zero input lies on the transition into code 512, so start at a centre
    set_input(centre(512));
    #(HALF / 4) rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    @(frame_started);

    // CONVERSION OVER THE WHOLE RANGE
    for (int index = 0; index < 1024; index++)
      next_frame(1'b0, centre((index * 389 + 17) % 1024), 0);
    foreach (carries[index]) begin
      next_frame(1'b0, transition(carries[index]) - 0.05 * LSB, 0);
      next_frame(1'b0, transition(carries[index]) + 0.05 * LSB, 0);
    end
    foreach (over_range[index]) next_frame(1'b0, over_range[index], 0);

    // DAC-FORCE FRAMES
    // Codes stay within 512 of the input's own code, as on the tester.
    foreach (carries[index]) begin
      code = carries[index];
      next_frame(1'b1, transition(code) + 0.05 * LSB, code);
      next_frame(1'b1, transition(code) - 0.05 * LSB, code);
      next_frame(1'b1, centre(code), code + 1 > 1023 ? 1023 : code + 1);
      next_frame(1'b1, centre(code), code - 1);
      next_frame(1'b0, centre(code), 0);
      next_frame(1'b1, centre(code), code > 511 ? code - 512 : code + 512);
      next_frame(1'b1, centre(code), code > 511 ? code - 511 : code + 511);
    end
    next_frame(1'b1, -1.3, 0);
    next_frame(1'b1, 1.3, 1023);
    next_frame(1'b1, transition(1023) - 0.05 * LSB, 1023);
    next_frame(1'b0, centre(512), 0);
    next_frame(1'b0, centre(511), 0);

    // TEST_MODE AND TEST_CODE TOGGLED AT EVERY HALF CLOCK
    wander = 1'b1;
    for (int half = 0; half < 2 * FRAME; half++) begin
      @(frame_started);
      #(half * HALF + HALF / 2);
      test_mode = ~test_mode;
      test_code = test_code == 10'd400 ? 10'd401 : 10'd400;
      repeat (3) @(frame_started);
    end

    // TEST_CODE alone, with the input between the two codes
    wander = 1'b0;
    test_mode = 1'b1;
    test_code = 10'd600;
    set_input(centre(600));
    repeat (3) @(frame_started);
    for (int half = 0; half < 2 * FRAME; half++) begin
      @(frame_started);
      #(half * HALF + HALF / 2);
      test_code = test_code == 10'd600 ? 10'd601 : 10'd600;
    end

    // RESET ASSERTED AND RELEASED AT EVERY HALF CLOCK
    // The pins move a quarter clock into the frame, because the gated clock
    // reaches the flops a delta after the bench has seen the edge.
    wander = 1'b1;
    for (int half = 0; half < 2 * FRAME; half++) begin
      #(HALF / 2);
      test_mode = half[0];
      test_code = 10'(300 + half);
      if (half % 4 == 3)
        fork
          #(3 * PERIOD) test_mode = ~test_mode;
        join_none
      reset_and_release(((half * 7 + 3) % (2 * FRAME)) * HALF + 5ns, half);
      repeat (3) @(frame_started);
    end
    wander = 1'b0;
    repeat (2) @(frame_started);

    // EN DROPPED AND RAISED AT EVERY HALF CLOCK
    // In normal frames, then in DAC-force frames. After a standby the first
    // forced frame follows a change of mode, so frame 2 is the first strobed.
    wander = 1'b1;
    for (int forced = 0; forced < 2; forced++) begin
      #(HALF / 2);
      test_mode = forced[0];
      test_code = 10'd450;
      repeat (3) @(frame_started);
      for (int half = 0; half < 2 * FRAME; half++) begin
        reset_and_release(half * HALF + 5ns, (half * 11 + 5) % (2 * FRAME), 1'b1);
        repeat (3) @(frame_started);
      end
    end

    // A standby of three frames
    #(HALF / 2);
    test_mode = 1'b0;
    repeat (3) @(frame_started);
    @(frame_started);
    #(9 * PERIOD + 5ns) en = 1'b0;
    #(3 * FRAME_TIME) en = 1'b1;
    repeat (3) @(frame_started);
    wander = 1'b0;
    repeat (2) @(frame_started);

    // DECISION AT THE CAPTURING EDGE
    test_mode = 1'b0;
    set_input(centre(511));
    repeat (3) @(frame_started);
    edge_decisions = 1'b1;
    repeat (40) @(frame_started);
    #(PERIOD) test_mode = 1'b1;
    test_code = 10'd700;
    repeat (25) @(frame_started);
    #(PERIOD) test_mode = 1'b0;
    repeat (2) @(frame_started);
    edge_decisions = 1'b0;
    #(PERIOD) release dut.decision;
    repeat (3) @(frame_started);

    // Every part must have run
    check($sformatf("%0d code strobes", code_strobes), code_strobes >= 1140);
    check($sformatf("%0d decision strobes", decision_strobes), decision_strobes >= 120);
    check($sformatf("%0d flips", flips), flips >= 100);
    check($sformatf("%0d code strobes in frame 1 after a standby", standby_code_strobes),
          standby_code_strobes >= 2 * FRAME);
    check($sformatf("%0d decision strobes in frame 2 after a standby", standby_decision_strobes),
          standby_decision_strobes >= 2 * FRAME);
    $display("logic_tb: %0d checks, %0d code strobes, %0d decision strobes, %0d flips", checks,
             code_strobes, decision_strobes, flips);
    $display("logic_tb: %0d code and %0d decision strobes after a standby", standby_code_strobes,
             standby_decision_strobes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
