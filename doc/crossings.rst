Crossings
=========

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, with the
rows' limits of the sign-off configuration. The corners are kept in bench/crossings.toml and run by
``make crossings``. Every figure below is a schematic run, with the split array from its capacitance-only extraction in run C. The split array was still the schematic with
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
input pair was widened for the 0.55 V common mode. Run C is ``signoff sim -j 2 bench/crossings.toml comparator
dac_settle`` with the drawn array from its extraction (bench/crossings.toml has the layout key) and the comparator
bench's first evaluation at -5 mV.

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
   * - dac_settle.settle_error_lsb (C)
     - at most 0.25 LSB
     - **0.282, missed**
     - slow_cold_duty55
     - 0.001 to 0.282, also missed at fast_hot_vcm055 (0.260)
   * - dac_settle.track_error_lsb (C)
     - at most 0.25 LSB
     - 0.0032
     - fast_hot_vcm055
     - 0.00001 to 0.0032
   * - dac_settle.x_low_v, x_high_v (C)
     - 0 to 1.08 V
     - 0.060, 0.930
     - slow_cold_vcm055, slow_cold_vcm045
     - 0.060 to 0.930
   * - dac_settle.vgs_min_ratio (C)
     - at least 0.9
     - 0.962
     - fast_hot_vcm055
     - 0.962 to 0.972
   * - dac_settle.boot_stress_v (C)
     - at most 1.45 V
     - 1.432
     - avdd_high_dvdd_low
     - 1.416 to 1.432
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
   * - comparator.resolve_ns (C)
     - at most 6 ns
     - 4.19
     - slow_cold_vcm045
     - 1.82 to 4.19 (3.74 at slow_hot)
   * - comparator.tail_vsd (C)
     - at least 0.1 V
     - 0.105
     - slow_cold_vcm045
     - 0.105 to 0.503
   * - powerdown_cells.total_ua (B)
     - at most 2 uA
     - 0.533
     - fast_hot_passives_wcs
     - 0.002 to 0.533

The static runs cover the duty and common-mode corners only. The supply and passive crossings ran the block
benches alone.

Open cases
----------

Weight settling at slow_cold with the clock high for 55% of the period
   The low half of the clock leaves 4.79 ns, and the MSB group's VM legs settle with a time constant of about
   0.8 ns on the extracted array, which leaves 0.282 LSB against 0.25 (0.049 LSB at 45% and 0.122 LSB at 50%).
   A time constant of 0.79 ns would meet the row, so the VM legs of the top group need about 10% more width.
   In the drawn switch row that takes two-finger devices, and the case is listed in signoff/pending.

Weight settling at fast_hot with 0.55 V input common mode
   The worst node is 0.260 LSB from its final value 5.5 ns after its control edge, against 0.25 (run C; 0.295
   before the split). The p top node has settled within 3 ns, but it sits at 17 mV in the VM window, and the off
   top-node switch leaks from VM, so the node drifts by 52 uV/ns towards its final value. Only the first decision
   of a conversion near full scale sees the top node that low. The case is listed in signoff/pending.

The comparator case at slow_hot of run B was a bench fault (Design failures) and resolves in 3.74 ns.

The input common-mode range that every bench above holds is therefore 0.45 to 0.55 V at slow_cold, apart from
the weight-settling case at 55% duty, and 0.45 V to under 0.55 V at fast_hot, with the open case above at 0.55 V.
