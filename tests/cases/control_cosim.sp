control pin mapping through d_cosim

* Paths are relative to the project root, where ngspice must be started.

.param vdd=1.8
.param bridge_delay=10p
.param logic_delay=100p
.param edge=100p
.csparam vdd={vdd}
.csparam latency={bridge_delay + logic_delay + edge/2}

* SOURCES
* Rising clock edges cross half supply at 20 ns + k * 40 ns. Reset is released
* at 50 ns, so clock 0 of the first frame is the edge at 140 ns. EN falls at
* 2610 ns, in clock 1 of the fourth frame, and stays low to the end.
vclk clk 0 pulse(0 {vdd} 19.5n 1n 1n 19n 40n)
vrst rst_n 0 pwl(0 0 49.5n 0 50.5n {vdd})
ven en 0 pwl(0 {vdd} 2609.5n {vdd} 2610.5n 0)
vtie tie 0 0

* The decision is held from 2 ns after each falling edge and repeats high,
* high, low over three clocks, which gives 877, 438 and 731 in frames 0 to 2.
vdecision decision 0 pulse(0 {vdd} 41.5n 1n 1n 79n 120n)

* CONTROL
abridge_in [clk rst_n en decision tie] [e_clk e_rst_n e_en e_decision e_tie] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={bridge_delay} fall_delay={bridge_delay}

actl [e_clk e_rst_n e_en e_decision e_tie
+     e_tie e_tie e_tie e_tie e_tie e_tie e_tie e_tie e_tie e_tie]
+    [e_st e_sin e_conv e_latch e_amp e_track
+     e_hi9 e_hi8 e_hi7 e_hi6 e_hi5 e_hi4 e_hi3 e_hi2 e_hi1 e_hi0
+     e_lo9 e_lo8 e_lo7 e_lo6 e_lo5 e_lo4 e_lo3 e_lo2 e_lo1 e_lo0
+     e_data9 e_data8 e_data7 e_data6 e_data5 e_data4 e_data3 e_data2 e_data1 e_data0
+     e_valid e_test_decision] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/control.vvp"] delay={logic_delay}

abridge_out [e_st e_sin e_conv e_latch e_amp e_track
+            e_hi9 e_hi8 e_hi7 e_hi6 e_hi5 e_hi4 e_hi3 e_hi2 e_hi1 e_hi0
+            e_lo9 e_lo8 e_lo7 e_lo6 e_lo5 e_lo4 e_lo3 e_lo2 e_lo1 e_lo0
+            e_data9 e_data8 e_data7 e_data6 e_data5 e_data4 e_data3 e_data2 e_data1 e_data0
+            e_valid e_test_decision]
+           [d_st d_sin d_conv d_latch d_amp d_track
+            d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+            d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+            data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+            valid test_decision] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={edge} t_fall={edge}

.control
set num_threads=1
tran 50p 3300n

let half = vdd/2
* The input bridges see a crossing at the first time point after it, so an
* edge may land up to one 50 ps step after the nominal latency.
let latency_ns = latency*1e9
let early_ns = -0.01
let late_ns = 0.06
let passed = 0
let failed = 0
set separator = _
set unit = _ns
set rises_name = _rises

* SINGLE-BIT EDGES
* Each entry is a node, an edge, its count and the clock or EN edge it must
* follow. The preamplifier is on from clock 7 to clock 19 of every frame, and its tail
* gate tracks the bias from the falling edge of clock 7 to the falling edge of clock 18.
set nodes = ( d_st d_st d_st d_sin d_sin d_conv d_conv d_latch d_latch d_latch d_latch d_latch valid valid valid
+ d_amp d_amp d_amp d_amp d_track d_track d_track d_track d_st d_sin )
set edges = ( rise fall rise rise fall rise fall rise fall rise fall rise rise fall rise
+ rise fall rise fall rise fall rise fall fall fall )
set counts = ( 1 1 2 1 1 1 1 1 1 10 10 30 1 1 2 1 1 3 3 1 1 3 3 4 4 )
compose clock_ns values 140 460 940 140 480 500 920 520 540 880 900 2480 1700 1740 2500
+ 420 900 2020 2500 440 880 2040 2480 2610 2610
let index = 0
foreach node $nodes
  let index = index + 1
  set direction = $edges[$&index]
  set count = $counts[$&index]
  let crossing = -1
  meas tran crossing when v($node)=$&half $direction=$count
  let crossing_ns = crossing*1e9
  let expected_ns = clock_ns[index - 1] + latency_ns
  echo $node$separator$direction$count$unit = $&crossing_ns
  let offset_ns = crossing_ns - expected_ns
  if offset_ns gt early_ns and offset_ns lt late_ns
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL $node $direction $count expected at $&expected_ns ns"
  end
end

* PULSE COUNTS
* Rising edges over the run, in which EN ends the fourth frame in clock 1.
set nodes = ( d_st d_sin d_conv d_latch d_amp d_track valid test_decision )
compose pulses values 4 4 3 30 3 3 2 0
let points = length(time)
let index = 0
foreach node $nodes
  let index = index + 1
  let high = v($node) gt half
  let steps = high[1,points - 1] - high[0,points - 2]
  let rises = mean(steps gt 0)*(points - 1)
  let expected = pulses[index - 1]
  echo $node$rises_name = $&rises
  if abs(rises - expected) lt 0.5
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL $node rises expected $&expected"
  end
end

* BUS BIT ORDER
* Bit k is tried from the rising edge of clock 18 - k, so every bit of hi rises
* and every low bit of lo falls at its own edge. lo9 first rises when frame 1
* rejects its MSB.
foreach bit 9 8 7 6 5 4 3 2 1 0
  let crossing = -1
  meas tran crossing when v(d_hi$bit)=$&half rise=1
  let crossing_ns = crossing*1e9
  let expected_ns = 140 + 40*(18 - $bit) + latency_ns
  set suffix = _rise1_ns
  echo d_hi$bit$suffix = $&crossing_ns
  let offset_ns = crossing_ns - expected_ns
  if offset_ns gt early_ns and offset_ns lt late_ns
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL d_hi$bit rise expected at $&expected_ns ns"
  end

  let crossing = -1
  if $bit eq 9
    meas tran crossing when v(d_lo$bit)=$&half rise=1
    let expected_ns = 1340 + latency_ns
    set suffix = _rise1_ns
  else
    meas tran crossing when v(d_lo$bit)=$&half fall=1
    let expected_ns = 140 + 40*(18 - $bit) + latency_ns
    set suffix = _fall1_ns
  end
  let crossing_ns = crossing*1e9
  echo d_lo$bit$suffix = $&crossing_ns
  let offset_ns = crossing_ns - expected_ns
  if offset_ns gt early_ns and offset_ns lt late_ns
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL d_lo$bit expected at $&expected_ns ns"
  end

  let overlap = (v(d_hi$bit) gt 0.75*vdd)*(v(d_lo$bit) gt 0.75*vdd)
  let overlap_points = mean(overlap)*points
  if overlap_points eq 0
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL d_hi$bit and d_lo$bit both high"
  end
end

* CODES
* Read in the high half of clock 19, after its falling edge, and after the
* strobes of frames 1 and 2. Frame 0 is never strobed, so DATA is still 0.
set buses = ( d_hi d_lo d_hi d_lo d_hi d_hi data data data )
set names = ( hi_code lo_code hi_code lo_code hi_code hi_code data_code data_code data_code )
compose sample_ns values 910 910 930 930 1710 2510 920 1720 2520
compose expected_code values 877 146 0 0 438 731 0 438 731
let index = 0
foreach bus $buses
  let index = index + 1
  let code = 0
  let at_time = sample_ns[index - 1]*1e-9
  let sample_point = points - mean(time ge at_time)*points
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = v($bus$bit)[sample_point]
    let code = code + (level gt half)*2^$bit
  end
  let expected = expected_code[index - 1]
  let at_ns = sample_ns[index - 1]
  set name = $names[$&index]
  echo $name = $&code at $&at_ns ns
  if code eq expected
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL $name expected $&expected"
  end
end

* STANDBY
* With EN low every output stays low while the clock runs on.
set nodes = ( d_st d_sin d_conv d_latch d_amp d_track valid test_decision )
foreach bus d_hi d_lo data
  foreach bit 9 8 7 6 5 4 3 2 1 0
    set nodes = ( $nodes $bus$bit )
  end
end
let highest = 0
foreach node $nodes
  meas tran peak max v($node) from=2620n to=3300n
  if peak gt highest
    let highest = peak
  end
  if peak lt half
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "FAIL $node reaches $&peak V with EN low"
  end
end
echo standby_peak = $&highest

echo "cosim: $&passed passed, $&failed failed"
quit
.endc

.end
