Crossings
=========

The locked corners put slow process with cold and fast process with hot, and
pair each with its own supply and passives. The specification's ranges allow
other combinations, and we run the shortest bench of each block once at
those crossings, outside CI, with ``make crossings``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Name in the tables
     - Command (``signoff sim CONFIG BENCH --out build/crossings/BENCH.NAME`` and)
   * - ss, -40 C, 1.62 V, res and cap high (the locked ss_cold)
     - ss_cold
     - ``crossings/crossings.toml --corner ss_cold``
   * - ff, 85 C, 1.62 V, res and cap low
     - ff_hot_1v62
     - ``crossings/crossings.toml --corner ff_hot --at vdd=1.62``
   * - ss, 85 C, 1.62 V, res and cap high
     - ss_hot_1v62
     - ``crossings/crossings.toml --corner ss_cold --at temp=85``
   * - ss, -40 C, 1.62 V, res and cap low
     - ss_passives_low
     - ``crossings/crossings.toml --corner ss_passives_low``
   * - ff, 85 C, 1.62 V, res and cap high
     - ff_passives_high
     - ``crossings/crossings.toml --corner ff_passives_high``
   * - sf and fs, -40 C and 85 C, 1.62 V (comparator and tracking only)
     - sf_cold, sf_hot, fs_cold, fs_hot
     - ``crossings/crossings.toml --corner sf_cold`` and so on
   * - the same at 1.98 V (comparator and tracking only)
     - sf_cold_1v98 and so on
     - ``crossings/crossings.toml --corner sf_cold --at vdd=1.98`` and so on

``crossings/crossings.toml`` includes ``signoff/borsar.toml`` and adds the
process corners that the locked file lacks, so CI never runs it. The benches
are the comparator (20 mismatch samples), the array (10 mismatch samples,
DNL at the MSB), the sampling residual after full-scale steps onto the weak
point of the input switches, the dc bench (eight inputs, whole converter) and
the tracking bench (the sampling network's lag at the slope of a sine at fs/2).
Every run simulates the extracted array, and the other blocks are schematic.

Results
-------

Every block works at every crossing, and every row that its bench carries is
met there. The tables below come from one ``make crossings`` on the merged
design (extracted array, schematic comparator, drivers and switches), typed
out by ``scripts/crossings_table.py`` from the run logs in
``build/crossings``. A range is over the mismatch samples, and ``sigma`` is
their standard deviation.

.. list-table:: comparator bench
   :header-rows: 1

   * - crossing
     - offset_lsb
     - hysteresis_lsb
     - regen_ns
     - sr_overlap_ns
     - preamp_gain
     - preamp_f3db_mhz
     - kick_mv
     - comparator_ua
     - rows
   * - ff_hot_1v62
     - -0.35004..0.32505 (sigma 0.197)
     - -0.0087391..0.016291 (sigma 0.0128)
     - 0.9828..1.0578 (sigma 0.0163)
     - 0
     - 9.942..10.256 (sigma 0.071)
     - 197.89..214.38 (sigma 3.77)
     - 104.81..117.54 (sigma 3.22)
     - 145.77..150.41 (sigma 1.05)
     - comparator_offset met; sr_overlap met
   * - ff_passives_high
     - -0.32504..0.32507 (sigma 0.191)
     - -0.010364..0.014691 (sigma 0.0128)
     - 0.9944..1.0712 (sigma 0.0148)
     - 0
     - 10.492..10.854 (sigma 0.0811)
     - 122.19..136.46 (sigma 3.26)
     - 103.6..113.54 (sigma 2.55)
     - 115.36..119.39 (sigma 0.904)
     - comparator_offset met; sr_overlap met
   * - fs_cold
     - -0.275..0.275 (sigma 0.169)
     - -0.0096034..0.015409 (sigma 0.0128)
     - 1.2441..1.348 (sigma 0.0264)
     - 0
     - 11.51..12.074 (sigma 0.125)
     - 210.38..216.14 (sigma 1.23)
     - 94.189..98.258 (sigma 1.13)
     - 114.75..120.26 (sigma 1.22)
     - comparator_offset met; sr_overlap met
   * - fs_cold_1v98
     - -0.275..0.25 (sigma 0.167)
     - -0.0095818..0.015429 (sigma 0.0128)
     - 0.6546..0.70055 (sigma 0.00991)
     - 0
     - 11.497..12.06 (sigma 0.125)
     - 214.25..220.12 (sigma 1.25)
     - 82.757..88.829 (sigma 1.56)
     - 118.09..123.6 (sigma 1.22)
     - comparator_offset met; sr_overlap met
   * - fs_hot
     - -0.325..0.30001 (sigma 0.19)
     - -0.0094478..0.015566 (sigma 0.0128)
     - 1.1363..1.2085 (sigma 0.0157)
     - 0
     - 9.7743..10.118 (sigma 0.0775)
     - 186.02..193.54 (sigma 1.66)
     - 112.52..123.73 (sigma 2.92)
     - 123.04..127.18 (sigma 0.928)
     - comparator_offset met; sr_overlap met
   * - fs_hot_1v98
     - -0.35002..0.32503 (sigma 0.199)
     - -0.0094147..0.015599 (sigma 0.0128)
     - 0.7173..0.76518 (sigma 0.00998)
     - 0
     - 9.7832..10.131 (sigma 0.0782)
     - 196.14..202.54 (sigma 1.4)
     - 126.57..133.68 (sigma 2.15)
     - 126.63..130.78 (sigma 0.932)
     - comparator_offset met; sr_overlap met
   * - sf_cold
     - -0.3..0.25 (sigma 0.169)
     - -0.0096241..0.015391 (sigma 0.0126)
     - 1.343..1.5213 (sigma 0.0405)
     - 0
     - 12.431..13.02 (sigma 0.131)
     - 210.34..218.28 (sigma 1.71)
     - 79.653..86.32 (sigma 1.78)
     - 123.39..129.22 (sigma 1.29)
     - comparator_offset met; sr_overlap met
   * - sf_cold_1v98
     - -0.30003..0.25003 (sigma 0.166)
     - -0.0096025..0.015414 (sigma 0.0126)
     - 0.6484..0.70532 (sigma 0.0125)
     - 0
     - 12.416..13.005 (sigma 0.131)
     - 215.57..222.65 (sigma 1.51)
     - 72.364..78.793 (sigma 1.64)
     - 126.58..132.4 (sigma 1.29)
     - comparator_offset met; sr_overlap met
   * - sf_hot
     - -0.32502..0.32506 (sigma 0.19)
     - -0.0095751..0.015484 (sigma 0.0128)
     - 1.1482..1.23 (sigma 0.0169)
     - 0
     - 10.464..10.792 (sigma 0.0736)
     - 136.32..153.08 (sigma 3.86)
     - 100.28..107.79 (sigma 1.96)
     - 131.18..135.54 (sigma 0.977)
     - comparator_offset met; sr_overlap met
   * - sf_hot_1v98
     - -0.35003..0.35013 (sigma 0.197)
     - -0.0094727..0.015555 (sigma 0.0128)
     - 0.7032..0.75172 (sigma 0.0104)
     - 0
     - 10.509..10.862 (sigma 0.0797)
     - 166.67..180.36 (sigma 3.07)
     - 114.51..118.56 (sigma 1.13)
     - 134.56..138.92 (sigma 0.981)
     - comparator_offset met; sr_overlap met
   * - ss_cold
     - -0.275..0.275 (sigma 0.166)
     - -0.010415..0.014599 (sigma 0.0126)
     - 1.4808..1.6307 (sigma 0.0407)
     - 0
     - 12.111..12.725 (sigma 0.136)
     - 178.81..183.83 (sigma 1.07)
     - 81.21..86.116 (sigma 1.32)
     - 106.19..111.42 (sigma 1.15)
     - comparator_offset met; sr_overlap met
   * - ss_hot_1v62
     - -0.32501..0.27502 (sigma 0.186)
     - -0.010269..0.01475 (sigma 0.0126)
     - 1.3305..1.3991 (sigma 0.0172)
     - 0
     - 10.259..10.63 (sigma 0.0834)
     - 150.1..158.6 (sigma 1.9)
     - 108.69..113.99 (sigma 1.36)
     - 113.75..117.68 (sigma 0.88)
     - comparator_offset met; sr_overlap met
   * - ss_passives_low
     - -0.3..0.275 (sigma 0.171)
     - -0.0088335..0.016178 (sigma 0.0128)
     - 1.4738..1.605 (sigma 0.0335)
     - 0
     - 11.435..11.947 (sigma 0.114)
     - 259.87..267.5 (sigma 1.63)
     - 86.236..92.163 (sigma 1.53)
     - 134.64..140.7 (sigma 1.34)
     - comparator_offset met; sr_overlap met

.. list-table:: array bench
   :header-rows: 1

   * - crossing
     - dnl_msb_lsb
     - rows
   * - ff_hot_1v62
     - 0.0004458..0.13533 (sigma 0.0368)
     - dnl_msb met
   * - ff_passives_high
     - 0.0024426..0.12859 (sigma 0.0345)
     - dnl_msb met
   * - ss_cold
     - 0.0072788..0.12999 (sigma 0.044)
     - dnl_msb met
   * - ss_hot_1v62
     - 0.0044272..0.12111 (sigma 0.0317)
     - dnl_msb met
   * - ss_passives_low
     - 0.0012322..0.16314 (sigma 0.0597)
     - dnl_msb met

.. list-table:: sampling bench
   :header-rows: 1

   * - crossing
     - residual_lsb
     - tau_ns
     - rows
   * - ff_hot_1v62
     - 6.9961e-06..0.0018444
     - 4.5374..4.5442
     - none
   * - ff_passives_high
     - 5.6487e-05..0.011748
     - 6.1918..6.1984
     - none
   * - ss_cold
     - 4.7171e-06..0.0023465
     - 8.1669..8.2024
     - none
   * - ss_hot_1v62
     - 5.5287e-06..0.0022668
     - 6.9924..7.0182
     - none
   * - ss_passives_low
     - 0..0.0015887
     - 6.3191..6.3683
     - none

.. list-table:: dc bench
   :header-rows: 1

   * - crossing
     - error_lsb
     - unknown_decisions
     - preamp_overshoot_mv
     - top_plate_max_v
     - top_plate_min_v
     - bottom_plate_min_v
     - rows
   * - ff_hot_1v62
     - 0
     - 0
     - 54.609
     - 1.6434
     - 0.45706
     - -0.070499
     - dc_typical met; dc_corners met; preamp_overshoot met
   * - ff_passives_high
     - 0
     - 0
     - 48.535
     - 1.68
     - 0.45738
     - -0.077499
     - dc_typical met; dc_corners met; preamp_overshoot met
   * - ss_cold
     - 0
     - 0
     - 55.459
     - 1.6706
     - 0.53061
     - -0.21417
     - dc_typical met; dc_corners met; preamp_overshoot met
   * - ss_hot_1v62
     - 0
     - 0
     - 44.982
     - 1.6704
     - 0.45496
     - -0.07766
     - dc_typical met; dc_corners met; preamp_overshoot met
   * - ss_passives_low
     - 0
     - 0
     - 63.555
     - 1.638
     - 0.58861
     - -0.15956
     - dc_typical met; dc_corners met; preamp_overshoot met

Notes on the figures:

- ``sr_overlap_ns`` is 0 in every sample of every run, sf and fs included.
  In this kit the sf models lower the nfet threshold and raise the pfet's,
  so the SR-input inverters trip highest at fs and 85 C (0.70 V at 1.62 V),
  40 mV under the common dip of both StrongARM outputs near zero input. The
  bench at 0.1 LSB cannot see that margin.
- The largest comparator offset sigma is 0.199 LSB (fs, 85 C, 1.98 V), so
  comparator_offset keeps 33 % margin at every crossing.
- The top plates stay between 0.45 and 1.68 V. The lowest bottom plate is
  -0.21 V at ss_cold, which does not forward-bias the reference nfet
  junctions at -40 C. At 85 C the bottom plates stay above -0.08 V.
- The sampling residual is at most 0.012 LSB (ff, 85 C, res and cap high)
  against the 0.25 LSB of review finding 1. It is larger than with the
  first preamplifier, whose input pair loaded the top plates less.
- ``preamp_overshoot_mv`` is at most 63.6 mV here. Its largest value over the
  locked corners is at ff_hot (README).

Tracking of the input switches
------------------------------

The input TGs were widened and their PMOS moved to a well at VREF after the
runs above, which predate that change and were not repeated. The sampling
network's tracking run (``tracking`` bench, the model bench's block run on its
own) was run at every crossing on the new array, comparator crossings
included, because skewed process moves the input TG's weak point. The
tracking row's 0.5 LSB limit holds with at least 41 % margin everywhere. The
largest error, 0.292 LSB, is at sf and -40 C, where the slow nfet leaves more
of the range to the pfet. The bench carries no row of its own (the model
bench holds ``tracking``), so its rows column reads none.

.. list-table:: tracking bench
   :header-rows: 1

   * - crossing
     - tracking_error_lsb
     - tracking_delay_ns
     - tracking_gain_plate_per_input
     - rows
   * - ff_hot_1v62
     - 0.0035..0.2006
     - 4.5562
     - 0.6955
     - none
   * - ff_passives_high
     - 0.002..0.1942
     - 6.1216
     - 0.7755
     - none
   * - fs_cold
     - 0.0079..0.2546
     - 5.1903
     - 0.7332
     - none
   * - fs_cold_1v98
     - 0.0039..0.1216
     - 5.4165
     - 0.7349
     - none
   * - fs_hot
     - 0.0292..0.2586
     - 5.0413
     - 0.744
     - none
   * - fs_hot_1v98
     - 0.0031..0.1916
     - 5.0952
     - 0.7468
     - none
   * - sf_cold
     - 0.0029..0.2922
     - 7.1365
     - 0.7315
     - none
   * - sf_cold_1v98
     - 0.0222..0.2541
     - 10.117
     - 0.7334
     - none
   * - sf_hot
     - 0.0009..0.0284
     - 5.2451
     - 0.735
     - none
   * - sf_hot_1v98
     - 0.001..0.0689
     - 5.3493
     - 0.7422
     - none
   * - ss_cold
     - 0.0452..0.2297
     - 7.9961
     - 0.772
     - none
   * - ss_hot_1v62
     - 0.0353..0.1794
     - 6.1266
     - 0.7809
     - none
   * - ss_passives_low
     - 0.0252..0.1818
     - 5.9118
     - 0.6877
     - none

