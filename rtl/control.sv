// Conversion control for the borsar SAR ADC.
`timescale 1ns/1ps

module control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       decision,
  input  logic       test_mode,
  input  logic [9:0] test_code,
  output logic       sample_top,
  output logic       sample_in,
  output logic       conv,
  output logic       latch_clk,
  output logic       amp_on,
  output logic       tail_track,
  output logic [9:0] hi,
  output logic [9:0] lo,
  output logic [9:0] data,
  output logic       valid,
  output logic       test_decision
);

  localparam logic [4:0] LAST_SAMPLE = 5'd7;
  localparam logic [4:0] AMP_FIRST = 5'd7;
  localparam logic [4:0] MSB_TRIAL = 5'd9;
  localparam logic [4:0] LSB_TRIAL = 5'd18;
  localparam logic [4:0] LAST_CLOCK = 5'd19;

  // RESET SYNCHRONISER
  // EN low holds the control in reset like RST_N, and only these two flops
  // and the clock gate keep the clock.
  logic [1:0] reset_sync;
  logic       reset_request_n;
  logic       rst_sync_n;

  assign reset_request_n = rst_n & en;

  always_ff @(posedge clk or negedge reset_request_n)
    if (!reset_request_n) reset_sync <= 2'b00;
    else                  reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  // CLOCK GATE
  // The gate opens at the falling edge after the release, so the first gated
  // edge is the one after the release edge, as it was on the free clock.
  logic gated_clk;

  clock_gate u_clock_gate (.clk, .enable(rst_sync_n), .gated_clk);

  // FRAME COUNTER
  // The counter rests at the last clock in reset, so the first edge after
  // release starts a frame at clock 0.
  logic [4:0] clock_index;
  logic [4:0] next_index;

  assign next_index = (clock_index == LAST_CLOCK) ? 5'd0 : clock_index + 5'd1;

  always_ff @(posedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) clock_index <= LAST_CLOCK;
    else             clock_index <= next_index;

  // DAC-FORCE MODE
  // TEST_MODE is asynchronous to the frame, so it passes two flops and is
  // taken, with TEST_CODE, only at the edge that starts clock 0. The tester
  // must hold TEST_CODE steady around that edge.
  logic [1:0] mode_sync;
  logic       force_frame;  // this frame applies TEST_CODE as its one trial
  logic [9:0] forced_code;
  logic       frame_start;
  logic       mode_change;

  always_ff @(posedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) mode_sync <= 2'b00;
    else             mode_sync <= {mode_sync[0], test_mode};

  assign frame_start = next_index == 5'd0;
  assign mode_change = frame_start && (mode_sync[1] != force_frame);

  always_ff @(posedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      force_frame <= 1'b0;
      forced_code <= 10'd0;
    end else if (frame_start) begin
      force_frame <= mode_sync[1];
      forced_code <= test_code;
    end

  // SAR STEP
  // One flop per bit holds the array code, and both reference buses are formed
  // from it, so a decision that moves while it is captured can set a bit either
  // way but can never turn on both of its switches.
  localparam logic [9:0] MSB_CODE = 10'b10_0000_0000;

  logic [9:0] hi_state;  // bit k on VREF when set, on VSS when clear
  logic [9:0] trial;
  logic [9:0] next_trial;
  logic [9:0] rejected;
  logic [9:0] hi_decided;

  always_comb begin
    trial = 10'd0;
    if (clock_index >= MSB_TRIAL && clock_index <= LSB_TRIAL)
      trial[LSB_TRIAL - clock_index] = 1'b1;
  end

  // Kept as gates rather than an if, so that an unknown decision shows up in
  // the code instead of reading as a reject.
  assign next_trial = trial >> 1;
  assign rejected   = trial & {10{~decision}};
  assign hi_decided = (hi_state & ~rejected) | next_trial;

  // RISING-EDGE STATE
  logic       conv_state;
  logic       latch_enable;
  logic       armed;  // frame started in the current mode

  always_ff @(posedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample_top    <= 1'b0;
      amp_on        <= 1'b0;
      conv_state    <= 1'b0;
      latch_enable  <= 1'b0;
      hi_state      <= 10'd0;
      data          <= 10'd0;
      valid         <= 1'b0;
      armed         <= 1'b0;
      test_decision <= 1'b0;
    end else begin
      sample_top   <= next_index <= LAST_SAMPLE;
      conv_state   <= next_index >= MSB_TRIAL;
      valid        <= 1'b0;

      // The preamplifier tail turns on a clock before the top plates leave VREF,
      // so its channel charge is drawn while they are still held and the sampled
      // state is the same as with a tail that never turns off.
      amp_on <= next_index >= AMP_FIRST && next_index <= LSB_TRIAL;

      // A forced frame evaluates the latch in clock 9 only.
      if (force_frame)
        latch_enable <= next_index == MSB_TRIAL;
      else
        latch_enable <= next_index >= MSB_TRIAL && next_index <= LSB_TRIAL;

      // The first trial code is set a clock early, while conv holds both buses
      // off, so that hi_state and conv_state never change at the same edge.
      // A forced code holds for its one trial. The array then returns to the
      // MSB trial, so a far code lifts a top plate far above the supply for
      // one clock rather than to the end of the frame.
      if (next_index == MSB_TRIAL - 5'd1)
        hi_state <= force_frame ? forced_code : MSB_CODE;
      else if (next_index > MSB_TRIAL && force_frame)
        hi_state <= MSB_CODE;
      else if (next_index > MSB_TRIAL)
        hi_state <= hi_decided;

      // The first frame after reset or after a change of mode is never strobed.
      if (mode_change)
        armed <= 1'b0;
      else if (next_index == LAST_CLOCK)
        armed <= 1'b1;

      if (force_frame && next_index == MSB_TRIAL + 5'd1) begin
        valid <= armed;
        if (armed) test_decision <= decision;
      end

      // data[0] and hi_state[0] take the last decision apart. hi_state[0] drives
      // the array only for the half clock before the release, so a late
      // decision that splits them changes no result.
      if (!force_frame && next_index == LAST_CLOCK) begin
        valid <= armed;
        if (armed) data <= hi_decided;
      end
    end

  // FALLING-EDGE STATE
  // An output that changes on a falling edge joins a rising-edge flop and a
  // falling-edge flop in one gate. The two never change together, so the gate
  // cannot glitch.
  logic input_hold;
  logic released;

  always_ff @(negedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      input_hold <= 1'b0;
      released   <= 1'b0;
      tail_track <= 1'b0;
    end else begin
      input_hold <= clock_index == LAST_SAMPLE;
      released   <= clock_index == LAST_CLOCK;

      // The preamplifier's tail gate joins the bias half a clock after amp_on
      // rises and leaves it half a clock before amp_on falls, so the tail
      // switch never moves while the gate is on the shared bias line.
      tail_track <= clock_index >= AMP_FIRST && clock_index < LSB_TRIAL;
    end

  // OUTPUTS
  assign sample_in     = sample_top | input_hold;
  assign conv          = conv_state & ~released;
  assign hi            = hi_state & {10{conv}};
  assign lo            = ~hi_state & {10{conv}};

  // latch_enable rises at the rising edge of clock 9, so it must arrive after
  // the inverted clock has fallen. This is a clock-gating check in timing.
  assign latch_clk = latch_enable & ~clk;

endmodule
