CPU time of the benches
=======================

Each figure is the time of one ngspice run in a whole ``make test`` of the committed design on a fresh clone on
this machine (8 cores, one thread a run), taken from the run folder's file times. The split array is simulated
from its capacitance-only extraction. With eight runs or fewer at once the wall time of a run is close to its CPU
time, but the static runs shared the cores with the 30 offset and 30 DNL samples.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run
     - minutes together
   * - dynamic (whole circuit, 32 conversions after wake)
     - typical
     - 35.5
     - 35.5
   * - static (whole circuit, 10 conversions after wake)
     - 3 corners
     - 13.2 to 13.9
     - 40.5
   * - wake (whole circuit, wake and two conversions)
     - 3 corners
     - 5.6 to 6.0
     - 17.4
   * - powerdown (whole circuit, mostly idle)
     - 3 corners
     - 0.6
     - 1.8
   * - comparator_offset (comparator, two ramps)
     - 30 mismatch samples at typical
     - 0.6 to 0.9
     - 20.4
   * - dac_dnl (split_dac, dac_drive and bootstraps)
     - 30 mismatch samples at typical
     - 0.3 to 0.4
     - 9.8
   * - dac_settle (split_dac, dac_drive and bootstraps)
     - 3 corners, in each configuration
     - 1.2 to 1.4
     - 3.9 twice
   * - model (its own static conversion of eight levels after wake, and six block runs)
     - 3 corners
     - 13.7 to 14.7
     - 42.2
   * - comparator, vm_loop, bias_startup, powerdown_cells
     - 3 corners each
     - under 0.1
     - 0.2
   * - flow (the controller through OpenROAD, timed at two corners)
     - once
     - 1.4 to 1.8 (two threads)
     - 1.4 to 1.8

The whole run costs about 134 core-minutes, within the 150 allowed, and ``.ci/run`` took 37 minutes of wall
time, bounded by the dynamic record. That record alone takes 35.5 minutes, at the edge of the 35 minutes that a
single run may take, and is the first run to shorten. Moving the wake from nine frames to four took about one
minute from each static run, while the extracted array added about as much. On a 2-core machine the whole run
would take about 70 minutes.

The flow row is not from that whole run but from the runs of the bench made while it was built (``make flow``
and ``signoff sim signoff/sabsar.toml flow --corner typical``), timed by its own script at 1.1 to 1.45 minutes of
wall time. It adds under 2 core-minutes to the whole run.

The model row is the user CPU time of three ``signoff sim`` runs of the model bench, one a corner, run at the same
time and not part of the whole run above. Its static conversion alone took 10.3 to 11.1 minutes in a separate run of the same deck. With the model
bench the whole run would cost about 176 core-minutes, above the 150 allowed.
