Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification, the kit's models
and hand calculation. Each finding below names a failing case, and the plan was changed as the fix column says.
A second review of the plan added R2-1 and R2-2, the review of the first circuit added R3-1 to R3-6, and the
review of the drawn array, the model and the controller added R4-1 to R4-13, from substitutions and solved
extractions in copies of the design, and the review of the comparator's drain reset added R5-1 to R5-4, from a
traced record and a trial fix in a copy, and runs of the whole converter at slow_cold added R6-1. The last
column names the bench whose run covers the case, or says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Sampling on every sub-array leaves X1 and X2 near 2 VM - VIN after the hold, so the MID weights drive X1
       from -0.26 to 1.26 V and its NMOS switches leak about 1.4 LSB per um at fast_hot.
     - high
     - The input is sampled on the MSB sub-array and Cs alone. MID and LSB wait at VM, so X1 and X2 stay inside
       the rails.
     - dac_settle, figures x_low_v and x_high_v after sampling +-0.754 V
   * - DR-2
     - A minimum-length NMOS passing VM at slow_cold has Vgs 0.58 V against Vth near 0.54 V, so the MSB VM leg
       settles in tens of ns and the top-node switch misses the 3 T track.
     - high
     - Every switch that passes VM is a long-channel NMOS, sized at slow_cold from the Vth sweep
       (bench/vth_sweep.spice).
     - dac_settle, figures settle_error_lsb and track_error_lsb
   * - DR-3
     - A minimum-length PMOS pair with gates at 0.5 V leaves about 10 mV for its tail at slow_cold, and a StrongARM
       latch needs Vtn + Vtp above VDD.
     - medium
     - Long-channel PMOS input pairs in the comparator and VM buffer, latch sized for headroom, tail Vsd printed.
     - comparator and vm_loop, figure tail_vsd
   * - DR-4
     - After power-down the first track charges every top node from 0 to VM, 50 to 170 fC inside the window where
       wake.vm_error_lsb is taken.
     - medium
     - The DAC tracks through the 56 wake clocks, so the kick settles long before the first sampling instant.
     - wake, run with an input common mode of 0.49 V
   * - DR-5
     - At 1.32 V and 1.0 V input the boosted gate reaches 2.2 to 2.4 V, above the kit's 1.5 V on a plain NMOS
       pull-down.
     - medium
     - A cascode NMOS with its gate at AVDD on every path from a boosted node to a rail. The budget is Vgs, Vgd
       and Vds within 1.45 V per device, gate-to-bulk and wells excepted.
     - dac_settle, figure boot_stress_v
   * - DR-6
     - An asynchronous PD that ties the bottom plates to VSS at once shorts the input source through the input
       switch while the array tracks.
     - medium
     - PD clears SAMPLE at once. The DAC's VSS tie and its MSB VM legs wait for a copy of s_in delayed by 1.4
       to 2.4 ns, and the boosted gates discharge through the bootstrap pull-down. The bootstrap's own turn-off
       still joins the input to ground for under 1 ns at every hold entry, which stays open.
     - powerdown, PD landing while the array tracks, figures pd_input_ua and pd_vgate_v
   * - DR-7
     - The plan's CI costs at least 245 core-minutes, above what 2 cores give in 120 minutes.
     - medium
     - Carry DNL from measured weights by superposition, whole-circuit runs capped, CPU time recorded.
     - the CPU time of every bench, recorded with the documentation
   * - DR-8
     - Coupling between the T and X1 wires acts as part of B1, so counting it as X1 wiring makes the bridge too
       large by 8 C_TX1/7.
     - medium
     - B1 = (C_X1 + C_pX1)/7 - C_TX1, with C_pX1 to ground only. The drawn bridges are now solved on the
       extraction so that the weights are binary, which counts these terms and every other coupling.
     - split_dac configuration, rows bridge1_sizing, bridge2_sizing and nominal_carry_error (bench array_caps)
   * - DR-9
     - Minimum-length devices at fast_hot leak 10 to 25 nA per um of off width, so the 1.2 uA budget holds only
       50 to 120 um.
     - medium
     - Off width kept small on every branch that idles in power-down; block leakage measured per cell.
     - powerdown, figure iavdd_ua, and powerdown_cells, each cell's AVDD current on its own branch
   * - DR-10
     - Flip-flop, gate, buffer and break-before-make delays leave about 5.8 ns of the falling half-cycle.
     - low
     - The one-hot bit pointer is registered a cycle early, and DAC settling is budgeted at 5.5 ns.
     - dac_settle, figure settle_error_lsb (flow slack not run yet)
   * - DR-11
     - The external VREF loop rings for about 23 ns, so 50 to 100 pF on chip gives 0.37 to 0.39 LSB at a
       decision.
     - low
     - About 200 pF of VREF decoupling behind 7 ohm of damping.
     - static, figure vref_error_lsb (VREF against the board's reference at every decision edge, on the
       256 LSB weight)
   * - R2-1
     - A supply switch on the DAC drivers lets the VREF legs' gates fall in power-down, so VREF is shorted to VSS
       through 18 legs and no row sees it.
     - high
     - The VREF legs' drivers stay on ungated AVDD, so their gates are held at AVDD in power-down. VREF current
       in power-down is measured.
     - powerdown, figure iref_ua
   * - R2-2
     - The bootstraps recharge only while SAMPLE is low, so a long wait in track drains them and the first
       conversion after it tracks badly.
     - medium
     - While the controller waits (wake or START low) SAMPLE drops for the last clock of every 14, and a
       conversion starts only after such a recharge and a full track.
     - static (START rises after an idle frame, first level near full scale) and wake (near full-scale input)
   * - R3-1
     - The first conversion started 1.82 us after PD fell, 9% inside the 2 us limit, while VM was settled to
       0.001 LSB long before.
     - low
     - The wake count went from nine frames to four, so the first conversion starts 0.82 us after PD falls.
     - wake at every corner, figures first_conversion_us and vm_error_lsb
   * - R3-2
     - The sine-fit residual was averaged over N samples though the fit spends four parameters, which lifted a
       32-sample ENOB by about 0.1 bit.
     - low
     - The residual is averaged over N - 4. A long coherent record of an ideal quantiser gives 10.0 bit within
       0.05.
     - tests of bench/sine_enob.py, and dynamic, figure enob_bits
   * - R3-3
     - VREF swings by 4.8 LSB over the dynamic record, and no figure showed its error at the instants that
       count, the decision edges.
     - medium
     - VREF is read at every comparator clock edge of the static conversions and held to 0.25 LSB on the
       256 LSB weight.
     - static, figures vref_error_mv and vref_error_lsb
   * - R3-4
     - The comparator's offset is untrimmed and no run measured it.
     - medium
     - A slow ramp through zero, one decision a clock, finds the trip point of each of 30 mismatch samples.
     - comparator_offset, figure offset_abs_mv
   * - R3-5
     - The corners alone leave crossings untried: fast transistors at low supply, passives against
       transistors, split supplies, clock duty and input common mode.
     - medium
     - Each block's shortest bench runs once at every crossing, and the results are kept in the crossings
       record.
     - bench/crossings.toml, by make crossings
   * - R3-6
     - The break-before-make gate drivers inside split_dac would have set the drawn array's size and its
       routing, about 120 devices among the legs.
     - low
     - The drivers moved into a leaf of their own, dac_drive, on the schematic. split_dac keeps the units,
       bridges, legs, top-node switches and ties, and is drawn and simulated from its extraction.
     - split_dac configuration (DRC, LVS, dac_settle on the extracted array), and every converter bench
   * - R4-1
     - The comparator reset sn and sp but not dn and dp, the input pair's drains, so the pair's gate charge at
       each decision followed the decisions before it and stayed on the floating top nodes: -1.13 to +1.02 LSB
       at the eight static levels at slow_cold, the whole model agreement miss.
     - high
     - Two 0.5/0.13 NMOS driven by clkb reset dn and dp every clock. A kickback row measures the charge that
       the comparator leaves on released top nodes up to each decision, and a planted fault removes the reset.
     - comparator_kickback at every corner (figure kick_lsb, at most 0.2 LSB), fault no_drain_reset, model
       (figure agreement_lsb)
   * - R4-2
     - B1 stands beside B2, so T couples to X2 by 0.318 fF a side, which the B2 formula does not count, and the
       X2 group is 1.6% heavy.
     - medium
     - B2 sits above B1 at the inner end of the X2 row, with an avss screen on Metal5 between them and round
       B1, so T no longer couples to X2 (0 fF extracted). Both bridges are solved on the extraction so that the
       weights are binary.
     - split_dac configuration, rows nominal_carry_error, bridge1_sizing and bridge2_sizing (bench array_caps)
   * - R4-3
     - T's wiring to each group is not in proportion to its units (1.054 to 1.249 fF a unit), which gives
       nominal carry errors of -0.32 LSB at b8 and -0.15 LSB at b6 without mismatch.
     - medium
     - Every unit carries the same TopMetal1 strip in the upper half of its row, running half a channel past
       the end units. The buses run under the far half and reach their plates through vias under the plates'
       own Metal5. The bridges are solved on the extraction.
     - split_dac configuration, rows nominal_carry_error (solved at the three capacitor corners) and
       mid_carry_transistors (the mid-scale carry stepped on the extracted array at typical)
   * - R4-4
     - The switch row is shifted and not mirrored, so T couples to the input by 0.425 fF on p and 0.049 fF on n.
     - medium
     - The n side is drawn as the mirror image of the p side, device cells included, and the VM tie is split
       into a 2 um device a side. T's two devices come first in the switch row, so its short track meets only
       VM and avss.
     - split_dac configuration, rows side_weights and side_coupling, planted fault unmirrored_switches
   * - R4-5
     - Two sites inside the dummy ring are empty.
     - low
     - B1 and B2 share the inner column of the X1 and X2 rows, and every other free site holds a shorted
       dummy.
     - split_dac configuration, DRC and LVS of the drawn array
   * - R4-6
     - Leg wiring adds 96 to 137 ohm to the MSB legs' 864 ohm, which leaves 0.080 LSB of settling against
       0.087 LSB at slow_cold, within its row.
     - low
     - Every source, drain and bus joint of the legs and switches meets its track through two vias, and every
       lower plate meets its bus through two.
     - make rc-settle (bench/rc_settle.toml, outside CI), whose run on commit 375210f gives 0.083 LSB at
       slow_cold with the wiring resistance, against 0.089 LSB from the capacitance-only extraction in
       split_dac's own run of the same commit
   * - R4-7
     - Each decision is sampled by three flip-flops whose clocks arrive up to 0.64 ns apart at the slow corner,
       so a late decision can set up and dn of one weight together.
     - high
     - One latch samples each decision, open in the high half of its own cycle through a gate whose enable
       moves on the falling edge. A register set on the falling edge that closes the latch enables up and dn,
       which are that latch's output and its complement, so up and dn follow one stored decision and are never
       high together. A latch and not a flip-flop holds the decision because a flip-flop's output changes on
       the same edge as the enable, and one of up and dn could glitch.
     - flow (figure cmp_samplers_per_decision, row decision_samplers), planted fault second_sampler, and the
       controller bench's check that up and dn of a weight are never high together
   * - R4-8
     - The constraints' comparator arrival is tied to no figure of the comparator, and at 6.5 ns the slow-corner
       slack is negative though the comparator row allows 6 ns.
     - medium
     - A bench on the whole decision chain with the clock at 45% duty, from the macro's clock pin through the
       clock generator, the comparator resolving 0.5 mV after a large decision of the other sign and its buffer,
       to cmp at the controller's pin, with the top nodes driven through 2 kohm. The constraints take its
       slow_cold arrival, 5.93 ns with the drawn comparator extracted, as 6.0 ns and let the decision latches
       borrow up to 45% of the period less their setup. With the top nodes floating, as in the converter, the
       decision arrives later and misses the latch at 45%, so the shortest high half allowed is 50% (R6-1).
     - decision_chain at every corner (figure chain_margin_ns, row decision_chain), flow (figures setup_slack_ns
       and decision_latch_margin_ns at both corners)
   * - R4-9
     - ``make rules``, which stands in for the voided rule-check row, exits 0 on a layout with violations.
     - high
     - The script exits 1 on any violation, and 2 on a missing GDS or any line of its rule deck
       (layout/rules.deck) that does not parse, before any check.
     - tests/test_rules.py (one violation of each rule in a small GDS, garbled and missing decks)
   * - R4-10
     - The figure pattern of the measurement scripts lets an empty figure take the next line's name as its
       value, and truncated records pass.
     - medium
     - Each figure is read from its own line, and each deck prints the count of the record that it measures
       (levels_expected or codes_expected), against which the record must hold exactly that many entries.
     - tests/test_measure.py (an empty figure, nine of ten levels, 31 of 32 codes, an extra code, a missing
       index)
   * - R4-11
     - The model's weight deck tracked for 13 ns, so at slow_cold the top nodes were 2.8 mV short of settled and
       the stepped MSB read 257.5 LSB against 255.9 LSB.
     - low
     - The weight deck tracks for three clocks, as the converter does.
     - dac_dnl (figure top_track) and model (figure weight_check_lsb)
   * - R4-12
     - Figures in the flow, controller, model and failure pages and the README name no run or contradict the
       current one.
     - low
     - Each figure names its run or goes.
     - README, datasheet, model, controller, flow, CPU time and failure pages, each figure with the run that
       made it (the whole ``.ci/run`` of the commit that they name unless another run is named) and its source
   * - R4-13
     - The same unreset drains gave the comparator a memory. In a 64-conversion record of a tone near Nyquist at
       slow_cold (8.76 bit, two conversions 3 LSB off), the comparator repeated two earlier decisions with
       +4.76 mV (2.4 LSB) at its input, because its drains started that decision 21 mV apart.
     - high
     - The drain reset of R4-1. The comparator bench measures each 0.5 mV decision directly after a large
       decision of the other sign, and a 64-conversion record at slow_cold runs outside CI.
     - comparator at every corner (figures resolve_ns, drain_neg_mv and drain_pos_mv), and ``make long-record``
   * - R5-1
     - The comparator's tail floated in each reset half while the drain reset held dn and dp at avss, so the
       pair discharged it. Its recharge at each evaluate edge pushed both top nodes up by about 10 mV through the
       pair's gate capacitance, and the two sides, on bottom-plate legs that differ with the code, turned 0.2 to
       0.6 mV of it into a difference inside the decision window: 12 of the 320 decisions of the dynamic record
       at fast_hot went against the settled residue, up to 0.28 LSB.
     - high
     - The tail's gate is driven from comp_en through an inverter in the comparator, so the tail stays on for
       the whole conversion, reset halves too, and is off while tracking and in power-down. The tail is 0.24 um
       wide in place of 0.3 um, which keeps its headroom at the 0.45 V common mode. Two 6.3 fF MIM capacitors
       from the inputs to clkb neutralise the rise of the top nodes' common mode while the pair integrates.
     - comparator_edge at every corner (row comparator_edge_kick, 0.05 LSB) and its fault floating_tail. The
       held tail alone left 0.233 LSB of trip shift at typical, since the top nodes' common mode still rose
       while the pair decided and the sides' legs differ with the code (design failures); two 6.3 fF capacitors
       from the inputs to clkb take that rise back, and the bench gives 0.0125, 0.022 and 0.022 LSB at typical,
       slow_cold and fast_hot on the schematic (the whole ``.ci/run`` of commit ad5d61e) and 0.019, 0.016 and 0
       LSB on the drawn comparator's extraction (that of commit 08f40b9)
   * - R5-2
     - The same floating tail had to be recharged before the pair integrated, so a 0.5 mV decision after a
       large decision of the other sign took 5.31 ns at slow_cold and 6.07 ns at the slow_cold crossing with
       0.45 V common mode.
     - medium
     - The fix of R5-1.
     - comparator at every corner (figure resolve_ns), decision_chain, and run F of the crossings record
   * - R5-3
     - A 32-conversion ENOB moves by tenths of a bit with single codes, so it cannot judge a comparator change.
     - medium
     - The dynamic record compares each decision with the settled top-node residue 0.15 ns before its
       evaluate edge and prints the decisions taken against a residue above 0.05 LSB and the largest residue
       decided wrongly. The same record at slow_cold and fast_hot runs outside CI.
     - dynamic at typical (row decisions_against_residue, 0.1 LSB, on figure largest_wrong_residue_lsb) and
       ``make dynamic-corners``: with the neutralising capacitors of R5-1, no decision against a residue above
       0.05 LSB at typical and slow_cold, and two at fast_hot below 0.03 LSB (``signoff sim`` on the schematic,
       outside CI)
   * - R5-4
     - With the tail on in reset the pair conducts there, and its input capacitance follows the residue, so a
       bench that reads the top nodes in reset with a residue on them sees a shift that no decision sees.
     - low
     - The kickback bench reads each decision's top-node difference with the plates back at their released
       level, so with no residue, in the 0.5 ns before the evaluate edge. The model's weight deck holds the
       comparator in reset with its tail off, since with the tail on the weights stepped there moved by 1.1
       to 1.4 LSB from those of the capacitances (a model run outside CI at typical and fast_hot), and with it
       off they agree as before.
     - comparator_kickback at every corner, model (figures agreement_lsb and weight_check_lsb)
   * - R6-1
     - At slow_cold, 0.45 V common mode and 45% clock duty, decisions after a large one of the other sign
       missed the latch; codes below carries failed the static row.
     - medium
     - Clock high for at least 50%.
     - none
