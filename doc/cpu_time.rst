CPU time of the benches
=======================

Each figure is the time of one run in a whole ``.ci/run`` of commit a164970 on a fresh clone on this machine
(8 cores, one thread an ngspice run), taken from the run folder's file times. The split array is simulated from
its capacitance-only extraction. With eight runs or fewer at once the wall time of a run is close to its CPU
time, but the whole-circuit runs shared the cores with the 30 offset and 30 DNL samples and with each other.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run
     - minutes together
   * - dynamic (whole circuit, 32 conversions after wake)
     - typical
     - 40.9
     - 40.9
   * - model (its own static conversion of eight levels after wake, and six block runs)
     - 3 corners
     - 13.6 to 14.6
     - 42.3
   * - static (whole circuit, 10 conversions after wake)
     - 3 corners
     - 13.0 to 14.2
     - 40.6
   * - wake (whole circuit, wake and two conversions)
     - 3 corners
     - 5.5 to 5.9
     - 17.0
   * - comparator_offset (comparator, two ramps)
     - 30 mismatch samples at typical
     - 0.6 to 0.8
     - 19.6
   * - dac_dnl (split_dac, dac_drive and bootstraps)
     - 30 mismatch samples at typical
     - 0.3 to 0.4
     - 10.1
   * - dac_settle (split_dac, dac_drive and bootstraps)
     - 3 corners, in each configuration
     - 1.0 to 1.3
     - 3.4 and 3.6
   * - powerdown (whole circuit, mostly idle)
     - 3 corners
     - 0.6
     - 1.8
   * - flow (the controller through OpenROAD, timed at two corners)
     - once
     - 1.6 (two threads)
     - 1.6
   * - comparator, vm_loop, bias_startup, powerdown_cells, logic
     - 3 corners each, logic once
     - under 0.1
     - 0.3
   * - faults (the planted bridge reruns the 30 DNL samples)
     - 4 faults
     -
     - about 11

The whole run costs about 190 core-minutes, above the 150 that it is meant to stay within, and ``.ci/run`` took
49 minutes of wall time, bounded by the dynamic record, which alone took 40.9 minutes against the 35 that a single
run may take. Both limits are missed. The dynamic record took 35.5 minutes in the run before, with the same
number of conversions, so most of the increase is the heavier sharing of the cores with the three model runs. The
model bench adds 42 core-minutes, most of it its own static conversion, which benches may not share with the
static bench. The comparator_kickback bench (three runs of about a minute) came after that run and is not in the
table. On a 2-core machine the whole run would take about 100 minutes.
