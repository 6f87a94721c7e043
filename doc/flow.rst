Controller flow
===============

The controller (sar_ctrl) is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) and then timed at the slow and fast Liberty corners of the kit's standard cells. It holds 44
flip-flops and the ten decision latches (sg13g2_dlhq_1). The registers that act on the falling edge (the decision
window, the weight enables taken and comp_en) are the kit's rising-edge flip-flop behind a clock inverter of
their own. Each decision latch is opened by an AND gate of the clock and its window bit, which moves only while
the clock is low, so STA times the gate as a clock gate. The routed block has 260 cells besides the fill cells,
4,404 um2 of cell area on a die of 21,163 um2 (38% of the core).

``make flow`` runs ``flow/run.sh``, which starts the flow's own Makefile in build/flow with
``DESIGN_CONFIG=flow/config.mk`` and ``WORK_HOME=build/flow``, so that nothing is written into the flow's
installation or the source tree. It then opens the routed database (6_final.odb) with the flow's extracted
parasitics (6_final.spef, from OpenRCX with the platform's rules) in two OpenROAD sessions, one for each corner,
and prints the figures. The script exits non-zero when the flow or a session fails, or when a report is missing
or cannot be read. The same command is the bench flow of signoff/sabsar.toml.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - variable
     - value
     - reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, the kit's sg13g2_stdcell slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
     - the stock flow repairs a single corner otherwise, so setup and hold are repaired where each binds
   * - LIB_FILES
     - the kit's typical Liberty (1.2 V, 25 C)
     - synthesis maps with the same Liberty version as the corners
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30%, 0.6
     -
   * - MAKE_TRACKS
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 50 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - timing is repaired after the tree is built, with the SDC read again so that the clock is propagated
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - margin against the difference between the flow's timing and the check below
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
     -
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells placed before detailed routing break its rules

Note that the flow clears SDC_FILE before the clock tree step, so the constraints reach flow/post_cts.tcl under
the name SABSAR_SDC.

Constraints
-----------

flow/sar_ctrl.sdc sets the 70 MHz clock (14.286 ns) on clk, a 5% derate (early 0.95, late 1.05) on cells and
nets, an sg13g2_buf_4 driving every input and 10 fF on every output. Input and output delays count from the
clock edge at the clk pin and follow the analog core.

.. list-table::
   :header-rows: 1

   * - port
     - edge
     - delay (max, min)
     - reason
   * - cmp
     - rising
     - 6.0 ns, 0
     - the comparator evaluates on the rising edge, and its decision reaches the pin 5.93 ns later at slow_cold
       in the decision_chain bench, whose top nodes are driven through 2 kohm (drawn comparator and clock
       generator extracted); with the top nodes floating, as in the converter, the decision arrives later and
       misses the latch with the clock high for 45% of the period. The decision latches may borrow up to 45%
       of the period less their 0.32 ns setup, within the shortest high half allowed, 50%
   * - up, dn, comp_en
     - rising, launched on the falling edge
     - 5.5 ns, 0
     - the DAC needs 5.5 ns to settle from its drivers' inputs before the next rising edge, so these outputs
       have 1.643 ns from their launching edge
   * - sample
     - falling, launched on the rising edge
     - 5.5 ns, 0
     - the same 1.643 ns as the other outputs to the core
   * - start
     - rising
     - 5.714 ns, 0
     - 40% of the period, from the user's logic
   * - eoc, ready, dout
     - rising
     - 5.714 ns, 0
     - 40% of the period, to the user's logic
   * - rst_n, pd
     - rising
     - 0, false path
     - both clear the registers asynchronously, and their release reaches the logic only through the two-stage
       synchroniser

Timing check
------------

Each corner is loaded alone in its own OpenROAD session, with the SDC read as after the clock tree
(``::clock_tree_built`` set, clock propagated) and the 5% derate set again by the check itself. ``check_setup``
must report nothing, so every input and output has its delay and every endpoint is constrained. Setup slack is
taken at the slow corner and hold slack at the fast corner, over every path group including recovery and
removal. A path into a decision latch that arrives while the latch is open borrows time and reports no slack,
so the check lists every endpoint and reports each latch's borrow. Its margin is the borrow still allowed, and
the setup slack is the worst of these margins and of every other endpoint's slack. Every driver that has a load must be annotated from the SPEF. Only the tree's dummy loads (clkload) are
exempt, because their outputs have no net. The route violations are the final count of the detailed router,
which must agree with the number listed in 5_route_drc.rpt, plus the antenna violations that ``check_antennas``
finds on the routed database. The Liberty limits of slew, capacitance and fanout are counted at each corner as
well. flow/figures.py reads the reports and is tested in tests/test_flow_figures.py. flow/samplers.py then counts in
the routed netlist the flip-flops and latches whose data input cmp reaches through logic alone, which must be one
for each decision (tests/test_flow_samplers.py).

Results
-------

All figures come from the flow bench in the whole ``.ci/run`` of commit 08f40b9, on the routed layout with
parasitics from the flow's extraction at nominal RC. The flow took 1.7 minutes of wall time and 2.0 core-minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - setup slack, slow corner (setup_slack_ns)
     - >= 0 ns
     - 0.353 ns
   * - hold slack, fast corner (hold_slack_ns)
     - >= 0 ns
     - 0.125 ns
   * - route and antenna violations (route_violations)
     - 0
     - 0
   * - registers and latches that sample cmp, per decision (cmp_samplers_per_decision)
     - <= 1
     - 1
   * - borrow left at the decision latches, slow and fast corner (decision_latch_margin_ns)
     -
     - 0.358 ns and 0.212 ns
   * - setup slack, fast corner
     -
     - 0.212 ns
   * - hold slack, slow corner
     -
     - 0.298 ns
   * - slew, capacitance and fanout violations at either corner
     -
     - 0

The worst setup path ends at a dn output, whose AND gate of the decision latch and its weight enable adds about
0.3 ns to the clock-to-output delay. The worst hold path is the second stage of the reset synchroniser, a
direct connection between two registers, and the gates that open the decision latches hold their enable by
0.169 ns at the fast corner. The ten samplers are the decision latches. With up and dn registered
from cmp as well, the planted fault second_sampler, the count is 28 (2.8 a decision).

The clock-to-output delay runs from the clock edge at the clk pin to the output pin with its 10 fF load, and
includes the 5% late derate. It is the latest arrival over the pins of each group.

.. list-table::
   :header-rows: 1

   * - output
     - slow corner (ns)
     - fast corner (ns)
   * - sample
     - 1.094
     - 0.462
   * - comp_en
     - 1.033
     - 0.442
   * - up[8:0]
     - up to 1.235
     - up to 0.525
   * - dn[8:0]
     - up to 1.285
     - up to 0.541

The whole-circuit decks take the worst of these, rounded up to 1.3 ns, as the d_cosim delay of the controller at
every corner (spice/sabsar_top.spice), so the DAC never gets more of the clock than the slowest routed
controller leaves it.

Not run
-------

The flow's ``make lvs`` fails as installed and is not run, so the routed block has no LVS. The flow's KLayout
DRC (``make drc``) is not run either. The typical corner is not timed.
