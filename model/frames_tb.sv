// Frame-by-frame driver of the borsar model from a stimulus file.
`timescale 1ns/1ps

module frames_tb;

  localparam realtime HALF = 20ns;
  localparam int MAX_FRAMES = 100000;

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

  // STIMULUS
  // One line a frame: "normal VD SLOPE" or "force VD CODE", VD in volts and
  // SLOPE its dVD/dt at the sampling instant in V/s. The first line is the
  // frame after reset, which is never strobed.
  real   input_volts [$];
  real   input_slopes [$];
  bit    forced [$];
  int    codes [$];
  int    output_file;
  int    ripple_seed;
  bit    ripple_random;

  initial begin
    string path;
    reg [8*8-1:0] mode;  // Icarus reads %s into a vector, not a string
    int    file, count, code, status;
    real   volts, slope;

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "frames_tb: no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "frames_tb: can't open %s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%s", mode);
      if (status != 1) break;
      if (mode == "normal") begin
        status = $fscanf(file, "%f %f\n", volts, slope);
        code = 0;
        if (status != 2) $fatal(1, "frames_tb: bad normal line %0d in %s", input_volts.size() + 1, path);
      end else if (mode == "force") begin
        status = $fscanf(file, "%f %d\n", volts, code);
        slope = 0.0;
        if (status != 2 || code < 0 || code > 1023)
          $fatal(1, "frames_tb: bad force line %0d in %s", input_volts.size() + 1, path);
      end else
        $fatal(1, "frames_tb: unknown mode '%0s' on line %0d of %s", mode, input_volts.size() + 1, path);
      input_volts.push_back(volts);
      input_slopes.push_back(slope);
      forced.push_back(mode == "force");
      codes.push_back(code);
    end
    if (!$feof(file)) $fatal(1, "frames_tb: unreadable line %0d in %s", input_volts.size() + 1, path);
    $fclose(file);
    if (input_volts.size() < 2 || input_volts.size() > MAX_FRAMES)
      $fatal(1, "frames_tb: %s holds %0d frames", path, input_volts.size());

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "frames_tb: no +codes=FILE");
    output_file = $fopen(path, "w");
    if (output_file == 0) $fatal(1, "frames_tb: can't write %s", path);
    if (!$value$plusargs("ripple_seed=%d", ripple_seed)) ripple_seed = 7;
    ripple_random = $test$plusargs("ripple");
  end

  // FRAME SEQUENCE
  // Line k+1 is applied 5 ns after the input switches of frame k open, as in
  // the transistor benches. Its input is sampled in frame k+1, and its mode
  // and code pass the two mode flops in time for the boundary of frame k+1.
  int frame = -1;

  task automatic apply(input int index);
    vinp = 0.6 + input_volts[index] / 2.0;
    vinn = 0.6 - input_volts[index] / 2.0;
    slope_p = input_slopes[index] / 2.0;
    slope_n = -input_slopes[index] / 2.0;
    test_mode = forced[index];
    test_code = 10'(codes[index]);
  endtask

  initial begin
    #1 apply(0);
    rst_n = 1'b0;
    #9 rst_n = 1'b1;
  end

  always @(posedge dut.sample_top) begin
    frame++;
    if (frame == input_volts.size()) begin
      $fclose(output_file);
      $finish;
    end
    if (ripple_random)
      ripple_origin_ns = $realtime / 1ns + 20.0 * ($urandom(ripple_seed) % 8);
  end

  always @(negedge dut.sample_in) begin
    #5;
    if (frame + 1 < input_volts.size()) apply(frame + 1);
  end

  // RESULTS
  // VALID is read in the low half of the clock, away from the edge that
  // starts the next frame.
  always @(negedge clk)
    if (valid) begin
      if (dut.u_control.force_frame)
        $fwrite(output_file, "frame %0d decision %0d\n", frame, test_decision);
      else
        $fwrite(output_file, "frame %0d code %0d\n", frame, data);
    end

endmodule
