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
stays. The bridges and their wiring parasitics enter as drawn and extracted.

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
     - top voltage after sampling +0.6 V and -0.6 V
     - ``bench/dac_dnl.spice`` with its input changed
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
     - :math:`\sqrt{2kT/C_T}/|g|` with :math:`C_T` the capacitance of T from the extraction and 10 fF of
       comparator input
     - ``SIGNOFF_NETLIST``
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

Agreement with the transistors
------------------------------

Benches share no results, so the model bench converts the eight static levels itself on transistors with the
extracted array (``model/static_levels.spice``, the static bench's stimulus without its two levels beyond full
scale). The nominal model, without noise or mismatch, converts the same levels, and ``model.agreement_lsb`` is the
largest difference between the two codes.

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
