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
