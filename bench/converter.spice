* whole-circuit harness shared by the converter benches

* the whole-circuit decks run at reltol 3e-4 in place of the 1e-4 of the block benches: against 1e-4, the
* differential top-node voltage before every comparator decision moved by at most 0.04 mV (about 0.02 LSB
* there), the static codes at the three corners and the 32 dynamic codes at typical stayed the same, and the
* runs took 25 to 35% less time (doc/cpu_time.rst)
.options reltol=3e-4

* the decks that include this harness cap the step at 0.2 ns on their .tran line, the static decks at 0.1 ns:
* with the comparator's drain reset, a step grown to about 0.3 ns in the drains' quiet ramp left Newton unable
* to follow the latch's regeneration, and the run stopped with 'timestep too small' (doc/failures.rst)

.param tclk={1/70meg}
.param lsb={2/1024}
.param duty=0.5

.include fixture.spice
.include ../spice/sabsar_top.spice

xsupplies avdd dvdd vref avss board_supplies

xadc avdd dvdd avss vref vinp vinn clk rst_n pd start
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc ready sabsar_top

* reset released between the first and second clock edges
.param clock_pulses=0
xclk clk digital_source vhigh={dvdd} delay=0 width={duty*tclk-100p} period={tclk} pulses={clock_pulses}
xrst rst_n digital_source vhigh={dvdd} delay=20n width=1 period=2

* the comparator's output latch has a metastable operating point, which
* noise resolves in silicon; start it in one of its stable states
.nodeset v(xadc.cmpp)=0
