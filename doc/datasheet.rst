sabsar datasheet
================

sabsar is a 10-bit successive-approximation ADC hard macro for IHP SG13G2. It converts a fully differential
input of 2 Vpp about 0.5 V against an external 1.0 V reference at 5 MS/s, with a 70 MHz clock and 14 clocks a
conversion. The DAC is a split capacitive array of 10 x 10 um cap_cmim units, three balanced 3-bit sub-arrays a
side joined by two series bridges, with VM-based switching of the bottom plates, so that nine weights give ten
decisions. The input is sampled on the bottom plates of the MSB sub-array through bootstrapped NMOS switches. A
StrongARM comparator decides, and a SystemVerilog controller sequences the conversion. The macro powers down
between frames and wakes to a valid first conversion in 0.82 us.

Every figure below names its source: the transistor-level simulation with the drawn blocks (array, comparator,
bootstraps and clock generator) from their capacitance-only extractions ("drawn blocks extracted"), a block schematic ("schematic"), or the Python model of the
converter ("model"). Figures without a named run come from the whole ``.ci/run`` of commit 08f40b9 on a fresh clone.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - pin
     - direction
     - domain
     - function
   * - AVDD, AVSS
     - supply
     -
     - analog supply, 1.08 to 1.32 V, and ground
   * - DVDD
     - supply
     -
     - controller and interface supply, 1.08 to 1.32 V
   * - VREF
     - input
     - AVDD
     - reference, 1.0 V from the board, decoupled off chip. The DAC and the VM divider draw from it.
   * - VINP, VINN
     - input
     - AVDD
     - differential input, 0 to 1 V each, common mode 0.45 to 0.55 V
   * - CLK
     - input
     - DVDD
     - 70 MHz clock, high for 50% to 55% of the period
   * - RST_N
     - input
     - DVDD
     - reset, active low, asynchronous assertion
   * - PD
     - input
     - DVDD
     - power-down, active high, asynchronous assertion
   * - START
     - input
     - DVDD
     - converts back to back while high
   * - DOUT[9:0]
     - output
     - DVDD
     - code of the last conversion, offset binary (0 at -1 V, 1023 near +1 V)
   * - EOC
     - output
     - DVDD
     - high for one clock when DOUT holds a new code
   * - READY
     - output
     - DVDD
     - high once the wake after power-down or reset is over

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - AVDD, DVDD
     - 1.08 to 1.32 V, each independently
   * - temperature
     - -20 to 85 C
   * - VREF
     - 1.0 V
   * - input range
     - 2 Vpp differential, 1 LSB = 1.953 mV
   * - input common mode
     - 0.45 to 0.55 V
   * - clock
     - 70 MHz, high for 50% to 55% of the period
   * - source impedance
     - 50 ohm on each input (the benches' source)

The signed-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs) and fast_hot
(ff, 1.32 V, 85 C, passives bcs). The crossings of these ranges (supplies split, passives against transistors,
duty and common mode) were run on the block benches and are recorded in `Crossings <crossings.rst>`_.

Timing
------

A frame is 14 clocks, and SAMPLE, the controller's internal tracking signal, is shown for reference. A conversion starts in every frame that begins while START is high, and START is read
only at the last rising edge of a frame. The input is tracked for the first three cycles of a conversion and is
sampled when SAMPLE falls at the rising edge that starts cycle 3. The ten decisions follow, one a cycle, on the
falling edges of cycles 4 to 13. The code appears on DOUT at the first rising edge of the next frame, with EOC
high for that clock, so the latency from the sampling instant to EOC is 11 clocks (157 ns).

.. list-table::
   :header-rows: 1

   * - event
     - clock edge, from the start of the frame
   * - SAMPLE high, input tracked
     - rising edges 0 to 2
   * - sampling instant (SAMPLE falls)
     - rising edge 3
   * - decisions, MSB first
     - falling edges of cycles 4 to 13
   * - DOUT valid, EOC high for one clock
     - rising edge 0 of the next frame

While START is low the array keeps tracking, and SAMPLE drops for the last cycle of each waiting frame so that
the bootstrap capacitors recharge. The cycle-level behaviour and the controller's test are described in
`Controller <controller.rst>`_. The controller meets timing at 70 MHz after place and route at the slow and fast
corners with a 5% derate, and its worst clock-to-output delay is 1.29 ns at the slow corner
(`Controller flow <flow.rst>`_). The transistor-level benches apply 1.3 ns from the clock edge to every controller
output at every corner. Each decision must reach the controller before the falling edge that closes its latch.
At slow_cold with the clock high for only 45% of the period, a 0.5 mV decision that follows a large one of the
other sign misses it, so the clock must be high for at least half the period.

Power-down and wake
-------------------

PD and RST_N act at once. PD opens the input and top-node switches, discharges the boosted gates, then ties the
bottom plates and top nodes to AVSS, opens the VM divider and stops every bias current. A conversion that is cut
by PD gives no EOC. When PD falls, the controller counts four frames with the array tracking and VM settling,
then raises READY, and the first conversion starts at once if START is high. In the co-simulated view the
controller clears only on a clock edge or on an edge of PD or RST_N, so a simulation that starts in power-down
must release PD, or give a clock edge, before it asserts PD for good.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
     - limit
   * - PD falling to the start of the first conversion (us)
     - 0.822
     - 0.822
     - 0.822
     - 2
   * - VM at the first sampling instant, error (LSB)
     - 0.0005
     - 0.0001
     - 0.0012
     - 0.5
   * - first code against the ideal transfer (LSB)
     - 1
     - 0
     - 1
     - 3
   * - AVDD current in power-down, clock stopped (uA)
     - 0.027
     - 0.0025
     - 0.535
     - 2 at fast_hot
   * - VREF current in power-down (uA)
     - 0.039
     - 0.037
     - 0.041
     - 1

.. image:: wake.png
   :alt: PD, READY, VM error and DOUT through a wake at slow_cold, whole circuit on transistors

Supply currents
---------------

While converting DC levels back to back at 5 MS/s (the static bench, drawn blocks extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - AVDD (uA)
     - DVDD (uA)
     - VREF (uA)
   * - typical
     - 140.5
     - 1.0
     - 10.3
   * - slow_cold
     - 92.0
     - 0.9
     - 10.1
   * - fast_hot
     - 212.6
     - 1.3
     - 10.6

The DVDD figure holds the interface buffers only, because the controller is co-simulated as logic. The routed
controller has 260 cells (`Controller flow <flow.rst>`_). Analog power at typical is 0.168 mW (dynamic
bench, reference current excluded), against 0.6 mW.

Static and dynamic performance
------------------------------

.. list-table::
   :header-rows: 1

   * - specification row
     - limit
     - typical
     - slow_cold
     - fast_hot
     - source
   * - static codes, eight DC levels (LSB)
     - 3
     - 1
     - 1
     - 1
     - drawn blocks extracted
   * - comparator, 0.5 mV resolved after 0.42 V of the other sign (ns)
     - 6
     - 2.96
     - 5.75
     - 2.11
     - drawn blocks extracted
   * - DNL at every bridge carry, 30 mismatch samples (LSB)
     - 1
     - 0.304
     - not run
     - not run
     - drawn blocks extracted
   * - analog power at 5 MS/s (mW)
     - 0.6
     - 0.168
     - not run
     - not run
     - drawn blocks extracted
   * - ENOB, 32 conversions of a 2.34 MHz tone at -0.5 dBFS (bit)
     - 9.2
     - 10.45
     - not run
     - not run
     - drawn blocks extracted, no device noise
   * - model ENOB, 2.4 MHz (bit)
     - 9.2 at slow_cold
     - 9.73
     - 9.77
     - 9.69
     - model

The eight static levels return codes within 1 LSB of the ideal transfer at every corner, and the inputs of
+-1.05 V give 1023 and 0. The transistor-level ENOB rests on 32 samples, whose quantisation alone moves the
figure with the sampling phase: over 41 phases in 200 ns an ideal quantiser gives 9.78 to 10.22 bit
(``make model-plots``). None of the record's 320 decisions went against a settled top-node residue above
0.05 LSB. Outside CI the same record on the design of commit 62fd560 gives 10.11 bit at slow_cold with none and
9.89 bit at fast_hot with two, the larger at 0.028 LSB (``make dynamic-corners``, schematic). The same record
shows 3.2 LSB of VREF swing, which falls between the decision edges. At the edges VREF is within 0.036 LSB of
the 256 LSB weight.

The comparator resolves 0.5 mV directly after a decision of 0.42 V of the other sign, the largest decision that a
near-zero one can follow in a conversion, in 5.75 ns at slow_cold on its extraction (4.38 ns on its schematic), with the top nodes moving 1.6 ns after the
falling edge as the controller's 1.3 ns and the drivers' break-before-make move them in the converter. Its tail
is held on through a conversion from comp_en and is off while tracking and in power-down. Two 6.3 fF capacitors
from its inputs to its inverted clock take back the rise of the top nodes' common mode while the pair integrates,
which the bottom plates would otherwise turn into a difference that follows the code. With every p plate at VREF
and every n plate at VSS, or the reverse, the trip point of the first decision moves by at most 0.019 LSB over the
corners (bench comparator_edge, drawn comparator extracted).

Outside CI, ``make long-record`` converts 64 back-to-back samples of a -0.5 dBFS tone at 2.42 MHz at slow_cold
(extracted array). On the design of commit 62fd560 it gives 9.99 bit, with every conversion within 0.63 LSB of
the fitted sine (10.05 bit on commit c790f8a without the neutralising capacitors, 9.86 bit on commit 375210f
with the comparator's tail on the clock). CI's 32-sample dynamic
deck, run outside CI on commit 6b80898 with the array drawn before, gives 10.13 bit at slow_cold and 9.21 bit at
fast_hot.

The figure of every row at every corner, with its margin and source, is in `Rows at each corner
<datasheet_tables.rst>`_.

Model records
-------------

Records too long for transistor simulation come from the converter model (`Converter model <model.rst>`_). It
is fitted at each corner from block runs of that corner: the nine weights of each side from the extracted array's
capacitances, unit mismatch from the kit's cap_cmim figure, the comparator's offset and noise, the sampling noise,
the settling of each weight and of tracking, and the VREF error at each decision. ENOB is that of a -0.5 dBFS tone
at 2.4 MHz over 4096 samples at 5 MS/s, the worst of 30 fixed-seed mismatch draws.

.. list-table::
   :header-rows: 1

   * - figure (model)
     - typical
     - slow_cold
     - fast_hot
     - limit
   * - ENOB, worst of 30 draws (bit)
     - 9.71
     - 9.76
     - 9.65
     - 9.2 at slow_cold
   * - ENOB, median of 30 draws (bit)
     - 9.85
     - 9.88
     - 9.78
     -
   * - largest DNL, worst draw (LSB)
     - 0.28
     - 0.29
     - 0.27
     -
   * - largest INL, worst draw (LSB)
     - 0.32
     - 0.32
     - 0.35
     -
   * - codes against the transistors at the eight static levels (LSB)
     - 1
     - 1
     - 0
     - 1

.. image:: model_linearity.png
   :alt: model DNL and INL over all codes at slow_cold, worst mismatch draw

.. image:: model_spectrum.png
   :alt: model spectrum of a 2.4 MHz tone at slow_cold, worst mismatch draw

.. image:: model_enob_frequency.png
   :alt: model ENOB against input frequency at each corner, worst mismatch draw

The model's codes agree with the transistor codes at the eight static levels exactly at fast_hot and within 1 LSB
at typical and slow_cold, as the specification asks.

Comparator offset and noise
---------------------------

The comparator is not trimmed. Over 30 fixed-seed mismatch samples at typical its offset is 0.16 mV on average
with a sigma of 1.20 mV, from -2.09 mV to +2.86 mV (bench comparator_offset, drawn comparator extracted), which
misses the 1 LSB stretch goal by 0.91 mV in three samples. The nominal circuit's offset, with the sampling pedestal, is within
0.03 LSB at every corner (model bench).

.. list-table:: Noise estimates, referred to the differential input (model bench, from .noise)
   :header-rows: 1

   * - source (mV rms)
     - typical
     - slow_cold
     - fast_hot
   * - comparator, input pair over one evaluation
     - 0.216
     - 0.147
     - 0.276
   * - sampling, kT/C of the top nodes
     - 0.091
     - 0.079
     - 0.105

Both are estimates, because ngspice has no periodic noise analysis. Together they stay within 0.17 LSB rms. Between
the release of the top nodes and each decision of a conversion the comparator leaves at most 0.011 LSB of charge
on them (bench comparator_kickback, every corner).

Layout
------

.. image:: split_dac_layout.png
   :alt: split_dac layout, both sides mirrored about the centre, units above and legs below

The drawn split array with its bridges, bottom-plate legs, top-node switches and substrate ties covers 45,835
um2 (split_dac, Magic). Its two sides are mirror images about the centre line, device cells included, and every
unit carries the same top-plate strip and bus. It passes the kit's DRC and LVS. Extraction gives each X1 node
32.8 fF of wiring and switches besides its units and 4.38 fF of coupling to the top node. B1 and B2 are solved on
the extraction so that the weights are binary and drawn at 173.6 fF and 170.1 fF, within 0.015 fF and 0.027 fF
of the solution. Without mismatch the extracted weights put at most 0.036 LSB into any carry at the worst
capacitor corner, and the mid-scale carry stepped on the extracted array at typical is 0.028 LSB off. The weights
and top-node couplings of the two sides are equal. Every source, drain and bus joint meets its track through two
vias. With the wiring resistance extracted as well, the weights settle to 0.083 LSB in 5.5 ns at slow_cold,
against 0.089 LSB from the capacitance-only extraction (``make rc-settle``, outside CI, commit 375210f).
One extracted unit with a
wire under it carries 1.45 fF from its top plate to everything but its bottom plate (1% of the unit), and
0.08 fF to the wire against 0.99 fF from its bottom plate, so the bottom plate shields the top plate
(``make unit-check``).

The comparator, the bootstrap and the clock generator are drawn too, each in a configuration of its own that
runs the kit's DRC and LVS and a row on the block alone from its extraction, and the converter's benches
simulate all four drawn blocks from their extractions. The VM divider and buffer, the bias, the decap and the
DAC drivers are schematics with estimated wire loads.

.. list-table:: Drawn blocks (figures from their extractions, whole ``.ci/run`` of commit 08f40b9)
   :header-rows: 1

   * - block
     - area (um2)
     - row on the block alone
     - typical
     - slow_cold
     - fast_hot
   * - comparator
     - 1174
     - 0.5 mV resolved after 0.42 V of the other sign, at most 6 ns
     - 2.96
     - 5.74
     - 2.11
   * - bootstrap
     - 1702
     - tracking error of a full-scale step, at most 0.25 LSB
     - not run
     - 0.000002
     - not run
   * - clockgen
     - 323
     - s_in falling after s_top, at least 0.1 ns
     - not run
     - not run
     - 0.122

The comparator's input pair is common-centroid with a dummy at each end, and its latch, resets and output
gates are mirrored about the pair's axis, with inp and inn routed alike and the clocks kept off them. The
bootstrap's 30 x 30 um boost capacitor stands beside its switches, with the switch gate's output on the edge
that a mirrored copy turns toward the other input. The clock generator's phase wires leave on wide Metal3.

.. image:: comparator_layout.png
   :alt: comparator layout, input pair with dummies above the mirrored latch and output gates

.. image:: bootstrap_layout.png
   :alt: bootstrap layout, boost capacitor on the left and switches on the right

.. image:: clockgen_layout.png
   :alt: clock generator layout, gates in a row with the RC delay on the right

Limitations
-----------

- The bootstrap shorts each input to ground for 0.6 to 0.9 ns when it leaves tracking. The source sees peaks
  of 0.43 to 0.87 mA from 50 ohm, and 98 to 132 uA over the worst 1 ns on the drawn bootstrap. The input source
  must tolerate them, and four reworks of the bootstrap did not remove them (`Design failures <failures.rst>`_).
- Noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices are
  silent in a transient. The transistor-level ENOB carries no device noise.
- The comparator offset is untrimmed.
- At ss, 1.08 V and -20 C with 0.45 V input common mode the drawn comparator resolves 0.5 mV after a large
  decision of the other sign in 6.83 ns, against 6 ns, with 0.097 V of tail Vsd (`Crossings <crossings.rst>`_,
  run H). Every locked corner and every other crossing meets both. With the clock high for only 45% of the
  period at that crossing as well, decisions that follow a large one of the other sign miss the decision latch,
  and codes just below a carry fail the static row.
- The controller's own DVDD current is not simulated.
