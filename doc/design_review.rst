Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification, the kit's models
and hand calculation. Each finding below names a failing case, and the plan was changed as the fix column says.
A second review of the plan added R2-1 and R2-2, and the review of the first circuit added R3-1 to R3-6. The last column names the bench whose run covers the case, or
says that none does yet.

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
     - B1 = (C_X1 + C_pX1)/7 - C_TX1, with C_pX1 to ground only.
     - dac_dnl (estimated wire loads until the array is drawn)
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
