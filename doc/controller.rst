Controller
==========

The conversion controller sar_ctrl (rtl/sar_ctrl.sv) is synchronous logic on DVDD, clocked at 70 MHz. It runs
in frames of 14 clocks and converts once a frame while START is high. In the whole-circuit benches it is
co-simulated in Icarus through d_cosim (rtl/sar_ctrl_cosim.sv), and each output that drives the analog core
passes through a kit buffer cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - port
     - direction
     - function
   * - clk
     - input
     - 70 MHz clock
   * - rst_n
     - input
     - reset, active low
   * - pd
     - input
     - power-down, active high, which acts on the controller exactly as reset does
   * - start
     - input
     - a conversion starts in each frame that begins while START is high
   * - cmp
     - input
     - comparator decision, high when the residue of the current trial is positive
   * - sample
     - output
     - high while the MSB sub-array and Cs track the input (clockgen makes s_top and s_in from it)
   * - comp_en
     - output
     - enables the comparator clock
   * - up[8:0], dn[8:0]
     - output
     - weight switches, bit 8 being the 256 LSB weight. UP moves the P side to VREF and the N side to VSS, DN
       the opposite, and a weight with neither stays at VM.
   * - eoc
     - output
     - high for one clock when DOUT holds a new code
   * - ready
     - output
     - high once the wake count has run out
   * - dout[9:0]
     - output
     - code of the last conversion, offset binary

Frame timing
------------

SAMPLE and EOC change on the rising clock edge, COMP_EN, UP and DN on the falling edge. Each decision is held
by a latch of its own, open in the high half of its cycle while the comparator evaluates and closed by the
falling edge, one cycle after the comparator was enabled. A one-hot window registered on the falling edge before
the cycle opens the latch through an AND gate with the clock, so the gate can change only while the clock is low
and never glitches. A register set on the closing edge then enables the weight that the decision sets, whose UP is
the latch's output and DN its complement. CMP is therefore sampled once for each decision, and UP and DN of a
weight can never be high together. A flip-flop in place of the latch would change on the same edge as the
enable, so that one of UP and DN could pulse before the other settled.

.. list-table:: Conversion frame
   :header-rows: 1
   :widths: 10 10 22 18 20 20

   * - cycle
     - SAMPLE
     - COMP_EN
     - decision
     - weights
     - EOC, DOUT
   * - 0
     - high
     - low
     -
     - all at VM
     - EOC high and DOUT loaded if the previous frame converted
   * - 1, 2
     - high
     - low
     -
     - all at VM
     - EOC low
   * - 3
     - low
     - rises on the falling edge
     -
     - all at VM
     -
   * - 4
     - low
     - high
     - bit 9
     - bit 8 set on the falling edge
     -
   * - 5 to 12
     - low
     - high
     - bit 13 - cycle
     - bit 12 - cycle set on the falling edge
     -
   * - 13
     - low
     - falls on the falling edge
     - bit 0
     - all back to VM on the falling edge
     -

The code is offset binary, so an input at the middle of code 512 gives its first decision high. The first
decision is taken with no weight switched, and each later one with the higher weights set by the earlier decisions,
which gives ten decisions from nine weights.

A frame that begins with START low is a waiting frame. SAMPLE is then high for cycles 0 to 12 and low for cycle
13, so that the bootstrap capacitors recharge before any sampling instant, and COMP_EN, UP and DN stay
low. A conversion therefore always follows a cycle with SAMPLE low and tracks for three full cycles. START is
read only at the frame's last rising edge, so a change of START in the middle of a frame has no effect on that
frame.

Power-down and wake
-------------------

Asserting PD or RST_N clears all registers at once, and all outputs go low, DOUT included. A conversion that
is interrupted gives no EOC. The release passes through a two-stage synchroniser, so the controller starts on
the third rising edge after the release, and SAMPLE rises on that edge. Four waiting frames then follow, with
READY low whatever START is. READY rises on the 58th rising edge after the release (0.83 us at most) and stays
high until the next power-down or reset. If START is high on that edge, the first conversion starts at once.

Verification
------------

The controller bench (tb/sar_ctrl_tb.sv) drives sar_ctrl and a cycle model of it written from this description
(tb/sar_ctrl_reference.sv) with the same inputs, and compares SAMPLE, COMP_EN, EOC, READY, UP, DN and DOUT one
nanosecond before each clock edge. CMP comes from a behavioural converter, which holds a new input level at
each falling edge of SAMPLE and answers the sign of the residue left by the UP and DN outputs at each rising
edge that COMP_EN enables. At other times CMP is random, so a decision taken in the wrong cycle changes the code.
At each EOC the bench also compares DOUT with the ideal code of the held level, and at every change of UP or DN it
counts a failure if UP and DN of any weight are high together. Levels are drawn uniformly over
the range, around the carries of the sub-arrays, and up to 12 LSB past either end, where the code must stay at
0 or 1023. Inputs change at least 1 ns away from any clock edge. The sequence, with a fixed seed, runs conversions
back to back from the wake, drops and raises START at random cycles, asserts PD twice in every cycle of a
conversion, resets or powers down the controller in each of the four wake frames (including reset pulses
shorter than a clock), holds START low through a wake, and ends with 20,000 clocks of random START, PD and
reset.

The reset test (tb/sar_ctrl_reset_tb.sv) starts with all inputs unknown, asserts reset, and counts the output
bits that are unknown (x or z), four times a clock period, from the first clock edge after the assertion to the
end. The window covers reset alone, PD held across the release of reset with the clock stopped for 30 periods,
the wake and six conversions, PD asserted during a conversion with START unknown, and reset with PD unknown. CMP
is unknown except just after a rising edge on which the comparator evaluates.

``make logic-bench`` builds both in Icarus and runs them. It is the command of the bench named logic in
signoff/sabsar.toml, which runs once with no corner.

.. list-table:: Results, bench logic in the whole ``.ci/run`` of commit e69cceb
   :header-rows: 1

   * - row
     - figure
     - limit
     - result
   * - logic_bench
     - logic.failures
     - at most 0
     - 0
   * - logic_coverage_run
     - logic.conversions
     - at least 256
     - 744
   * - logic_reset
     - logic.unknown_outputs
     - at most 0
     - 0

The same run makes 387,756 checks, with 47 conversions interrupted by PD and 17 resets or power-downs in the
wake. Each bench has a self-test in tests/test_logic_bench.py. With ``+late_eoc`` the controller bench
expects EOC one cycle late and must count failures, and with ``+watch_from_power_up`` the reset test starts
counting before reset is asserted and must count all 32 output bits as unknown. The planted fault
tests/faults/early_first_decision.patch loads the decision window for the hold cycle. The controller bench
then counts 58,979 failures (the fault's run in the same CI run) and the reset test 807 unknown output bits (a
run of both benches on the patched controller of commit 7dfefde, in a copy). The planted fault
tests/faults/second_sampler.patch registers UP and DN from CMP beside the latch, as the controller once did. The
controller bench passes it, since a zero-delay bench cannot see the skew between samplers, and the flow's
sampler count catches it (`Controller flow <flow.rst>`_).
