# sabsar

sabsar is a 10-bit, 5 MS/s successive-approximation ADC hard macro on IHP SG13G2. It converts a 2 Vpp
differential input about 0.5 V against a 1.0 V reference, with a 70 MHz clock and 14 clocks a conversion, from
1.08 to 1.32 V and -20 to 85 C. The converter is fully differential. Its DAC is a split capacitive array of
cap_cmim units: three balanced 3-bit sub-arrays a side, joined by two series bridge capacitors, with the input
sampled on the bottom plates of the MSB sub-array and VM-based switching of the bottom plates between VREF, VM
and VSS. It powers down between frames and wakes to a valid first conversion within 2 us.

```
          +------------+  vgp/vgn  +-----------------------------+ topp/topn +------------+
 VINP --->| bootstrap  |---------->|          split_dac          |---------->| comparator |--+ cmpp
 VINN --->|  (x2)      |           | 3 x 3-bit sub-arrays a side |           | StrongARM  |  |
          +------------+           | 2 bridges, 4-way switches   |           +------------+  |
 VREF --+---------------------+--->|                             |<--+            ^ clkc     |
        |  +------------+     |    +-----------------------------+   | up/dn[8:0]  |          |
        +->| vm_divider |-vmr-+->[vm_buffer]--VM--+                  |   s_top/s_in|          |
           +------------+          ^ ibias        |            +-----+-------------+----+     |
                      [bias]-------+          [decap]          |   clockgen  (AVDD)     |     |
  PD ------------------+----------------------------------->   +-----------^------------+     |
  CLK, START, RST_N -->| sar_ctrl (SystemVerilog, d_cosim, DVDD) |--sample, comp_en, up/dn -+-+
                       |   EOC, READY, DOUT[9:0] ------->   outputs
```

## Results

RESULTS_TABLE

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Until then the open items stand in
[signoff/pending](signoff/pending), which CI prints.

## Use

| command | what it does |
|---|---|
| `make convert` | builds the netlists and the controller, converts the eight static levels at the typical corner on transistors, and prints each code against the ideal transfer |
| `make test` | what CI runs: the measurement tests, then `signoff run signoff/sabsar.toml` whole, then the open items |

The project needs these tools on the machine: ngspice (45), xschem, Icarus Verilog, GNU make, Python 3 with
numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which runs every
bench at the corners and judges each figure against the locked limits. `.ci/run` installs the Python packages
and fails when a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and xschemrc; split_dac.sch is typed by split_dac.py, and the bias, VM and decoupling cells by leaf_cells.py |
| spice/ | sabsar_core.spice and sabsar_top.spice, the levels above the leaves |
| rtl/ | sar_ctrl.sv, the controller, and its d_cosim wrapper |
| bench/ | ngspice decks, the shared fixture, the measurement scripts |
| signoff/ | sabsar.toml, the locked sabsar.limits.toml, pending |
| doc/ | design review, design failures, CPU time of the benches |
| tests/ | pytest for the measurement scripts |
