Each figure is the time of one run in the whole ``.ci/run`` of commit 6b80898 on a fresh clone on this machine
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
     - 26.4
     - 26.4
   * - model (its own static conversion of eight levels after wake, and six block runs)
     - 3 corners
     - 9.7 to 10.4
     - 29.8
   * - static (whole circuit, 10 conversions after wake)
     - 3 corners
     - 9.2 to 9.5
     - 28.2
   * - wake (whole circuit, wake and two conversions)
     - 3 corners
     - 4.3 to 4.9
     - 13.8
   * - comparator_offset (comparator, two ramps)
     - 30 mismatch samples at typical
     - 0.5 to 0.8
     - 17.8
   * - dac_dnl (split_dac, dac_drive and bootstraps)
     - 30 mismatch samples at typical
     - 0.3 to 0.4
     - 9.2
   * - dac_settle (split_dac, dac_drive and bootstraps)
     - 3 corners, in each configuration
     - 0.9 to 1.0
     - 2.7 and 2.9
   * - powerdown (whole circuit, mostly idle)
     - 3 corners
     - 0.4 to 0.5
     - 1.5
   * - comparator_kickback (comparator, four conversions on released top nodes)
     - 3 corners
     - 0.4
     - 1.2
   * - flow (the controller through OpenROAD, timed at two corners)
     - once
     - 1.0 (two threads)
     - 2.1
   * - comparator, vm_loop, bias_startup, powerdown_cells, logic
     - 3 corners each, logic once
     - under 0.1
     - 0.3
   * - faults (the planted bridge reruns the 30 DNL samples, the drain fault the kickback bench)
     - 5 faults
     - 4.8 wall for the bridge, 1.0 for the drain reset
     - about 11

The whole ``.ci/run`` took 32.5 minutes of wall time and 140.8 core-minutes (user and system time of the
processes that it waited for, from the shell's ``time``), within the 160 core-minutes that it is meant to stay
within, so that a 2-core machine finishes well inside CI's 120 minutes, and its longest run, the dynamic record,
took 26.4 minutes against the 35 that a single run may take. The remainder beyond the runs above is the build,
the extraction of the array, the measurement tests and the rule check. On a 2-core machine the whole run would
take about 75 minutes.

The whole-circuit decks cap their step at 0.2 ns since the comparator resets the drains of its input pair, which
without the cap stopped the static deck at slow_cold with 'timestep too small' (design failures). Against the run
of commit 39c45f5, with a 1 ns cap and no drain reset, the static runs went from 9.7 to 10.2 minutes to 9.2 to
9.5, the model from 9.7 to 10.2 to 9.7 to 10.4, the dynamic record from 26.7 to 26.4 and the wake runs from 3.4
to 3.6 minutes to 4.3 to 4.9, so the cap and the reset cost the whole run nothing that these runs show, while the
weight deck's three clocks of tracking and the kickback bench added about 1.5 core-minutes. The whole run took
146.6 core-minutes then.

Outside CI, ``make long-record`` (64 conversions at slow_cold) took 51.5 minutes on one core of a machine that
ran other simulations beside it, and the dynamic deck 25.1 minutes at slow_cold and 28.7 at fast_hot.

The run before, of commit a164970, took 49 minutes and about 190 core-minutes, with the dynamic record at 40.9
minutes. Since then the whole-circuit decks (``bench/converter.spice``, which the static, dynamic, wake and
powerdown benches and the model's own static deck include) run at an ngspice reltol of 3e-4 in place of the 1e-4
that signoff/sabsar.toml gives every deck. Before that change the static deck was run outside CI at both tolerances
at each corner, and the dynamic deck at typical, from decks that ``signoff sim`` wrote, copied, with the top nodes
saved:

.. list-table::
   :header-rows: 1

   * - deck and corner
     - minutes at 1e-4
     - minutes at 3e-4
     - codes
     - top-node difference before each decision, largest change
   * - static, typical
     - 13.0
     - 9.9
     - all ten the same
     - 0.021 mV
   * - static, slow_cold
     - 13.5
     - 10.3
     - all ten the same
     - 0.033 mV
   * - static, fast_hot
     - 12.5
     - 8.8
     - all ten the same
     - 0.038 mV
   * - dynamic, typical
     - 37.2
     - 28.1
     - all 32 the same
     - not saved

Eight runs shared the cores. A top-node LSB is about 1.6 mV (0.84 V of top-node difference a volt of input, model bench), so the
largest change is about 0.02 LSB, and the
mean change is under 0.001 mV. At reltol 1e-3 the static deck at typical took 6.6 minutes but moved one code by
1 LSB, so 3e-4 was kept. The block benches stay at 1e-4, since they measure offsets and carry DNL below the LSB
and cost little.
