// Real-number model of the borsar converter around its own control.
`timescale 1ns/1ps

module borsar_model (
  input  real        vinp,
  input  real        vinn,
  input  real        slope_p,           // dVINP/dt at the sampling instant, V/s
  input  real        slope_n,
  input  real        ripple_origin_ns,  // time at which the VDD ripple last rose
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       test_mode,
  input  logic [9:0] test_code,
  output logic [9:0] data,
  output logic       valid,
  output logic       test_decision
);

  localparam real RIPPLE_PERIOD_NS = 160.0;
  localparam real RIPPLE_STEP_NS = 20.0;
  localparam real REGENERATION_NS = 2.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  LAG_ROWS = 32;

  // PARAMETERS FROM BLOCK RUNS
  // Every voltage is the differential top-plate voltage v(topn) - v(topp).
  real plate_zero;             // at code 0 with a zero input
  real input_gain;             // per volt of sampled VINP - VINN
  real bit_step [10];          // fall of the plate voltage when bit k is set
  real threshold;              // comparator threshold, clean supply
  real comparator_noise;       // rms, estimate from .noise
  real ripple_shift [8];       // threshold shift against ripple phase, 20 ns steps
  real top_capacitance;        // one top node, differential mode, for kT/C
  real temperature;            // degrees C
  bit  ripple_on;
  bit  noise_on;
  int  seed;

  // CONTROL
  logic       decision;
  logic       sample_top, sample_in, conv, latch_clk, amp_on, tail_track;
  logic [9:0] hi, lo;

  control u_control (
    .clk, .rst_n, .en, .decision, .test_mode, .test_code,
    .sample_top, .sample_in, .conv, .latch_clk, .amp_on, .tail_track, .hi, .lo,
    .data, .valid, .test_decision
  );

  // PARAMETER FILE
  // Icarus reads %s into a vector, not a string, so names are compared as
  // vectors. Slots 0 to 9 are the bit steps and 10 to 17 the ripple shifts.
  localparam int PARAMETERS = 24;

  task read_parameters(input string path);
    int            file;
    reg [8*40-1:0] name;
    real           value;
    int            index;
    int            slot;
    int            count;
    bit            seen [PARAMETERS];

    count = 0;
    foreach (seen[k]) seen[k] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: can't open parameter file %s", path);
    while (count < 100 && $fscanf(file, "%s %f\n", name, value) == 2) begin
      count++;
      if ($sscanf(name, "bit_step_%d", index) == 1 && index >= 0 && index < 10) begin
        slot = index;
        bit_step[index] = value;
      end else if ($sscanf(name, "ripple_shift_%d", index) == 1 && index >= 0 && index < 8) begin
        slot = 10 + index;
        ripple_shift[index] = value;
      end else if (name == "plate_zero") begin
        slot = 18;
        plate_zero = value;
      end else if (name == "input_gain") begin
        slot = 19;
        input_gain = value;
      end else if (name == "threshold") begin
        slot = 20;
        threshold = value;
      end else if (name == "comparator_noise") begin
        slot = 21;
        comparator_noise = value;
      end else if (name == "top_capacitance") begin
        slot = 22;
        top_capacitance = value;
      end else if (name == "temperature") begin
        slot = 23;
        temperature = value;
      end else
        $fatal(1, "model: unknown parameter %0s in %s", name, path);
      if (seen[slot]) $fatal(1, "model: parameter %0s is given twice in %s", name, path);
      seen[slot] = 1'b1;
    end
    if (!$feof(file)) $fatal(1, "model: unreadable line in %s after %0d parameters", path, count);
    $fclose(file);
    for (int k = 0; k < PARAMETERS; k++)
      if (!seen[k]) $fatal(1, "model: %s has no %0s", path, parameter_name(k));
    if (top_capacitance <= 0.0) $fatal(1, "model: top_capacitance in %s is not positive", path);
  endtask

  function automatic string parameter_name(input int slot);
    string names [6] = '{"plate_zero", "input_gain", "threshold", "comparator_noise",
                         "top_capacitance", "temperature"};
    if (slot < 10) return $sformatf("bit_step_%0d", slot);
    if (slot < 18) return $sformatf("ripple_shift_%0d", slot - 10);
    return names[slot - 18];
  endfunction

  // LAG TABLE
  // Rows "p VOLTS NS" and "n VOLTS NS" in rising order of VOLTS give each side's tracking lag,
  // less the mean delay, at its own input voltage. Without +lag=FILE an input that moves at its
  // sampling instant stops the model.
  bit  lag_given;
  real lag_volts [2][LAG_ROWS];
  real lag_ns [2][LAG_ROWS];
  int  lag_count [2];

  task read_lag(input string path);
    int         file;
    reg [8*4-1:0] side;
    real        volts, lag;
    int         index;

    lag_count = '{0, 0};
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: can't open lag file %s", path);
    while ($fscanf(file, "%s %f %f\n", side, volts, lag) == 3) begin
      if (side == "p") index = 0;
      else if (side == "n") index = 1;
      else $fatal(1, "model: unknown side %0s in %s", side, path);
      if (lag_count[index] == LAG_ROWS) $fatal(1, "model: over %0d rows of side %0s in %s", LAG_ROWS, side, path);
      if (lag_count[index] > 0 && volts <= lag_volts[index][lag_count[index] - 1])
        $fatal(1, "model: side %0s rows of %s are not in rising order of voltage", side, path);
      lag_volts[index][lag_count[index]] = volts;
      lag_ns[index][lag_count[index]] = lag;
      lag_count[index]++;
    end
    if (!$feof(file)) $fatal(1, "model: unreadable line in %s", path);
    $fclose(file);
    if (lag_count[0] < 2 || lag_count[1] < 2) $fatal(1, "model: %s needs two rows or more a side", path);
    lag_given = 1'b1;
  endtask

  // Linear between rows, held beyond the ends
  function automatic real lag_at(input int index, input real volts);
    int last = lag_count[index] - 1;
    if (volts <= lag_volts[index][0]) return lag_ns[index][0];
    if (volts >= lag_volts[index][last]) return lag_ns[index][last];
    for (int k = 1; k <= last; k++)
      if (volts <= lag_volts[index][k])
        return lag_ns[index][k - 1] + (lag_ns[index][k] - lag_ns[index][k - 1])
          * (volts - lag_volts[index][k - 1]) / (lag_volts[index][k] - lag_volts[index][k - 1]);
    return lag_ns[index][last];
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters=FILE");
    read_parameters(path);
    lag_given = 1'b0;
    if ($value$plusargs("lag=%s", path)) read_lag(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    ripple_on = $test$plusargs("ripple");
    noise_on = !$test$plusargs("quiet");
  end

  // GAUSSIAN DRAW
  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // SAMPLING
  // The top plates are cut from VREF when sample_top falls, which fixes the
  // charge. Each bottom plate then holds its input of a lag earlier, and each
  // top node kT/C of its own capacitance, which the differential plate
  // voltage carries at every trial.
  real sampled_input;
  real sampled_noise;

  always @(negedge sample_top) begin
    if (!lag_given && (slope_p != 0.0 || slope_n != 0.0))
      $fatal(1, "model: the input moves at its sampling instant, and no +lag=FILE is given");
    if (lag_given)
      sampled_input = (vinp - lag_at(0, vinp) * 1.0e-9 * slope_p) - (vinn - lag_at(1, vinn) * 1.0e-9 * slope_n);
    else
      sampled_input = vinp - vinn;
    sampled_noise = 0.0;
    if (noise_on)
      sampled_noise = normal()
        * $sqrt(2.0 * BOLTZMANN * (temperature + 273.15) / top_capacitance);
  end

  // TRIAL
  real plate;

  function automatic real plate_voltage(input logic [9:0] code);
    real sum = plate_zero + input_gain * sampled_input + sampled_noise;
    for (int k = 0; k < 10; k++)
      if (code[k]) sum -= bit_step[k];
    return sum;
  endfunction

  // COMPARATOR
  // The latch fires on the rising edge of its clock and the SR latch keeps
  // the decision until the next firing. A firing with the preamplifier off
  // gives an unknown decision, because the latch then resolves its own offset
  // rather than the plates.
  function automatic real ripple_threshold(input real time_ns);
    real phase;
    int  index;
    if (!ripple_on) return 0.0;
    phase = time_ns - ripple_origin_ns;
    phase = phase - RIPPLE_PERIOD_NS * $floor(phase / RIPPLE_PERIOD_NS);
    index = int'($floor(phase / RIPPLE_STEP_NS + 0.5)) % 8;
    return ripple_shift[index];
  endfunction

  initial decision = 1'b0;

  always @(posedge latch_clk) begin
    real margin;
    plate = plate_voltage(hi);
    margin = plate - threshold - ripple_threshold($realtime);
    if (noise_on) margin += comparator_noise * normal();
    decision <= #(REGENERATION_NS) amp_on === 1'b1 ? margin > 0.0 : 1'bx;
  end

endmodule
