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
Every run simulates all seven cells as drawn and extracted.

Results
-------

Every block works at every crossing, and every row that its bench carries is
met there. The tables below come from one ``make crossings`` on these sources
(every cell extracted), typed out by ``scripts/crossings_table.py`` from the
run logs in ``build/crossings``. A range is over the mismatch samples, and
``sigma`` is their standard deviation. The tracking bench carries no row of
its own (the model bench holds ``tracking``), so its rows column reads none.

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
     - -0.60021..0.40001 (sigma 0.245)
     - -0.0088599..0.016161 (sigma 0.0126)
     - 1.4186..1.5394 (sigma 0.0334)
     - 0
     - 9.8244..10.151 (sigma 0.0794)
     - 160.98..171.32 (sigma 2.64)
     - 110.77..118.13 (sigma 2.11)
     - 149.28..154.35 (sigma 1.21)
     - comparator_offset met; sr_overlap met
   * - ff_passives_high
     - -0.57524..0.37504 (sigma 0.241)
     - -0.010487..0.014565 (sigma 0.0128)
     - 1.4217..1.5464 (sigma 0.0332)
     - 0
     - 10.368..10.751 (sigma 0.0925)
     - 104.09..114.98 (sigma 2.69)
     - 112.66..120.49 (sigma 2.13)
     - 119.36..123.8 (sigma 1.06)
     - comparator_offset met; sr_overlap met
   * - fs_cold
     - -0.42498..0.32501 (sigma 0.202)
     - -0.0097152..0.015297 (sigma 0.0126)
     - 1.7349..1.876 (sigma 0.0426)
     - 0
     - 11.174..11.749 (sigma 0.139)
     - 170.47..173.16 (sigma 0.709)
     - 100.02..108.19 (sigma 2.04)
     - 116.41..122.2 (sigma 1.38)
     - comparator_offset met; sr_overlap met
   * - fs_cold_1v98
     - -0.4751..0.32492 (sigma 0.211)
     - -0.009695..0.015324 (sigma 0.0128)
     - 0.9841..1.0528 (sigma 0.0212)
     - 0
     - 11.154..11.741 (sigma 0.14)
     - 172.8..175.57 (sigma 0.725)
     - 102.14..107.86 (sigma 1.71)
     - 120.7..126.61 (sigma 1.4)
     - comparator_offset met; sr_overlap met
   * - fs_hot
     - -0.55002..0.35 (sigma 0.234)
     - -0.0095587..0.015455 (sigma 0.0126)
     - 1.6139..1.7498 (sigma 0.0376)
     - 0
     - 9.5261..9.8769 (sigma 0.0856)
     - 152.55..156.35 (sigma 0.986)
     - 127.49..134.64 (sigma 1.79)
     - 125.41..129.83 (sigma 1.06)
     - comparator_offset met; sr_overlap met
   * - fs_hot_1v98
     - -0.60019..0.39988 (sigma 0.245)
     - -0.009529..0.015486 (sigma 0.0128)
     - 1.0603..1.1347 (sigma 0.0227)
     - 0
     - 9.5306..9.8938 (sigma 0.0876)
     - 158.3..161.59 (sigma 0.866)
     - 116.56..123.56 (sigma 1.87)
     - 130.2..134.73 (sigma 1.08)
     - comparator_offset met; sr_overlap met
   * - sf_cold
     - -0.40005..0.29997 (sigma 0.193)
     - -0.0097471..0.015272 (sigma 0.0126)
     - 2.0275..2.2432 (sigma 0.058)
     - 0
     - 12.375..12.99 (sigma 0.148)
     - 169.01..173.28 (sigma 1.08)
     - 95.874..103.92 (sigma 2.25)
     - 127.59..133.9 (sigma 1.5)
     - comparator_offset met; sr_overlap met
   * - sf_cold_1v98
     - -0.45041..0.29972 (sigma 0.201)
     - -0.0097304..0.015293 (sigma 0.0126)
     - 1.0376..1.1292 (sigma 0.0268)
     - 0
     - 12.358..12.984 (sigma 0.15)
     - 172.47..176.11 (sigma 0.924)
     - 99.156..106.01 (sigma 2.05)
     - 131.68..138.1 (sigma 1.51)
     - comparator_offset met; sr_overlap met
   * - sf_hot
     - -0.60028..0.37503 (sigma 0.243)
     - -0.0097396..0.015351 (sigma 0.0122)
     - 1.7147..1.8742 (sigma 0.0428)
     - 0
     - 10.397..10.737 (sigma 0.0827)
     - 112.74..125.71 (sigma 3.27)
     - 89.766..97.683 (sigma 2.25)
     - 135.47..140.23 (sigma 1.14)
     - comparator_offset met; sr_overlap met
   * - sf_hot_1v98
     - -0.65071..0.42482 (sigma 0.259)
     - -0.009625..0.015424 (sigma 0.0103)
     - 1.0808..1.1641 (sigma 0.0244)
     - 0
     - 10.437..10.814 (sigma 0.0906)
     - 135.57..145.27 (sigma 2.43)
     - 106.34..114.02 (sigma 2.13)
     - 139.97..144.84 (sigma 1.16)
     - comparator_offset met; sr_overlap met
   * - ss_cold
     - -0.39999..0.30001 (sigma 0.195)
     - -0.010526..0.014488 (sigma 0.0128)
     - 2.205..2.4352 (sigma 0.0581)
     - 0
     - 11.823..12.452 (sigma 0.152)
     - 147.42..149.84 (sigma 0.636)
     - 97.635..106.09 (sigma 2.24)
     - 108.69..114.22 (sigma 1.32)
     - comparator_offset met; sr_overlap met
   * - ss_hot_1v62
     - -0.55004..0.35 (sigma 0.234)
     - -0.010381..0.014633 (sigma 0.0128)
     - 1.9577..2.1247 (sigma 0.0458)
     - 0
     - 10.038..10.417 (sigma 0.0926)
     - 126.79..131.95 (sigma 1.31)
     - 106.24..115.86 (sigma 2.26)
     - 116.67..120.88 (sigma 1.01)
     - comparator_offset met; sr_overlap met
   * - ss_passives_low
     - -0.42499..0.30001 (sigma 0.2)
     - -0.0089444..0.016064 (sigma 0.0128)
     - 2.174..2.407 (sigma 0.0598)
     - 0
     - 11.188..11.707 (sigma 0.125)
     - 205.65..209.03 (sigma 0.894)
     - 95.356..103.67 (sigma 2.24)
     - 136.48..142.81 (sigma 1.51)
     - comparator_offset met; sr_overlap met

.. list-table:: array bench
   :header-rows: 1

   * - crossing
     - dnl_msb_lsb
     - rows
   * - ff_hot_1v62
     - 0.0060447..0.18485 (sigma 0.0523)
     - dnl_msb met
   * - ff_passives_high
     - 0.0035588..0.17323 (sigma 0.0488)
     - dnl_msb met
   * - ss_cold
     - 0.0075602..0.16707 (sigma 0.0577)
     - dnl_msb met
   * - ss_hot_1v62
     - 0.011162..0.16453 (sigma 0.0477)
     - dnl_msb met
   * - ss_passives_low
     - 0.00216..0.20002 (sigma 0.0709)
     - dnl_msb met

.. list-table:: sampling bench
   :header-rows: 1

   * - crossing
     - residual_lsb
     - tau_ns
     - rows
   * - ff_hot_1v62
     - 0.00010986..0.0020033
     - 4.441..4.4438
     - none
   * - ff_passives_high
     - 0.001356..0.12514
     - 5.9411..5.9432
     - none
   * - ss_cold
     - 0.0028382..0.010826
     - 7.582..7.5861
     - none
   * - ss_hot_1v62
     - 0.00037972..0.053731
     - 6.1816..6.1831
     - none
   * - ss_passives_low
     - 0.0037454..0.07909
     - 5.1741..5.1749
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
     - 53.976
     - 1.6398
     - 0.78579
     - -0.082003
     - dc_typical met; dc_corners met; preamp_overshoot met; time_points_dc met
   * - ff_passives_high
     - 0
     - 0
     - 55.827
     - 1.6797
     - 0.74144
     - -0.088326
     - dc_typical met; dc_corners met; preamp_overshoot met; time_points_dc met
   * - ss_cold
     - 0
     - 0
     - 64.947
     - 1.6656
     - 0.62014
     - -0.12678
     - dc_typical met; dc_corners met; preamp_overshoot met; time_points_dc met
   * - ss_hot_1v62
     - 0
     - 0
     - 52.662
     - 1.6737
     - 0.7404
     - -0.081721
     - dc_typical met; dc_corners met; preamp_overshoot met; time_points_dc met
   * - ss_passives_low
     - 0
     - 0
     - 60.209
     - 1.6303
     - 0.69712
     - -0.1031
     - dc_typical met; dc_corners met; preamp_overshoot met; time_points_dc met

.. list-table:: tracking bench
   :header-rows: 1

   * - crossing
     - tracking_error_lsb
     - tracking_delay_ns
     - tracking_gain_plate_per_input
     - rows
   * - ff_hot_1v62
     - 0.0033..0.2021
     - 4.1825
     - 0.6804
     - none
   * - ff_passives_high
     - 0.0006..0.1953
     - 5.6974
     - 0.7622
     - none
   * - fs_cold
     - 0.0079..0.2554
     - 4.9362
     - 0.7209
     - none
   * - fs_cold_1v98
     - 0.0037..0.1231
     - 5.2642
     - 0.7226
     - none
   * - fs_hot
     - 0.0317..0.2595
     - 4.7666
     - 0.7313
     - none
   * - fs_hot_1v98
     - 0.0028..0.1929
     - 4.9066
     - 0.7341
     - none
   * - sf_cold
     - 0.004..0.2949
     - 7.2297
     - 0.7184
     - none
   * - sf_cold_1v98
     - 0.0224..0.2579
     - 10.754
     - 0.7205
     - none
   * - sf_hot
     - 0.0006..0.0314
     - 4.9837
     - 0.7192
     - none
   * - sf_hot_1v98
     - 0.0023..0.0728
     - 5.1736
     - 0.7277
     - none
   * - ss_cold
     - 0.0434..0.2256
     - 7.9957
     - 0.7606
     - none
   * - ss_hot_1v62
     - 0.035..0.1797
     - 5.8314
     - 0.7692
     - none
   * - ss_passives_low
     - 0.0242..0.1838
     - 5.8383
     - 0.6741
     - none

Notes on the figures:

- ``sr_overlap_ns`` is 0 in every sample of every run, sf and fs included.
- The largest comparator offset sigma is 0.259 LSB (sf, 85 C, 1.98 V), so
  comparator_offset holds at every crossing with 14 % margin at the least,
  as at ff_hot (``signoff/pending``). It was 0.199 LSB with the schematic
  comparator. The kickback onto the preamplifier's outputs (kick_mv) is 90 to
  135 mV in this bench, against 72 to 134 mV with the schematic latch.
- The top plates stay between 0.62 and 1.68 V. The lowest bottom plate is
  -0.13 V at ss_cold, which does not forward-bias the reference nfet
  junctions at -40 C.
- The sampling residual is at most 0.125 LSB (ff, 85 C, res and cap high)
  against the 0.25 LSB of review finding 1. With the array alone drawn it was
  at most 0.012 LSB there. The cells that now add to the sampling path are the
  drawn top-plate switches and drivers, and which of them moved it was not run
  down.
- ``preamp_overshoot_mv`` is at most 64.9 mV here. Its largest value over the
  locked corners is at ff_hot (78.5 mV, README).
- The tracking row's 0.5 LSB limit holds with at least 41 % margin at every
  crossing. The largest error, 0.295 LSB, is at sf and -40 C, where the slow
  nfet leaves more of the range to the pfet.
