Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and corner of
the run that showed them.

Bias current four times too high
   The first beta-multiplier resistor (9.4 kohm) gave 14 uA a branch and 272 uA in the VM buffer, because the
   core devices run in moderate inversion and not in weak inversion as the hand estimate assumed. The resistor
   is 20 kohm, which gives 5.2 uA at typical.

VM buffer phase margin 57.6 degrees at fast_hot
   With the bias fixed, a 1.4 kohm nulling resistor left the zero too high (vm_loop, fast_hot). At 4 kohm the
   zero sits in the left half-plane and the margin is 71.6 degrees.

VM reference kicked by the buffer input
   The divider output moved by about 11 mV while VM slewed after power-down, through the input pair's gate
   capacitance. The divider went from 2 x 100 kohm with 0.5 pF to 2 x 73 kohm with 0.79 pF, which settles in
   0.22 us alone (0.43 us inside the slewing loop at slow_cold, against the plan's 0.3 us).

VM 2.5 mV low
   The power-down switch's on-resistance sat in series with the upper divider resistor. The upper resistor is
   shortened by the switch's share.

Comparator decided the same way every time
   The NOR SR latch loaded the StrongARM outputs unequally depending on its state, and at fast_hot their
   common-mode rise crossed the NOR threshold. High-threshold inverters now isolate the StrongARM outputs and
   feed a NAND SR latch.

Comparator tail Vsd 15 mV at slow_cold
   A wide tail with a narrow pair at 0.5 V input common mode left no headroom (DR-3). The tail went from 4 um to
   0.3 um and the pair from 8 um to 16 um, which gives 0.110 V and a 2.8 ns decision at slow_cold.

Sampling phase gap 318 ps at slow_cold
   The gap between s_top and s_in came from a gate delay, which varied 2.5 times over the corners. A passive RC
   delay now gives 140 to 234 ps over the corners and their crossings.

Whole-circuit transient crawling on bond-wire ringing
   With no on-chip supply decoupling, the 1 nH bond wires rang against the small supply capacitance and held the
   time step near 10 ps (about 72,000 points a microsecond with stand-in cells). Damped MOS decoupling on AVDD
   (100 pF behind 3 ohm) and DVDD (50 pF behind 4 ohm) cut that by a factor of five. The decoupling is
   thick-oxide, since thin oxide leaks several microamps at fast_hot.

Operating point lost at slow_cold
   With the analog blocks powered up at time zero, the whole-circuit operating point did not converge at
   slow_cold with reltol 1e-4 (powerdown bench), while typical and fast_hot did. The converter benches now start
   in power-down and release PD together with reset, as the converter would come out of power-down in use.

VM loop bench broken by the decoupling cell's new ports
   The AVDD and DVDD decoupling added two ports to decap, and the vm_loop deck still instantiated the old
   three-port cell, so ngspice stopped on too few parameters. The deck now connects all five.

Wake VM error measured against a disturbed reference
   The first wake bench compared VM at the first sampling instant with VM at the sampling instant of the third
   conversion, inside back-to-back conversion. There the track-start charge of the previous conversion (the top
   nodes drift about 20 mV with comparator kickback, then reconnect to VM) leaves 1.3 LSB at typical and 1.7 LSB
   at fast_hot of VM ripple, which the wake row counted as an error. That ripple is not wake settling. The bench
   now lets one conversion run, waits three idle frames, and takes the reference from the next conversion, which
   like the first follows an idle frame. The ripple in back-to-back conversion stays, and is common mode to the
   two sides of the array.

Input shorted to VM at every hold entry
   The MSB and Cs VM legs turned on as soon as s_in fell, while the bootstrapped gates of the input legs were
   still high for about 1 ns, so each input source saw VM through two switches (0.52 mA peak from the low input
   at typical), and in power-down the tie pulled VM to ground in the same window (DR-6). The VM legs and the tie
   now wait for a copy of s_in whose falling edge is delayed 1.4 to 2.4 ns over the corners inside split_dac.

Dynamic record cut off by the run time limit
   signoff stops a deck after 30 minutes of wall time unless the bench says otherwise. The 32-conversion record
   took longer than that with eight other runs sharing the cores, so it gave no value. The dynamic bench now
   allows 120 minutes, the static bench 90 and the wake bench 60.

Model bench at the edge of its run time limit
   In the whole ``.ci/run`` of commit c620c6c the static, dynamic and model runs took two to three times as long
   as in the run of commit 08f40b9 on this machine, with the same circuits and benches, and the model bench's runs
   took 26.9 to 29.5 minutes against the 30 that it allowed, so a slightly slower run ends in a time-out and fails
   its rows.
   The model bench now allows 90 minutes, as the static bench does, because most of each run is its own static
   conversion of the same kind (20.7 minutes of the 26.9 at typical).

Comparator output latch metastable at the operating point
   With the comparator never clocked, the operating point found the NAND output latch at mid-rail (both outputs
   near 0.63 V at fast_hot), which draws 29 uA at typical and 96 uA at fast_hot through the latch (powerdown_cells
   bench, first run). Silicon leaves that point at once, so the benches start the latch in one of its stable
   states (.ic or .nodeset on the decision output). The total in power-down is then 0.53 uA at fast_hot.

Comparator bench lost its positive decision at slow_hot
   At ss, 1.08 V and 85 C (crossings) the comparator bench's first evaluation, meant to leave the output latch
   negative, came out positive, so the measured positive evaluation that follows made no edge and gave no
   resolve time. The output latch starts metastable at the operating point, as in the power-down benches, and
   tipped positive within 0.5 ns of the first evaluate edge, before the 0.5 mV input could act. The first
   evaluation now gets -5 mV, which sets the latch whatever its start, and the two measured evaluations stay
   at +0.5 mV and -0.5 mV (3.74 ns at slow_hot).

Input shorted to ground inside the bootstrap at every hold entry (open)
   When s_in falls, the bootstrap's fast inverter turns on the bottom-plate pull-down (M4) while the device that
   joins the input to the bottom plate (M9, gated by the boosted gate) is still on for 0.6 to 0.9 ns, so each
   input source is shorted to ground through two devices: 0.73 mA peak at typical and 0.92 mA at fast_hot from
   the 50 ohm source at 0.95 V input in a block run, against about 0.2 mA of ordinary charge sharing, and up to
   0.69 mA in the powerdown bench (figure pd_input_ua). Three reworks were tried and none is kept. Making the
   gate pull-down fast and the bottom-plate pull-down slow cut the peak to 0.27 mA at typical but put 1.6 V
   across the gate cascode. A coupling capacitor that kicks M5's gate open first cut the peak to 0.15 to 0.2 mA
   on the high input, but either left 1.5 to 2.0 V across other devices or, at low input, let the regenerating
   latch kick the inverter output to 1.5 V. A weaker latch lost the fast turn-off at slow_cold. The next attempt
   is a separate gate node for M9, switched from the boot capacitor's top plate, so that the input can be opened
   without moving the switch gates.

   The fourth attempt gave M9 its own gate node, driven in the floating domain by a NOR of nx and a node kicked
   up through 20 fF by the fast s_in inverter, and M4 waited for a slow inverter. The input then drew at most
   6 uA in any 1 ns at every corner, but the kicked node is held by its capacitor to the ground side while the
   bottom plate collapses, which put 1.6 to 1.9 V between it and the bottom plate, across the devices that it
   drives. That circuit is not kept. What is kept is the timing of the gate pull-down. M11 waited for M12, a
   0.15/0.5 um pull-up, long after vgate had dropped with the top plate, and the short lasted until then. M12 is
   now 0.4/0.2 um, so M11 follows M4 by about 0.2 ns. A wider pull-up puts more than 1.45 V across the gate
   cascode M10 (1.48 V at fast_hot with 0.6/0.13 um). The mean input current over 1 ns fell from 292 to 78 uA at
   typical, from 230 to 68 uA at slow_cold and from 374 to 89 uA at fast_hot, against a limit of 39 uA, and the
   largest device voltage stayed at 1.41 V at fast_hot (bootstrap_turn_off bench, schematic, all three corners).
   The instantaneous peak is unchanged at 0.46 to 1.0 mA, so the input is still shorted at every hold entry.
   On the drawn bootstrap's extraction the bench gives 115, 98 and 132 uA at typical, slow_cold and fast_hot,
   because the lower plate carries 22 fF to avss against the 6 fF that the schematic estimated.

Comparator offset depended on the decisions before it
   The first offset ramp found trip points up to 1 mV apart for one mismatch sample, depending on whether the
   pass began with a positive or a negative decision, because the comparator's kickback into its 2 kohm
   source has not died away within a clock. Every pass now begins with four decisions well below the ramp.

Narrow switches drawn with rule errors
   The kit's Magic generator drew devices narrower than 0.6 um with Metal1 spacing and area and Via1 spacing
   errors at the gate contact. The VSS legs, the ties and the bit 0 VREF leg were raised to at least 0.6 um in
   the schematic and the layout.

Comparator tail headroom at the input common-mode crossings
   With the top nodes taken at the input's common mode, 0.55 V left the comparator's tail too little Vsd at
   slow_cold (the figure of that first crossing run was not kept). The input pair went from 16 um to 32 um and
   the tail from 0.13 um to 0.2 um long. The bench now maps the input common mode to the top nodes' (they move
   against it once the bottom plates leave the input), which makes 0.45 V the worst case, with 0.105 V of tail
   Vsd against 0.1 V (crossings, run B). The wider pair also lowered the offset sigma from 1.7 mV to 1.1 mV.

Weight settling missed at the slow_cold 55% duty crossing
   With the clock high for 55% of the period the DAC has 4.79 ns, and the MSB group's VM leg left 0.282 LSB on
   the extracted array against 0.25 (crossings, run C). The VM gate rose 0.5 to 0.9 ns after the control edge
   through a three-high PMOS stack, and the leg itself settles with about 0.9 ns because its NMOS has only about
   0.1 V of overdrive at VM. The stack on the MSB group went from 0.35 to 0.6 of the leg's width, which gives
   0.210 LSB at that crossing without touching the drawn array.

Top node drifted at the fast_hot 0.55 V crossing
   At ff, 1.32 V and 85 C with a 0.55 V input common mode the p top node sits at 17 mV after a full-scale sample,
   and the off 8 um top-node switch leaked 52 uV/ns into it from VM, so the weight-settling figure read 0.260 LSB
   although the node had settled within 3 ns. A 4 um switch cut that to 0.084 LSB but left 0.5 LSB of tracking
   error at slow_cold, where the switch has only about 0.6 V of gate drive at VM, so its time constant there is
   about 3.5 ns at 8 um and not the 1.3 ns of the first sizing. At 6 um, in the schematic and the layout, the
   weight settling is 0.159 LSB at that crossing and the tracking error 0.012 LSB at worst (crossings, run D).

Controller clock root above the fanout limit
   With CTS_BUF_DISTANCE at 100 um the clock tree's root buffer drove its 16 leaf buffers directly, a fanout of
   16 against the Liberty limit of 8, because the block is too small for the flow to buffer the upper levels of
   the tree. At 50 um the tree has an intermediate level and no fanout violation is left (flow bench).

CI above its CPU budget
   With the model bench added, the whole ``.ci/run`` of commit a164970 took about 190 core-minutes and 49 minutes,
   and its dynamic record alone 40.9 minutes, against 150 core-minutes and 35 minutes for one run. The
   whole-circuit decks ran at the reltol of 1e-4 that signoff/sabsar.toml gives every deck. At 3e-4 they take 25
   to 35% less time with the same codes at every corner and at most 0.038 mV of change in the top-node difference
   before any decision, and the whole run of commit 39c45f5 took 146.6 core-minutes and 33.9 minutes, the dynamic
   record 26.7 (CPU time of the benches).

Model codes apart from the transistor codes
   At the eight static levels the model's codes were up to 2 LSB from the transistor codes at slow_cold and
   fast_hot in the whole ``.ci/run`` of commit 39c45f5, against 1 LSB allowed. Three attempts in the model (weights
   stepped on the extracted array, and a kickback term from one evaluation and its reset) did not move them. The
   cause was in the comparator. It reset sn and sp but not dn and dp, the input pair's drains, which floated at
   what the last decisions left, so the pair's gate charge at each decision followed the decisions before it and
   stayed on the floating top nodes. Two 0.5/0.13 NMOS driven by clkb now reset the drains every clock. With the
   drains left floating, the kickback bench reads 0.64 LSB at slow_cold, 0.79 LSB at typical and 1.01 LSB at
   fast_hot, and 0.004 LSB or less with the reset (comparator_kickback, the planted fault no_drain_reset in a copy
   against the committed comparator). In the whole ``.ci/run`` of commit
   6b80898 the model's codes agree with the transistors' exactly at typical and within 1 LSB at slow_cold and
   fast_hot, with the model's equations unchanged.

Comparator memory in a long record at slow_cold
   Before the drain reset, a 64-conversion record of a tone near Nyquist at slow_cold gave 8.76 bit with two
   conversions 3 LSB off the fitted sine (a run of the design review, in a copy). In the one traced, the
   comparator repeated its two decisions before with 2.4 LSB at its input, because its drains started that
   decision 21 mV apart. The comparator bench could not see it, because its measured decisions followed small
   ones. They now follow a 0.42 V decision of the other sign, and without the drain reset both measured decisions
   go the wrong way at every corner, with the drains 105 mV apart at slow_cold (comparator, planted fault in a
   copy). With the reset, ``make long-record`` (64
   conversions of a 2.42 MHz tone at slow_cold, circuit and deck of commit 6b80898) gave 9.74 bit with every
   conversion within 0.82 LSB of the fitted sine, and the nominal model with that array's weights 9.73 bit on the
   same samples, so the rest of the error came from the array's nominal carry error. With the array mirrored and
   its bridges solved the record gives 9.86 bit, every conversion within 0.60 LSB (circuit and deck of commit
   375210f), and with the comparator's tail held on 10.05 bit, every conversion within 0.57 LSB (commit
   c790f8a).

Whole-circuit runs stopped after the drain reset
   With the drain reset, the static deck at slow_cold stopped at 1.589 us with 'timestep too small' and a
   minimum step of 1.25e-21 s, cause unrecorded (static, slow_cold, at a 1 ns step cap, outside CI). The reset
   starts dn and dp at avss, and the input pair charges them in a quiet ramp of about 2 ns in which the step
   grows to about 0.3 ns. Newton then fails on the step where the latch starts to regenerate, and every smaller
   retry fails too, down to the minimum step. Every whole-circuit deck now caps its step at 0.2 ns on its .tran
   line. In the whole ``.ci/run`` of commit 6b80898 the
   static runs took 9.2 to 9.5 minutes against 9.7 to 10.2 before the reset with a 1 ns cap, and the wake runs 4.3
   to 4.9 minutes against 3.4 to 3.6 (CPU time of the benches). With the mirrored array of commit 375210f the
   static bench and the model's static deck stopped again at fast_hot, at 21 ns with a minimum step of 2.5e-22 s.
   Both static decks now cap their step at 0.1 ns, which ran them through at every corner in the whole ``.ci/run``
   of commit dd13ad2, at about the time that 0.2 ns took.

Comparator decision slower after a large decision
   The tail node floats while the comparator resets. With the drains held at avss, the input pair discharges the
   tail while a large input is still on the top nodes, so the next evaluation must first charge it back through
   the 0.3 um tail device. At slow_cold a 0.5 mV decision takes 4.79 ns after a 5 mV decision and 5.31 ns after
   a 0.42 V decision of the other sign (comparator bench on commit 6b80898, the first from a ``signoff sim`` run
   outside CI), against 6 ns allowed and 5 ns aimed at, and 5.36 ns since the bench moves the top nodes 1.6 ns
   after the falling edge, as the controller's 1.3 ns and the drivers do (commit 7dfefde). A tail
   precharge would conduct through the pair into the reset drains in every reset half and in power-down, so
   none was fitted, and the bench keeps the slower case. The tail is now held on through a conversion and off
   in power-down, which gives 4.39 ns (the floating tail below).

Comparator offset spread wider after the drain reset
   Over the 30 mismatch samples at typical the offset went from a sigma of 1.10 mV (-1.94 to +1.96 mV, run of commit
   39c45f5) to 1.19 mV (-2.79 to +2.56 mV, run of commit 6b80898), so the 1 LSB stretch row is missed by 0.84 mV
   in two samples. Reset devices of 1/0.26 um in place of 0.5/0.13 um gave the same spread in a copy (1.19 mV,
   -2.74 to +2.56 mV), so their own mismatch is not the cause. The cause has not been traced, and the offset stays
   untrimmed and reported.

Comparator slow at the slow_cold 0.45 V crossing
   With the drain reset and a bench history of 0.42 V decisions, the comparator at ss, 1.08 V, -20 C with 0.45 V
   input common mode takes 6.07 ns with 0.094 V of tail Vsd, against 6 ns and 0.1 V (crossings, run E). A wider
   tail buys speed with headroom and a wider pair the reverse, and none of the three sizings tried met both. The
   fourth attempt, with the tail held on through a conversion and narrowed to 0.24 um, gives 5.14 ns and
   0.1005 V there (crossings, run F on commit c790f8a).

Dynamic record below the model at fast_hot
   CI's 32-conversion dynamic deck, run outside CI at fast_hot on commit 6b80898, gives 9.21 bit against 10.13 bit
   at slow_cold and 10.17 bit at typical. On commit f50b643, before the drain reset, it gave 9.56 bit there. 13 of
   the 32 codes differ by 1 LSB from the nominal model's codes of the same samples, in a pattern that changes
   slowly over the record, while the static levels at fast_hot agree with the model within 1 LSB. The locked
   dynamic row is taken at typical only. With the mirrored array the record gives 9.71 bit at typical (the whole
   ``.ci/run`` of commit dd13ad2), every conversion within 0.56 LSB of the fitted sine, and 9.59 bit, every
   conversion within 0.74 LSB, once the controller's outputs come 1.3 ns after the clock edge in place of 1 ns
   (commit 7dfefde). The nominal model agrees with 25 of the 32 codes at the sampling instant that fits best, and
   its ENOB on the same samples moves from 9.87 to 10.45 bit within 0.1 ns of that instant. Most of the
   wrong decisions came from the floating comparator tail (below). With the tail held on the record gives
   10.08 bit at typical with two decisions against residues above 0.05 LSB, the larger 0.147 LSB (the whole
   ``.ci/run`` of commit e69cceb), and 10.11 bit at slow_cold with none and 9.92 bit at fast_hot with one at
   0.071 LSB (``make dynamic-corners`` on commit c790f8a). The decisions left at typical have not been traced.

Carries of the drawn array off without mismatch
   The drawn array of commit e281d2b gives nominal carry errors of up to 0.33 LSB in the weights solved on its
   extraction, and -0.32 LSB in the mid-scale carry stepped on it at typical (array_caps and dac_dnl, runs
   outside CI). Its bridges came from the plan's formula, which counts neither T's 0.32 fF to X2 (B1 stood
   beside B2) nor wiring out of proportion to the units. The TopMetal1 strips stopped at the centre of the end
   units and the buses ran close under them, so T carried 1.05 fF a unit to bit 8 and 1.25 fF to Cs. The n
   side's switches were a shifted copy of the p side's, so T met the input by 0.43 fF on p and 0.05 fF on n.
   The array is now mirrored, every unit has the same strip and bus, B2 sits above B1 behind an avss screen, and
   the bridges are solved on the extraction, which leaves 0.036 LSB at the worst capacitor corner and 0.028 LSB
   stepped at typical (split_dac configuration in the whole ``.ci/run`` of commit dd13ad2). The worst bridge
   carry DNL over the 30 mismatch samples fell from 0.535 LSB to 0.239 LSB, and the long record at slow_cold went
   from 9.74 bit to 9.86 bit. A first redraw put B2 at the outer end of the X1 row, where that row's buses ran under
   its lower plate and gave X2 about 1 fF to bits 3 to 5, and its screen stood 0.51 um from B1, inside the
   kit's 0.6 um space beside wide Metal5 (M5.f). B2 moved above B1 and the screen narrowed.

Decisions sampled three times
   Each decision was taken from CMP on the falling edge by three flip-flops, the decision bit and the UP and DN
   of the weight that it sets, whose clocks arrived up to 0.64 ns apart in the routed controller at the slow
   corner. A decision that arrived late could set UP and DN of one weight together, tying its bottom plates to
   VREF and VSS, or give a code that disagreed with the weights that the DAC had used. Each decision is now held
   by one latch that closes on the falling edge, and UP and DN are that latch and its complement, enabled by a
   register set on the same edge (flow figure cmp_samplers_per_decision, 1 against 2.8 before).

Own checks that passed on bad input
   ``make rules`` printed its violations and still exited 0, so CI could not fail on them. The measurement scripts
   read a figure with a pattern that crossed line ends, so an empty figure took the next line's name as its
   value, and a record short of a level or a code passed. The rule check now exits non-zero on any violation and
   on a rule deck it cannot read, and every deck prints the length of its record, which the scripts check.

Comparator tail floating in each reset half
   The tail's gate was on the clock, so the tail floated in each reset half while the drain reset held the
   pair's drains at avss, and the pair discharged it. Each evaluate edge then recharged it before the pair could
   integrate: a 0.5 mV decision after a 0.42 V decision of the other sign took 5.36 ns at slow_cold and 6.07 ns at
   the slow_cold crossing with 0.45 V common mode, with 0.094 V of tail Vsd there. The tail's gate is now
   driven from comp_en through an inverter inside the comparator (a new pin), so the tail stays on for the whole
   conversion and is off while tracking and in power-down, and the tail is 0.24 um wide in place of 0.3 um.
   The comparator bench gives 4.39 ns at slow_cold and the crossing 5.14 ns with 0.1005 V of Vsd (run F of the
   crossings record). With the tail on in reset the pair conducts there, so the model's weight deck holds the
   comparator with its tail off: with it on, the weights stepped in reset moved 1.1 to 1.4 LSB from those of the
   capacitances.

Top nodes' common mode rising while the pair decides
   With the tail held on, the array's legs still moved the difference that the pair integrates with the code.
   The drains' rise at each evaluate edge pushes both top nodes up by about 8 mV through the pair's gate-drain
   capacitance over the 1 ns of the integration. While they rise, each bottom plate carries the rise's current
   through its leg and stands above its rail by the leg's time constant times the slope: 3.0 mV on bit 8's p
   plate through its PMOS leg to VREF against 2.6 mV on its n plate through its NMOS leg to VSS, in a trace in a
   copy. The sides' legs differ with the code, so the plates' difference reaches the top nodes as a difference
   whose sign follows the code. A bench that read the top-node difference at the end of the pair's integration
   (comparator_edge, outside CI) saw 0.27 LSB at typical but could not tell this from the residue's own growth,
   and neutralising only the push's end value with 10 fF to clkb left it there. The bench now searches the
   residue at which the first decision after the release flips, with every p plate at VREF and every n plate at
   VSS or the reverse: 0.233 LSB at typical, in a copy. In the old reading, PMOS legs 1.5 times wider turned 0.27
   LSB into 0.12 LSB of the other sign and NMOS legs 1.5 times wider raised it to 0.60 LSB, so the legs, not the
   supplies, carry it. Two 6.3 fF MIM
   capacitors from the inputs to clkb now take back at the evaluate edge the charge that the drains' rise puts on,
   so the top nodes' common mode ends the integration where it began: the trip shifts by 0.0125, 0.022 and 0.022
   LSB at typical, slow_cold and fast_hot (row comparator_edge_kick, limit 0.05 LSB), against 0.33 and 0.20 LSB
   and a search that ran out at slow_cold with the tail on the clock (fault floating_tail). Matching the legs
   instead would need the array redrawn and held only at typical: PMOS legs 1.3 times wider gave 0.02 LSB there
   but -0.056 and -0.059 LSB at the other corners. With the capacitors, the dynamic record at typical reads 10.45
   bit with no decision against its settled residue, slow_cold 10.11 bit with none, and fast_hot 9.89 bit with
   two, the larger 0.028 LSB (``signoff sim`` of the dynamic bench on the schematic at each corner, outside
   CI, on the design of the commit that added the capacitors).

Sampling gap short at fast_hot with the real loads
   Drawn and loaded with the gates that it drives (the six top-node and X-node switches on s_top, both
   bootstraps and the drivers on s_in), the clock generator let s_in fall only 0.079 ns after s_top at fast_hot
   on its schematic and 0.082 ns on its extraction, against the 100 ps that bottom-plate sampling is given. The
   comparator bench had loaded s_top with 60 fF, about half of what the switch gates present. The delay
   capacitor is now 5 x 5 um in place of 4 x 4 um, which gives 0.122 ns at fast_hot and 0.232 ns at slow_cold
   on the extraction (clockgen configuration, outside CI before the commit that drew it).

Drawn comparator slower than its schematic
   The first drawing of the comparator resolved 0.5 mV after a large decision of the other sign in 7.13 ns at
   slow_cold on its extraction, against 4.38 ns on the schematic and the specification's 6 ns. Its channels
   were tall, so dn and dp carried about 16 fF of wiring each, sn and sp about 10 fF and the tail 22 fF, and
   couplings of 0.04 to 3 fF that differed between the sides made one sign of decision far slower than the
   other. The latch, its resets and the pair now share two short channels, mirrored tracks span mirror-image
   lengths beside static shields, and the area fell from 2393 to 1174 um2. The extraction now gives 5.74 ns at
   slow_cold with both signs within 0.02 ns, dn and dp 10.2 fF, sn and sp 6.9 fF and the tail 17.4 fF. With every
   wiring capacitor removed the same extraction gives 3.79 ns, so the 4.5 ns aimed at is not reached. The
   decision_chain bench, whose top nodes are driven through 2 kohm, then leaves 0.18 ns at slow_cold before the
   falling edge less the latch's setup, and the constraints take cmp's arrival as 6.0 ns (comparator
   configuration and decision_chain, outside CI before the
   commit that drew it). At the slow_cold crossing with 0.45 V input common mode the extraction takes 6.83 ns
   against 6 ns with 0.097 V of tail Vsd against 0.1 V, so that crossing is open again (run H of the crossings
   record, commit 778b1a2).

Power-down deck stopped at fast_hot
   With the neutralising capacitors in the comparator, the power-down deck stopped at fast_hot with 'timestep
   too small' 7.5 ns into the run, 0.4 ns after the first clock fall, on the DVDD decap's inner node (the whole
   ``.ci/run`` of commit 62fd560). The same deck without the capacitors, or with the step capped at 1 ns or
   2.2 ns in place of 2 ns, ran through in a copy. The deck now caps its step at 1 ns, and its three corners
   take about 36 s of CPU each.

Comparator faults that no longer reached the converter
   Once the converter simulated the drawn comparator from its extraction, the planted faults floating_tail and
   no_drain_reset, which patched only the schematic, left the simulated circuit unchanged: with floating_tail
   applied the evaluate-edge bench still read 0.019 LSB in a copy. Each fault now carries the same slip in the
   schematic and in the layout script, its build redraws the layout, and LVS of the patched copy passes, so the
   rows read 0.29 LSB and 1.0 to 1.2 LSB on the extraction (the whole ``.ci/run`` of commit 08f40b9).
