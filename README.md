# sabsar

sabsar is a 10-bit, 5 MS/s successive-approximation ADC hard macro on IHP SG13G2. It converts a 2 Vpp
differential input about 0.5 V against a 1.0 V reference, with a 70 MHz clock and 14 clocks a conversion, from
1.08 to 1.32 V and -20 to 85 C. The converter is fully differential. Its DAC is a split capacitive array of
cap_cmim units: three balanced 3-bit sub-arrays a side, joined by two series bridge capacitors, with the input
sampled on the bottom plates of the MSB sub-array and VM-based switching of the bottom plates between VREF, VM
and VSS. The array with its bridges, bottom-plate legs and top-node switches, the comparator, the bootstrap and the
clock generator are drawn in Magic Tcl and simulated from their extractions; the array's break-before-make gate
drivers are a schematic leaf of their own (dac_drive). It powers
down between frames and wakes to a valid first conversion 0.82 us after PD falls.

```
          +------------+  vgp/vgn  +-----------------------------+ topp/topn +------------+
 VINP --->| bootstrap  |---------->|          split_dac          |---------->| comparator |--+ cmpp
 VINN --->|  (x2)      |           | 3 x 3-bit sub-arrays a side |           | StrongARM  |  |
          +------------+           | 2 bridges, legs, dac_drive  |           +------------+  |
 VREF --+---------------------+--->|                             |<--+            ^ clkc     |
        |  +------------+     |    +-----------------------------+   | up/dn[8:0]  |          |
        +->| vm_divider |-vmr-+->[vm_buffer]--VM--+                  |   s_top/s_in|          |
           +------------+          ^ ibias        |            +-----+-------------+----+     |
                      [bias]-------+          [decap]          |   clockgen  (AVDD)     |     |
  PD ------------------+----------------------------------->   +-----------^------------+     |
  CLK, START, RST_N -->| sar_ctrl (SystemVerilog, d_cosim, DVDD) |--sample, comp_en, up/dn -+-+
                       |   EOC, READY, DOUT[9:0] ------->   outputs
```

![split_dac layout, both sides mirrored about the centre, units above and legs below](doc/split_dac_layout.png)

The drawn array is 45,835 um2, its two sides mirror images about the centre line, and every unit carries the
same top-plate strip and bus. In the split_dac configuration of the run that made the results below, its
extraction gives X1 32.8 fF of wiring and switches besides its units and 4.38 fF of coupling to T. Both bridges
are solved on that extraction so that the weights are binary, and are drawn at 173.6 fF (B1) and 170.1 fF (B2),
within 0.015 and 0.027 fF of the solution. Without mismatch the extracted weights then put at most 0.036 LSB
into any carry at the worst capacitor corner, and the two sides' weights and couplings are equal (bench
array_caps).

The comparator (1174 um2), the bootstrap (1702 um2) and the clock generator (323 um2) are drawn too (areas and
figures from their configurations in the run that made the results below), each signed off in a configuration of
its own with the kit's DRC and LVS, a row on the block alone from its extraction
and a planted layout fault, and the converter's benches simulate all four drawn blocks from their extractions.
The comparator's input pair is common-centroid with a dummy at each end, its latch, resets and output gates are
mirrored about the pair's axis, and inp and inn run alike with the clocks kept off them. Its extraction resolves
0.5 mV after a large decision of the other sign in 5.74 ns at slow_cold (2.96 at typical), against 4.38 ns on
the schematic, because the wiring on its latch nodes adds about 2 ns there ([design failures](doc/failures.rst)).

![comparator layout](doc/comparator_layout.png)
![bootstrap layout](doc/bootstrap_layout.png)
![clock generator layout](doc/clockgen_layout.png)

## Results

Every figure below comes from one whole `.ci/run` of commit 08f40b9 on a fresh clone with an empty HOME, which
runs `signoff run` on every configuration in signoff/ at typical (tt, 1.2 V, 27 C), slow_cold
(ss, 1.08 V, -20 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The four drawn blocks (split array,
comparator, bootstraps, clock generator) are simulated from their extracted layouts (capacitance only) and every
other block from its schematic with estimated wire loads. The
transistor simulations carry no device noise, and the whole-circuit decks run at an ngspice reltol of 3e-4 with
the step capped at 0.2 ns, 0.1 ns in the static decks (the block benches at 1e-4; [CPU time](doc/cpu_time.rst) compares the two). The margin
column gives each row's smallest margin over its corners. The [datasheet](doc/datasheet.rst) holds these figures
for a designer who integrates the macro, and [every row at every corner](doc/datasheet_tables.rst) with its
source. sabsar ends SIGNOFF PASS with 36 of 36 items and its six planted faults caught. comparator and clockgen
end SIGNOFF PASS. split_dac ends SIGNOFF OPEN on its own rule check alone (see below), and bootstrap on its
turn-off row alone (see the limitations in the [datasheet](doc/datasheet.rst)), each with its planted faults caught.

| row | figure | limit | typical | slow_cold | fast_hot | margin |
|---|---|---|---|---|---|---|
| static codes, eight levels (drawn blocks extracted) | static.max_error_lsb | <= 3 LSB | 1 | 1 | 1 | 2 LSB |
| ENOB, 2.34 MHz at -0.5 dBFS, 32 samples | dynamic.enob_bits | >= 9.2 bit | 10.45 | not run | not run | 1.25 bit |
| analog power at 5 MS/s | dynamic.analog_power_mw | <= 0.6 mW | 0.168 | not run | not run | 0.432 mW |
| comparator, 0.5 mV after 0.42 V of the other sign (extracted) | comparator.resolve_ns | <= 6 ns | 2.96 | 5.75 | 2.11 | 0.25 ns |
| bridge carry DNL, 30 mismatch samples (drawn blocks extracted) | dac_dnl.max_carry_dnl_lsb | <= 1 LSB | 0.304 | not run | not run | 0.696 LSB |
| first conversion after power-down | wake.first_conversion_us | <= 2 us | 0.82 | 0.82 | 0.82 | 1.18 us |
| VM at the first sampling instant | wake.vm_error_lsb | <= 0.5 LSB | 0.0008 | 0.0008 | 0.0012 | 0.499 LSB |
| first code after wake | wake.first_code_error_lsb | <= 3 LSB | 0 | 0 | 0 | 3 LSB |
| AVDD current in power-down | powerdown.iavdd_ua | <= 2 uA | 0.027 | 0.0025 | 0.535 | 1.47 uA |
| VM buffer phase margin | vm_loop.phase_margin_deg | >= 60 deg | 73.6 | 74.8 | 71.6 | 11.6 deg |
| bias start-up | bias_startup.start_us | <= 0.5 us | 0.044 | 0.050 | 0.039 | 0.45 us |
| model ENOB, 2.40 MHz at -0.5 dBFS, worst of 30 draws (model) | model.enob_bits | >= 9.2 bit at slow_cold | 9.73 | 9.77 | 9.69 | 0.57 bit |
| model codes against transistor codes, eight levels | model.agreement_lsb | <= 1 LSB | 1 | 1 | 0 | 0 LSB |
| controller bench failures, conversions, unknown outputs | logic.* | 0, >= 256, 0 | 0, 744, 0 | | | |
| routed controller, setup and hold slack, violations | flow.* | >= 0, >= 0, 0 | 0.353 ns, 0.125 ns, 0 | | | |
| samplers of cmp per decision, routed controller | flow.cmp_samplers_per_decision | <= 1 | 1 | | | |
| decision chain at 45% duty, bench with its top nodes driven through 2 kohm, time left before the falling edge | decision_chain.chain_margin_ns | >= 0 ns | 3.04 | 0.18 | 3.94 | 0.18 ns |
| comparator trip shift between the two most unequal leg states | comparator_edge.edge_kick_lsb | <= 0.05 LSB | 0.019 | 0.016 | 0 | 0.031 LSB |
| largest residue decided against its sign, dynamic record | dynamic.largest_wrong_residue_lsb | <= 0.1 LSB | 0 | not run | not run | 0.1 LSB |

The dynamic record runs at typical only, as its locked row sets, and signoff draws the 30 mismatch samples of the
carry DNL at typical. The 32-sample record gives 10.45 bit. It compares each of its 320 decisions with the
settled top-node residue 0.15 ns before the decision's evaluate edge, and none went against a residue above
0.05 LSB. Outside CI, the same record on the design of commit 62fd560 (`make dynamic-corners`, schematic) gives
10.11 bit at slow_cold with no decision against its residue and 9.89 bit at fast_hot with two, the larger at
0.028 LSB (9.21 bit on commit 6b80898, where a traced copy of the design review found 12 decisions against the
settled residue). An ideal
quantiser gives 9.78 to 10.22 bit over 41 phases in 200 ns (`make model-plots`). The model's 4096 samples give
9.73 bit at typical with noise and mismatch, against 9.60 bit with the array drawn before and 9.76 bit with the
tail on the clock, with a comparator noise estimate of 0.22 mV (0.17 mV with the tail on the clock).

The comparator resets sn and sp and also dn and dp, the drains of its input pair. Left floating, the drains
carried earlier decisions into the next ones and onto the floating top nodes, which gave the comparator a memory
and the transistor transfer up to 2 LSB of difference from the model. Its tail is held on through a conversion
from comp_en, reset halves included, and is off while tracking and in power-down. A tail on the clock floated in
each reset half, and its recharge at each evaluate edge pushed the top nodes while the comparator decided and
slowed the decision after a large one. The comparator bench measures each 0.5 mV decision directly after a 0.42 V
decision of the other sign: 5.75 ns at slow_cold on the drawn comparator's extraction and 4.38 ns on its
schematic (run of commit ad5d61e), against 5.36 ns on the schematic with the tail on the clock (run of commit
7dfefde). The kickback bench releases two top nodes from VM as the top-node switch does and measures the charge
that the comparator leaves on them up to each of eight decisions: at most 0.011 LSB, against 0.2 LSB, and 1.00 to
1.22 LSB with the drain reset left out of the schematic and the layout (the planted fault no_drain_reset). The evaluate edge still raised the top nodes' common mode
by about 8 mV while the pair integrated, and the bottom plates followed it through legs that differ with the code
(PMOS legs to VREF on one side, NMOS legs to VSS on the other), so the difference that the pair saw moved with the
code. Two 6.3 fF capacitors from the inputs to clkb take that rise back at the evaluate edge. The evaluate-edge
bench searches the residue at which the first decision after the release flips, with every p plate at VREF and
every n plate at VSS or the reverse: the two trips lie at most 0.019 LSB apart from zero over the corners,
against 0.233 LSB at typical without the capacitors (a copy of the schematic) and 0.29 LSB with the tail on the
clock (the planted fault floating_tail, which puts it there in the schematic and the layout alike, and whose
search runs out at slow_cold) ([design failures](doc/failures.rst)).

The same run holds the project's own rows, all met: comparator tail Vsd at least 0.131 V and VM buffer tail Vsd
at least 0.158 V, DAC weight settling within 0.089 LSB in 5.5 ns (slow_cold) and tracking within 0.010 LSB, X1 and
X2 between 0.063 and 0.924 V, input switch Vgs at least 0.950 of the supply, bootstrap stress 1.400 V at
fast_hot, codes 1023 and 0 at +-1.05 V, VREF at every decision edge within 0.036 LSB of the 256 LSB weight,
comparator kickback within 0.011 LSB, 0.041 uA of VREF current and 0.535 uA summed over the cells in power-down.
The array's own configuration passes DRC and LVS, holds the weight settling on the extracted array, finds the
drawn bridges within 0.015 fF (B1) and 0.027 fF (B2) of the sizes that the extraction asks for, puts at most
0.036 LSB into a carry without mismatch and 0.028 LSB into the mid-scale carry stepped on transistors at
typical, finds the two sides' weights and couplings equal, and catches its two planted layout faults. The eight
planted faults (an open unit in the drawing, n-side switches copied and not mirrored, B1 drawn 1 um short, the
VM buffer's Miller capacitor a tenth of its size, the controller's first decision a cycle early, UP and DN
registered from CMP beside the decision latch, the comparator without its drain reset, and its tail back on the clock) are each caught by
their row, and each of the other drawn blocks catches its own planted layout fault by LVS (an open tail link in
the comparator, an open bottom plate in the bootstrap and an open delay-capacitor plate in the clock generator). The own rule check of the drawn array
(`make rules`) runs in CI in place of its signoff row, which signoff voids, finds no violation, and fails on any.

The model is fitted at each corner from block runs of that corner and converts the eight static levels on
transistors itself. Its codes agree with the transistors' exactly at fast_hot and within 1 LSB at typical and
slow_cold, with the model's equations unchanged ([converter model](doc/model.rst)). The 9.5 bit stretch goal is
met at slow_cold.

Outside CI, `make long-record` converts 64 back-to-back samples of a -0.5 dBFS tone at 2.42 MHz at slow_cold with
the extracted array. Its run on the design of commit 62fd560, with the neutralising capacitors, gives 9.99 bit
with every conversion within 0.63 LSB of the fitted sine, against 9.8 bit aimed at, 10.05 bit on commit c790f8a
with the tail held on and no capacitors, 9.86 bit on commit 375210f with the
tail on the clock and 9.74 bit with the array drawn before. Before the drain reset such a record gave 8.76 bit
with two conversions 3 LSB off (a run of the design review, in a copy). The same dynamic deck as CI's, run
outside CI on commit 6b80898, gives 10.13 bit at slow_cold and 9.21 bit at fast_hot, where 13 of the 32 codes
differ from the nominal model's by 1 LSB (see [design failures](doc/failures.rst)).

The controller holds each decision in one latch, open while the comparator evaluates, and derives UP and DN of
the weight that it sets from that latch alone, so CMP is sampled once a decision and UP and DN are never high
together (flow figure cmp_samplers_per_decision, 1). The co-simulated controller drives its outputs 1.3 ns after
the clock edge at every corner, the worst clock-to-output delay of the routed controller at the slow Liberty corner
rounded up (1.29 ns, [controller flow](doc/flow.rst)). The decision_chain bench runs the chain from the clock pin
through the clock generator and the comparator resolving 0.5 mV after a large decision of the other sign to CMP
at the controller's pin, with each top node driven through 2 kohm. At slow_cold with the clock at 45% duty it
leaves 0.18 ns before the falling edge less the latch's setup (drawn comparator and clock generator extracted),
and the constraints take its arrival of 5.93 ns as 6.0 ns. In the converter the top nodes float on the array, so
the decision arrives later and, with the clock high for 45% of the period at slow_cold, misses the latch; the
clock must be high for at least half the period. `make convert`
printed its first code 87 s after it started and its third after 92 s in a run of three levels on the code of
commit 7dfefde, outside CI, against 8.5 to 9.1 minutes for the static deck's ten levels in the whole run of that
commit.
The flow's own `make lvs` fails as installed and was not run, so the routed controller has no LVS of its own.

The comparator's untrimmed offset over the 30 mismatch samples at typical is 0.16 mV on average with a sigma of
1.20 mV, from -2.09 to +2.86 mV (comparator_offset, drawn comparator extracted), against 1.14 mV and -2.59 to
+2.56 mV on the schematic (run of commit ad5d61e). The 1 LSB stretch row is missed by 0.91 mV in three samples.

The run also prints figures that no row holds: a peak of 0.43 to 0.87 mA from the 50 ohm input source when the
array leaves tracking (powerdown bench, from the bootstrap's turn-off, which is open), and 3.2 LSB of VREF swing
over the dynamic record at typical, which falls between decisions. The whole run took 32.7 minutes of wall time and 147 core-minutes
by the shell's time, its longest run (the dynamic record) 24.7 minutes ([CPU time](doc/cpu_time.rst)). The run of
commit c620c6c, with the same circuits and benches, took 92.8 minutes and 390 core-minutes on this machine a day
later, and stands in [signoff/pending](signoff/pending). The crossings
outside the three corners are recorded in [doc/crossings.rst](doc/crossings.rst). Every block bench meets its rows
there except the drawn comparator at the slow_cold 0.45 V crossing, which takes 6.83 ns against 6 ns with 0.097 V
of tail Vsd (run H, drawn blocks extracted), against 5.09 ns and 0.1023 V on its schematic (run G); it stands in
[signoff/pending](signoff/pending).

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Until then the open items stand in
[signoff/pending](signoff/pending), which CI prints.

## Use

| command | what it does |
|---|---|
| `make convert` | builds the netlists, the drawn array and the controller, converts each level on transistors in a run of its own on the free cores, and prints its code, the ideal code and the error as the run lands; `make convert LEVELS="0.5 -0.25" CORNER=slow_cold` takes other levels (volts of differential input, inside -1 to +1 V) and another corner, and the eight static levels at typical are the default |
| `make test` | what CI runs: the measurement tests, the own rule check on the drawn array, then `signoff run` whole on every configuration in signoff/ (sabsar and the four drawn blocks), then the open items |
| `make logic-bench` | builds the controller bench and reset test in Icarus and runs them, printing their figures |
| `make layout` | draws split_dac, comparator, bootstrap and clockgen in batch Magic into build/layout/ |
| `make rules` | measures LU.b and the wide-metal spacing rules of layout/rules.deck on the drawn array (layout/rules.py), and fails on any violation or on a deck line that it cannot read |
| `make unit-check` | extracts one array unit with a wire under it and checks that its top plate carries only its fringe (layout/unit_check.tcl, bench/unit_fringe.py) |
| `make layout-png` | draws doc/split_dac_layout.png and the labelled pictures of the other drawn blocks from their GDS |
| `make datasheet` | writes doc/datasheet_tables.rst and doc/wake.png from the last whole `make test` run in build/signoff |
| `make model-plots` | draws the model's linearity, spectrum and ENOB against frequency into doc/ from the parameters that the last model runs left in build/signoff, and prints the datasheet's noise, offset, linearity and ENOB figures |
| `make rc-settle` | extracts the drawn array with its wiring resistance and runs its settling bench at every corner, outside CI (bench/rc_settle.toml) |
| `make dynamic-corners` | runs the dynamic record at slow_cold and fast_hot, outside CI, with its decisions against the settled residue, into build/dynamic_corners |
| `make long-record` | runs 64 back-to-back conversions of a tone near Nyquist at slow_cold on transistors with the extracted array, outside CI, and prints the ENOB and each conversion's residual from the fitted sine into build/long_record |
| `make crossings` | runs the block benches at the crossing corners of bench/crossings.toml, outside CI ([record](doc/crossings.rst)) |
| `make flow` | places and routes the controller with the kit's stock OpenROAD flow into build/flow and times it at the slow and fast corners ([record](doc/flow.rst)); it is also the bench flow |

The project needs these tools on the machine: ngspice (45), xschem, Magic, Icarus Verilog, GNU make, Python 3
with numpy, pytest and the klayout module (matplotlib for the datasheet's plots, which CI does not draw), OpenROAD, Yosys and KLayout with OpenROAD-flow-scripts under
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command, which runs every bench at the corners and judges each figure against the locked limits. `.ci/run`
installs the Python packages and fails when a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and xschemrc; split_dac.sch and dac_drive.sch are typed by split_dac.py, and the bias, VM and decoupling cells by leaf_cells.py |
| layout/ | split_dac.tcl, the Magic script of the drawn array; unit_check.tcl, one extracted unit; rules.py and rules.deck, the own rule check; plot.py, the layout picture |
| spice/ | sabsar_core.spice and sabsar_top.spice, the levels above the leaves |
| rtl/ | sar_ctrl.sv, the controller, and its d_cosim wrapper |
| tb/ | the controller bench, its reference model and the reset test |
| bench/ | ngspice decks, the shared fixture, the measurement scripts, crossings.toml |
| model/ | the converter model, its command bench with the static deck that it runs, and the plot script |
| signoff/ | sabsar.toml, the locked sabsar.limits.toml, split_dac.toml for the drawn array, pending |
| flow/ | the controller's flow configuration, its SDC, the run script, the timing session, figures.py and samplers.py |
| doc/ | datasheet with its table generator and plots, the converter model and its plots, controller, design review, design failures, crossings, CPU time of the benches, the controller's flow |
| tests/ | pytest for the measurement scripts, the model, the rule check, the controller benches and the flow's figures, cases/, faults/ |
