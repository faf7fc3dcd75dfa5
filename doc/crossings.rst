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
   * - sf and fs, -40 C and 85 C, 1.62 V (comparator only)
     - sf_cold, sf_hot, fs_cold, fs_hot
     - ``crossings/crossings.toml --corner sf_cold`` and so on
   * - the same at 1.98 V (comparator only)
     - sf_cold_1v98 and so on
     - ``crossings/crossings.toml --corner sf_cold --at vdd=1.98`` and so on

``crossings/crossings.toml`` includes ``signoff/borsar.toml`` and adds the
process corners that the locked file lacks, so CI never runs it. The benches
are the comparator (20 mismatch samples), the array (10 mismatch samples,
DNL at the MSB), the sampling residual after full-scale steps onto the weak
point of the input switches, and the dc bench (eight inputs, whole converter).
Every run simulates the extracted array, and the other blocks are schematic.

RESULTS
