Crossings
=========

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, with the
rows' limits of the sign-off configuration. The corners are kept in bench/crossings.toml and run by
``make crossings``. Every figure below is a schematic run. The split array was still the schematic with
estimated wire loads in the runs marked A, and the schematic without them, split from its drivers, in the
runs marked B.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - AVDD, DVDD (V)
     - temperature (C)
     - passives
     - other
   * - slow_hot
     - ss
     - 1.08, 1.08
     - 85
     - wcs
     -
   * - fast_hot_low_supply
     - ff
     - 1.08, 1.08
     - 85
     - bcs
     -
   * - slow_cold_passives_bcs
     - ss
     - 1.08, 1.08
     - -20
     - bcs
     -
   * - fast_hot_passives_wcs
     - ff
     - 1.32, 1.32
     - 85
     - wcs
     -
   * - avdd_high_dvdd_low
     - tt
     - 1.32, 1.08
     - 27
     - typical
     -
   * - avdd_low_dvdd_high
     - tt
     - 1.08, 1.32
     - 27
     - typical
     -
   * - slow_cold_duty45, slow_cold_duty55
     - ss
     - 1.08, 1.08
     - -20
     - wcs
     - clock high for 45% and 55% of the period
   * - slow_cold_vcm045, slow_cold_vcm055
     - ss
     - 1.08, 1.08
     - -20
     - wcs
     - input common mode 0.45 V and 0.55 V
   * - fast_hot_vcm045, fast_hot_vcm055
     - ff
     - 1.32, 1.32
     - 85
     - bcs
     - input common mode 0.45 V and 0.55 V

Run A is ``make crossings`` on the design before the array was split from its drivers. Run B is
``signoff sim -j 2 bench/crossings.toml comparator powerdown_cells`` on the merged design, after the comparator's
input pair was widened for the 0.55 V common mode.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure (run)
     - limit
     - worst
     - where
     - range over the crossings
   * - vm_loop.phase_margin_deg (A)
     - at least 60 deg
     - 70.8
     - fast_hot_low_supply
     - 70.8 to 75.5
   * - vm_loop.tail_vsd (A)
     - at least 0.1 V
     - 0.150
     - slow_cold_passives_bcs
     - 0.150 to 0.530
   * - bias_startup.start_us (A)
     - at most 0.5 us
     - 0.050
     - slow_hot
     - 0.041 to 0.050
   * - dac_settle.settle_error_lsb (A)
     - at most 0.25 LSB
     - **0.295, missed**
     - fast_hot_vcm055
     - 0.001 to 0.295 (0.059 at 55% duty)
   * - dac_settle.track_error_lsb (A)
     - at most 0.25 LSB
     - 0.0036
     - fast_hot_vcm055
     - 0.00001 to 0.0036
   * - dac_settle.x_low_v, x_high_v (A)
     - 0 to 1.08 V
     - 0.061, 0.931
     - slow_cold_vcm055, slow_cold_vcm045
     - 0.061 to 0.931
   * - dac_settle.vgs_min_ratio (A)
     - at least 0.9
     - 0.953
     - fast_hot_low_supply
     - 0.953 to 0.962
   * - dac_settle.boot_stress_v (A)
     - at most 1.45 V
     - 1.448
     - fast_hot_passives_wcs
     - 1.437 to 1.448
   * - static.max_error_lsb (A)
     - at most 3 LSB
     - 2
     - duty 45% and 55%, vcm 0.45 V
     - 1 to 2
   * - static.overrange_error_lsb (A)
     - 0 LSB
     - 0
     - every duty and common-mode case
     - 0
   * - comparator.resolve_ns (B)
     - at most 6 ns
     - 4.15
     - slow_cold_vcm045
     - 1.80 to 4.15, slow_hot not measured
   * - comparator.tail_vsd (B)
     - at least 0.1 V
     - 0.105
     - slow_cold_vcm045
     - 0.105 to 0.503, slow_hot not measured
   * - powerdown_cells.total_ua (B)
     - at most 2 uA
     - 0.533
     - fast_hot_passives_wcs
     - 0.002 to 0.533

The static runs cover the duty and common-mode corners only. The supply and passive crossings ran the block
benches alone.

Open cases
----------

Weight settling at fast_hot with 0.55 V input common mode
   The worst leg or top node is 0.295 LSB from its final value 5.5 ns after its control edge, against 0.25.
   The same bench gives 0.020 LSB at 0.45 V, so the input common mode and not the corner is the cause. It was
   measured on the array before the split and is listed in signoff/pending until it is run on the extracted
   array.

Comparator at slow_hot
   At ss, 1.08 V and 85 C the first evaluation of the bench, with -0.5 mV at the input, resolved positive, so
   the output was already high when the positive step came and the positive resolve time was not measured. The
   negative one is 3.64 ns. The cause was not found, and the case is listed in signoff/pending.

The input common-mode range that every bench above holds is therefore 0.45 to 0.55 V at slow_cold and 0.45 V
to under 0.55 V at fast_hot, with the open case above at 0.55 V.
