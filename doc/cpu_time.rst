CPU time of the benches
=======================

Each figure is the time of one ngspice run in a whole ``signoff run signoff/sabsar.toml`` of the committed
design on this machine (8 cores, at most eight runs at once, one thread a run, nothing else running), taken from
the run folder's file times. With no more runs than cores, the wall time of a run is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run
     - plan's cap
   * - static (whole circuit, 10 conversions after wake)
     - 3 corners
     - 12.2 to 12.6
     - 8
   * - dynamic (whole circuit, 32 conversions after wake)
     - typical
     - 33.4
     - 20
   * - wake (whole circuit, wake and two conversions)
     - 3 corners
     - 5.7 to 6.3
     - 8
   * - powerdown (whole circuit, mostly idle)
     - 3 corners
     - 0.5 to 0.6
     - 8
   * - dac_dnl (split_dac and bootstraps)
     - 30 mismatch samples at typical
     - 0.3 on average, 9.1 together
     -
   * - dac_settle (split_dac and bootstraps)
     - 3 corners
     - 0.8 to 1.0
     -
   * - comparator, vm_loop, bias_startup, powerdown_cells
     - 3 corners each
     - under 0.1
     -

The whole run costs about 100 core-minutes, within the plan's 160, and took 35 minutes of wall time, bounded by
the dynamic record. The static and dynamic runs exceed their caps of 8 and 20 core-minutes. The whole circuit
has about 380 MOS devices, and most of a converter run goes to the 1.8 us wake before the first conversion and to
the 20 to 30 time steps that every clock edge costs. On a 2-core machine the run would take about 55 minutes.
