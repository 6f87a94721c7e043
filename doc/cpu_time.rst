Each figure is the wall time of one run in the whole ``.ci/run`` of commit 08f40b9 on a fresh clone on this
machine (8 cores, one thread an ngspice run), taken from the run folder's file times, and for the flow its own
CPU time. The four drawn blocks are simulated from their capacitance-only extractions. Nothing else ran on the
machine, but with eight runs at once the wall time of a run exceeds its CPU time, most where several
whole-circuit runs overlapped. The shell's ``time`` gives the CPU time of the whole run.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run
     - minutes together
   * - dynamic (whole circuit, 32 conversions after wake)
     - typical
     - 24.7
     - 24.7
   * - model (its own static conversion of eight levels after wake, and six block runs)
     - 3 corners
     - 10.2 to 11.1
     - 31.9
   * - static (whole circuit, 10 conversions after wake)
     - 3 corners
     - 11.3 to 12.1
     - 34.9
   * - wake (whole circuit, wake and two conversions)
     - 3 corners
     - 7.0 to 7.4
     - 21.4
   * - comparator_offset (comparator, two ramps)
     - 30 mismatch samples at typical
     - 0.50 to 0.61
     - 16.3
   * - dac_dnl (split_dac, dac_drive and bootstraps)
     - 30 mismatch samples at typical
     - 0.24 to 0.28
     - 7.6
   * - dac_settle (split_dac, dac_drive and bootstraps)
     - 3 corners, in each configuration
     - 0.80 to 0.94
     - 2.8 and 2.4
   * - powerdown (whole circuit, mostly idle)
     - 3 corners
     - 3.8 to 5.0
     - 13.1
   * - comparator_edge (comparator on the array, 14 single decisions)
     - 3 corners
     - 0.39 to 0.46
     - 1.3
   * - comparator_kickback (comparator, four conversions on released top nodes)
     - 3 corners
     - 0.47 to 0.50
     - 1.4
   * - flow (the controller through OpenROAD, timed at two corners)
     - once
     - 1.7 (2.0 core-minutes)
     - 1.7
   * - comparator, decision_chain, vm_loop, bias_startup, powerdown_cells, logic, array_caps, split_dac's dac_dnl
     - 3 corners each, logic and the split_dac runs once
     - under 0.25
     - 0.5
   * - faults (the planted bridge reruns the 30 DNL samples, the drain fault the kickback bench, the floating tail the edge bench, the second sampler the flow)
     - 8 faults
     - up to 0.9
     - 19.0
   * - comparator, bootstrap and clockgen configurations (DRC, LVS, extraction, their rows and faults)
     - once each
     - 0.1 to 0.6
     - about 1

The whole ``.ci/run`` took 32.7 minutes of wall time and, by the shell's ``time``, 145.9 minutes of user and
1.5 of system CPU time, 147.4 core-minutes, within the 160 core-minutes that it is meant to stay within, so that
a 2-core machine finishes inside CI's 120 minutes. The run folders' wall times add up to 179 minutes. Its
longest run, the dynamic record, took 24.7 minutes against the 35 that a single run may take. Against the run of
commit ad5d61e, with only the array drawn (115.0 and 1.3 minutes by the shell's ``time``, 27.9 minutes of wall
time), the extracted comparator, bootstraps and clock generator made each whole-circuit run about a fifth
slower. The power-down deck caps its step at 1 ns: at 2 ns it stopped at fast_hot with 'timestep too small'
once the comparator carried its neutralising capacitors, and alone on the machine its three corners took 36 s
of CPU each at 1 ns (``signoff sim`` on the design of commit ad5d61e).

The whole ``.ci/run`` of commit c620c6c, whose circuits and benches are those of commit 08f40b9, took 92.8
minutes of wall time and 390.4 core-minutes on this machine a day later, well above the 160. The dynamic record
took 63.8 minutes, the static runs 24.2 to 26.2, the model runs 26.9 to 29.5 (against the 30 minutes that the
model bench then allowed) and the wake runs 9.8 to 10.1, and the planted faults 24.1 minutes after the rows,
most of it the bridge fault's 30 DNL samples. Alone on the machine, the dac_settle deck at typical took 118 s
(``signoff sim`` of commit 39b0679), against 48 to 56 s with seven other runs beside it in the run of commit
08f40b9, so the machine, not the design, made the runs slower. The model bench now allows 90 minutes (design
failures).

The static decks now cap their step at 0.1 ns. With the mirrored array of commit 375210f both the static bench
and the model's static deck stopped at fast_hot with 'timestep too small' at 21 ns, and both ran through at
0.1 ns in about the time that they took at 0.2 ns. The wake and power-down runs took 6.3 to 6.6 and 3.1 to 4.0
minutes against 4.3 to 4.9 and 0.4 to 0.5 in the run of commit 6b80898, in both whole runs made with the
mirrored array and the controller before (commits 375210f and dd13ad2), and 5.4 to 5.6 and 2.3 to 3.0 minutes
in this run. Their decks did not change, and the cause has not been traced.

The whole-circuit decks cap their step at 0.2 ns since the comparator resets the drains of its input pair, which
without the cap stopped the static deck at slow_cold with 'timestep too small' (design failures). Against the run
of commit 39c45f5, with a 1 ns cap and no drain reset, the static runs went from 9.7 to 10.2 minutes to 9.2 to
9.5, the model from 9.7 to 10.2 to 9.7 to 10.4, the dynamic record from 26.7 to 26.4 and the wake runs from 3.4
to 3.6 minutes to 4.3 to 4.9, so the cap and the reset cost the whole run nothing that these runs show, while the
weight deck's three clocks of tracking and the kickback bench added about 1.5 core-minutes. The whole run took
146.6 core-minutes then.

Outside CI, ``make long-record`` (64 conversions at slow_cold) took 44.4 minutes on commit 375210f, 56 minutes
on commit c790f8a and 43.3 minutes on the design of commit 62fd560, each on one core of a machine that ran whole CI runs beside it, ``make dynamic-corners`` on
commit c790f8a about 30 minutes for its two runs side by side, and on commit 6b80898 the dynamic deck took 25.1 minutes at slow_cold
and 28.7 at fast_hot. ``make rc-settle`` (the array extracted with its wiring resistance, three corners) took
5.6 minutes of wall time on commit 375210f, its three settling runs side by side.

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
