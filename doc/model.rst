Converter model
===============

The model in ``model/`` converts a record of input samples the way the transistor circuit does, decision by
decision, with parameters fitted at each corner from block simulations of that corner. It gives the records that
are too long for transistor simulation (linearity over all codes, spectra, ENOB against frequency) and the
specification's model ENOB. The model bench (``model`` in ``signoff/sabsar.toml``) runs the block decks, fits the
parameters, writes them to ``model.json`` in its run folder and prints the model's figures.

Conversion
----------

All quantities are referred to the differential input and expressed in LSB (2 V / 1024). The sampled input is

.. math::

   x = v_{in} + \varepsilon_t (v_{prev} - v_{in}) + s + n_s

where :math:`\varepsilon_t` is the share of the previous sample that tracking leaves, :math:`s` the static shift
from the sampling pedestal and the comparator offset, and :math:`n_s` the sampling noise. Decision :math:`n`
(:math:`n = 0 \dots 9`, bit :math:`9-n`) takes the sign of

.. math::

   d_n = x - (1 + \delta_n) \sum_{j<n} b_j W_{8-j} + b_{n-1} W_{9-n} \varepsilon_{9-n} + n_c

with :math:`b_j = \pm 1` the earlier decisions, :math:`W_k` the nine weights, :math:`\delta_n` the relative VREF
error at the decision edge, :math:`\varepsilon_k` the share of weight :math:`k` that has not settled when the next
decision is taken, and :math:`n_c` the comparator noise. A decision is 1 when :math:`d_n \ge 0`. With ideal weights
:math:`W_k = 2^k` and no error terms the transfer is the ideal one of the static bench.

Array weights
-------------

Each weight is computed by charge conservation on the three floating top nodes (T, X1, X2) of each side, from every
``cap_cmim`` and wiring capacitor of the extracted split_dac netlist. A unit step on the bottom plates of a group
gives a step :math:`H_k` on T. The weights are

.. math::

   W_k = \frac{V_{REF}}{\mathrm{LSB}} \cdot \frac{H_{k,p} + H_{k,n}}{\sum_{in} (H_{p} + H_{n})}

where the input sum runs over the MSB groups and the sampling unit Cs. A load on T scales every :math:`H` alike and
cancels, so the comparator's input capacitance does not enter the weights. The area capacitance follows the corner's
capacitor model (1.5 fF/um2 at typical, 1.1 times that at wcs and 0.9 times at bcs) and the edge term of 40 aF/um
stays. The bridges and their wiring parasitics enter as drawn and extracted. The extraction keeps the top-node
switches and ties as devices, so their junctions and overlaps load X1 and X2 by a further 2.1 fF each
(``SWITCH_X``, from an ac run at tt), which the solution adds to both nodes.

The same solution sizes the bridges. ``bench/array_caps.py`` finds, for each side, the B1 and B2 that make eight
times the summed weights of each lower sub-array equal to those of the sub-array above, and B1 and B2 are drawn at
the nearest size on the generator's 10 nm grid (``--sizes`` prints it).

Mismatch is drawn per capacitor from the PDK's area mismatch (a relative sigma of 1 % divided by the square root of
the area in um2, 0.1 % for a 10 um unit). The model's ENOB, DNL and INL are the worst of 30 draws with fixed seeds.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - fitted from
     - deck
   * - weights :math:`W_k`
     - capacitances of the extracted array at the corner
     - ``SIGNOFF_NETLIST``
   * - top gain :math:`g` (top volts per input volt) and pedestal
     - top voltage after sampling +0.6 V and -0.6 V, with the comparator held in reset as the load of the top
       nodes
     - ``bench/dac_dnl.spice`` with its input and load changed
   * - superposition weights (check only)
     - the nine weights stepped one at a time after sampling +0.6 V
     - ``bench/dac_dnl.spice``
   * - comparator offset
     - trip point of a slow ramp, nominal devices
     - ``bench/comparator_offset.spice``
   * - comparator noise :math:`\sigma_c`
     - input noise density of the input pair from .noise, over the integration time of one evaluation
     - ``bench/comparator_noise.spice``
   * - sampling noise :math:`\sigma_s`
     - :math:`\sqrt{2kT/C_T}/|g|`, where :math:`C_T` is the capacitance of T from the extraction, raised by the
       comparator's input until the input weight equals the measured :math:`g`
     - ``SIGNOFF_NETLIST`` and the weight runs
   * - settling :math:`\varepsilon_k`
     - error of the MSB legs 5.5 ns after a control edge, scaled to the MID and LSB legs by their drawn time
       constants (0.55, 0.8 and 1.2 ns)
     - ``bench/dac_settle.spice``
   * - tracking :math:`\varepsilon_t`
     - error after 3 clocks of tracking a full-scale step
     - ``bench/dac_settle.spice``
   * - VREF error :math:`\delta_n`
     - VREF against the board's at each decision edge, mean of eight conversions
     - ``model/static_levels.spice``

The shift is :math:`s = (v_{ped} + v_{os})/g`, because the comparator takes topn on its positive input and
:math:`g` is negative. The comparator noise is :math:`\sigma_c/|g|` at the input.

The comparator noise and the sampling noise are estimates. ngspice has no periodic noise analysis, so the
comparator's noise is the white input noise density of its input pair, frozen at its evaluation operating point,
integrated over the measured integration time. The sampling noise counts only the top-node switch of T, whose
charge is trapped at the sampling instant. The X1 and X2 switches reach T through the bridges and are left out.

Results
-------

The figures come from the model bench at each corner in the whole ``.ci/run`` of commit 08f40b9. The plots
come from ``make model-plots``, which reads the parameters that a model run leaves in
``build/signoff/.../spec/model/CORNER/model.json``, and were drawn from the same run. Noise figures are estimates referred to the
differential input, and the offset is that of the nominal circuit, untrimmed.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - ENOB, 2.401 MHz at -0.5 dBFS, worst of 30 draws (bit)
     - 9.73
     - 9.77
     - 9.69
   * - ENOB, median of 30 draws (bit)
     - 9.85
     - 9.88
     - 9.78
   * - largest DNL, worst draw (LSB)
     - 0.28
     - 0.29
     - 0.27
   * - largest INL, worst draw (LSB)
     - 0.32
     - 0.32
     - 0.35
   * - comparator noise estimate (mV rms)
     - 0.250
     - 0.171
     - 0.313
   * - sampling noise estimate (mV rms)
     - 0.090
     - 0.079
     - 0.105
   * - static offset (LSB)
     - -0.01
     - -0.01
     - -0.01
   * - top gain :math:`g`
     - -0.829
     - -0.836
     - -0.821
   * - codes against the transistors (LSB)
     - 0
     - 1
     - 1

The comparator noise is lowest at slow_cold because its integration time is longest there (2.8 ns against 1.3 ns
at typical and 0.9 ns at fast_hot). With the tail held on before the evaluate edge the pair integrates faster
than with a tail that had first to recharge (4.6, 2.6 and 1.9 ns), so the noise estimate is higher. With the bridges solved on the extraction the nominal array puts at most
0.036 LSB into a carry, so the largest DNL of a draw comes from its unit mismatch.

.. image:: model_linearity.png

.. image:: model_spectrum.png

.. image:: model_enob_frequency.png

Agreement with the transistors
------------------------------

Benches share no results, so the model bench converts the eight static levels itself on transistors with the
extracted array (``model/static_levels.spice``, the static bench's stimulus without its two levels beyond full
scale). The nominal model, without noise or mismatch, converts the same levels, and ``model.agreement_lsb`` is the
largest difference between the two codes.

The codes below come from the model bench at each corner in the whole ``.ci/run`` of commit 08f40b9, with the
four drawn blocks extracted and every other block as a schematic.

.. list-table::
   :header-rows: 1

   * - input (V)
     - ideal
     - typical, transistors / model
     - slow_cold, transistors / model
     - fast_hot, transistors / model
   * - -0.93750
     - 32
     - 31 / 32
     - 32 / 31
     - 31 / 31
   * - -0.66964
     - 169
     - 169 / 169
     - 169 / 169
     - 169 / 169
   * - -0.40179
     - 306
     - 306 / 306
     - 306 / 306
     - 306 / 306
   * - -0.13393
     - 443
     - 443 / 443
     - 443 / 443
     - 443 / 443
   * - 0.13393
     - 580
     - 580 / 580
     - 580 / 580
     - 580 / 580
   * - 0.40179
     - 717
     - 717 / 717
     - 717 / 717
     - 717 / 717
   * - 0.66964
     - 854
     - 854 / 854
     - 854 / 854
     - 854 / 854
   * - 0.93750
     - 992
     - 992 / 991
     - 991 / 992
     - 992 / 992

The codes agree exactly at fast_hot and within 1 LSB at typical and slow_cold, so the 1 LSB limit is met at every
corner. The two that differ are -0.9375 V and +0.9375 V, which lie exactly on code transitions, where a
difference of 1 LSB carries no information.

Before the comparator reset the drains of its input pair, the codes were up to 2 LSB apart at slow_cold and
fast_hot (the whole ``.ci/run`` of commit 39c45f5), with 0.1 to 0.3% more gain in the transistor transfer. Three
attempts in the model did not close the gap: weights from the capacitances, weights stepped on the extracted
array in their place, and a kickback term measured over one evaluation and its reset, which came to at most
54 uV. The cause was in the circuit. The drains floated at what the last decisions left, so the pair's gate
charge at each decision followed the decisions before it and stayed on the floating top nodes. With the drains
reset every clock the transistor codes moved onto the model's, and the model's equations did not change.

The comparator_kickback bench measures that charge as a conversion leaves it. Two top nodes of the array's
capacitance are released from VM by copies of the top-node switch after a previous conversion's last decisions
of either sign, and the bench then steps them through their bottom plates for eight decisions of falling size
and alternating sign. Before each decision the plates return to their released level for 0.5 ns, so the
top-node difference there holds only charge, and its change since the release is the kick. In the whole
``.ci/run`` of commit 08f40b9 the largest kick is 0.0087 LSB at typical, 0.0067 LSB at slow_cold and 0.0105 LSB at fast_hot, against the row's
0.2 LSB, so the model carries no kickback term. With the drain reset left out (the planted fault
no_drain_reset, drawn in the schematic and the layout alike, in the same CI run) it is 1.00 to 1.22 LSB over
the corners.

The weight deck tracks for three clocks, as the converter does. At 13 ns the top nodes were 2.8 mV short of
settled at slow_cold and the stepped MSB read 257.5 LSB against 255.9 LSB. In the whole ``.ci/run`` of commit
08f40b9 the weights stepped on the extracted array after sampling +0.6 V agree with those from the capacitances
within 0.040 LSB at typical, 0.054 LSB at slow_cold and 0.036 LSB at fast_hot (``model.weight_check_lsb``).
The deck holds the comparator in reset with its tail off. With the tail on, as in a conversion, the pair
conducts in reset and its input capacitance follows the residue, which moved the stepped weights by 1.1 to
1.4 LSB though no decision sees it (model runs outside CI at typical and fast_hot).

The stepped weights still depend on where the top nodes sit. In the run of commit 39c45f5 the MSB's top step
after sampling -0.6 V was 1.7% smaller than after +0.6 V (0.4111 V against 0.4184 V at typical, logs dac_plus and
dac_minus), which points to a top-node capacitance that changes with voltage (the junctions of the top-node
switches and the comparator's input pair). A conversion ends with the top nodes back near their reset level,
where that change cancels in the sign that the comparator decides, so a weight stepped from a fixed top-node
voltage is a check on the array and not the weight that a conversion uses.

The simulator's tolerance is not a cause either. Before the whole-circuit decks went to reltol 3e-4, the static
deck of signoff/sabsar.toml was run outside CI at 1e-4 and 3e-4 at each corner (decks from ``signoff sim``,
copied, with the top nodes saved). The codes of all ten levels were the same, and the differential top-node
voltage before each of the 100 comparator decisions moved by at most 0.038 mV. At reltol 1e-3 one code at
typical moved by 1 LSB.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``model.enob_bits``
     - IEEE 1241 ENOB against full scale, four-parameter sine fit, -0.5 dBFS coherent tone near 2.4 MHz,
       4096 samples at 5 MS/s, worst of 30 mismatch draws
   * - ``model.agreement_lsb``
     - largest difference between model and transistor codes at the eight static levels
   * - ``model.max_dnl_lsb``, ``model.max_inl_lsb``
     - largest DNL and end-point INL over codes 1 to 1022, worst draw
   * - ``model.comparator_noise_mv``, ``model.sampling_noise_mv``
     - input-referred noise estimates
   * - ``model.offset_lsb``
     - static shift of the nominal circuit
   * - ``model.weight_check_lsb``
     - largest difference between the weights from the capacitances and those stepped on the extracted array

Planted fault
-------------

The fault ``tests/faults/short_bridge1.patch`` draws B1 of both sides 1 um short, about 16 fF below its size. The
bridge carry DNL row catches it with 5.12 to 5.36 LSB over its 30 samples, against 0.04 to 0.30 LSB on the
committed array (the whole ``.ci/run`` of commit 08f40b9). The fault run does not run the model bench.
