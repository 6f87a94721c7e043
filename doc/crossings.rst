Crossings
=========

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, with the
rows' limits of the sign-off configuration. The corners are kept in bench/crossings.toml and run by
``make crossings``. Every figure below is a schematic run, with the split array from its capacitance-only extraction in runs C and D. The split array was still the schematic with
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
bench's first evaluation at -5 mV. Run D is ``signoff sim -j 3 bench/crossings.toml dac_settle`` after the two
repairs of the open cases of run C (a wider VM-gate pull-up on the MSB group and a 6 um top-node switch).
Run E is ``signoff sim -j 6 bench/crossings.toml comparator comparator_kickback`` on commit 6b80898, where the
comparator resets the drains of its input pair and its bench measures each 0.5 mV decision directly after a
0.42 V decision of the other sign. Run F is the same command on commit c790f8a, where the comparator's tail is
held on through a conversion from comp_en and is 0.24 um wide. Run G is ``signoff sim bench/crossings.toml
comparator --corner slow_cold_vcm045`` on the design of commit 62fd560, where two 6.3 fF capacitors from the
comparator's inputs to its inverted clock neutralise the top nodes' common-mode rise; no other crossing was rerun.
Run H is ``signoff sim bench/crossings.toml comparator -j 2`` at every crossing on commit 778b1a2, with the
comparator, the clock generator and the bootstraps drawn and extracted as well (bench/crossings.toml has their
layout keys).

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
   * - dac_settle.settle_error_lsb (D)
     - at most 0.25 LSB
     - 0.209
     - slow_cold_duty55
     - 0.004 to 0.209 (0.282 and 0.260 in run C)
   * - dac_settle.track_error_lsb (D)
     - at most 0.25 LSB
     - 0.012
     - slow_hot
     - 0.000003 to 0.012
   * - dac_settle.x_low_v, x_high_v (D)
     - 0 to 1.08 V
     - 0.056, 0.931
     - slow_cold_vcm055, slow_cold_vcm045
     - 0.056 to 0.931
   * - dac_settle.vgs_min_ratio (D)
     - at least 0.9
     - 0.962
     - fast_hot_vcm055
     - 0.962 to 0.972
   * - dac_settle.boot_stress_v (D)
     - at most 1.45 V
     - 1.431
     - avdd_high_dvdd_low
     - 1.416 to 1.431
   * - comparator.resolve_ns (F)
     - at most 6 ns
     - 5.14
     - slow_cold_vcm045
     - 1.60 to 5.14 (6.07 in run E, 5.09 at slow_cold_vcm045 in run G; 2.09 to 6.83 in run H, drawn comparator)
   * - comparator.tail_vsd (F)
     - at least 0.1 V
     - 0.1005
     - slow_cold_vcm045
     - 0.1005 to 0.507 (0.094 in run E, 0.1023 at slow_cold_vcm045 in run G; 0.097 to 0.498 in run H, drawn comparator)
   * - comparator_kickback.kick_lsb (F)
     - at most 0.2 LSB
     - 0.0022
     - fast_hot_passives_wcs
     - 0.0009 to 0.0022
   * - powerdown_cells.total_ua (B)
     - at most 2 uA
     - 0.533
     - fast_hot_passives_wcs
     - 0.002 to 0.533

The static runs cover the duty and common-mode corners only. The supply and passive crossings ran the block
benches alone.

Cases mended
------------

Weight settling at slow_cold with the clock high for 55% of the period
   The low half of the clock leaves 4.79 ns. In run C the MSB group's VM leg left 0.282 LSB against 0.25, and
   its gate rose 0.5 to 0.9 ns after the control edge through a three-high PMOS stack. With that stack at 0.6 of
   the leg's width instead of 0.35 the figure is 0.209 LSB (run D). It is 0.035 LSB at 45% duty.

Weight settling at fast_hot with 0.55 V input common mode
   The p top node sits at 17 mV after a full-scale sample there, and in run C the off 8 um top-node switch
   leaked 52 uV/ns into it, which read as 0.260 LSB of settling error although the node had settled within
   3 ns. With a 6 um switch the figure is 0.159 LSB (run D), and the tracking error stays within 0.012 LSB at
   every crossing.

Comparator at slow_cold with 0.45 V input common mode
   With the drain reset and the slower history of the bench, the comparator took 6.07 ns against 6 ns there,
   with 0.094 V of tail Vsd against 0.1 V (run E). The top nodes then sit at 0.54 V, where the PMOS pair has the
   least overdrive. Three sizings were tried in copies, at this crossing: a 0.4 um tail gave 5.23 ns but
   0.086 V, a 44 um pair gave 0.101 V but 7.11 ns, and a 44/0.7 um pair gave 0.098 V and decided the wrong way
   once. The tail floated in each reset half, and its recharge slowed the decision. With the tail held on
   through a conversion the 0.3 um tail gave 4.61 ns and 0.096 V at this crossing, so the fourth attempt
   narrowed it to 0.24 um, which gives 5.14 ns and 0.1005 V here (run F) and 4.39 ns at slow_cold. With the
   neutralising capacitors it gives 5.09 ns and 0.1023 V here (run G). The drawn comparator's extraction gives
   6.83 ns and 0.097 V here (run H), since the wiring on its latch nodes costs about 1.4 ns at slow_cold, so this
   crossing is open again (signoff/pending). At every other crossing the drawn comparator meets both rows, at
   most 5.75 ns (slow_cold_passives_bcs) and at least 0.130 V.

Comparator at slow_hot
   In run B the first evaluation of the bench tipped the output latch the wrong way from its metastable start,
   so the positive resolve time was not measured. The bench now sets the latch with a -5 mV evaluation first,
   and the comparator resolves in 3.74 ns there (run C).

The static runs of run A were made before the array was split and drawn, and were not repeated on the extracted
array at the crossings, because each takes about 13 core-minutes. At the three locked corners the static bench
runs on the extracted array in CI.

Every bench above but the drawn comparator at slow_cold_vcm045 therefore holds over an input common mode of
0.45 to 0.55 V at slow_cold and fast_hot, and over 50% to 55% clock duty at slow_cold. With the clock high for
45% of the period at slow_cold and 0.45 V input common mode, the converter's static codes fail (the whole macro
on transistors with the four drawn blocks extracted, outside CI and outside runs A to H).
