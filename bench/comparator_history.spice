* comparator with its clock generator, input network and output buffers, driven through a
* large decision of each sign before each measured 0.5 mV decision; the including deck sets
* period, tfirst, vcm, duty and vstep

* the top nodes leave tracking at vref/2 and then move against the input's common mode as the
* bottom plates go from vin to vm; dac_settle shows 0.865 of the step at slow_cold and fast_hot
.param vtop={vref/2+0.865*(vref/2-vcm)}

* the largest decision that a near-zero decision can follow: a residue of the msb weight (256 lsb,
* 0.42 v of top-node difference); a full-scale first decision leaves half of itself for the next
.param vlarge=0.42

xsupply avdd dvdd vref avss board_supplies

* clock and sampling phases
xclk clk digital_source vhigh={dvdd} delay={tfirst} width={duty*period-100p} period={period}
xen comp_en digital_source vhigh={dvdd} delay=0 width=1 period=2
xsample sample digital_source vhigh={dvdd} delay=0.5n width=40n period=100n
xclockgen avdd avss clk comp_en sample clkc s_top s_in clockgen
xcwire_clkc clkc avss cparasitic c=5f
xcload_top s_top avss cparasitic c=60f
xcload_in s_in avss cparasitic c=80f

* evaluate edges, one a clock: the first only sets the output latch, which starts metastable
* from the operating point and can tip either way; then a large positive decision, the measured
* -0.5 mV, a large negative decision and the measured +0.5 mV, so that each measured decision
* comes directly after a large decision of the other sign and flips the output latch
.param te0={tfirst}
.param te1={tfirst+period}
.param te2={tfirst+2*period}
.param te3={tfirst+3*period}
.param te4={tfirst+4*period}

* dac top nodes at the top-node common mode, fed through the source resistance. As in the
* converter, the input moves only after a decision is taken: from the clock's falling edge, after
* the controller's 1.3 ns and the drivers' break-before-make, and over about two time constants of
* the msb legs. The tail falls in the reset half while a large input is still there, and the next
* evaluation must first charge it back, so a later step is a slower decision.
.param tstep={duty*period+1.6n}
.param tmove=1n
.param vset=-5m
vinp src_p 0 pwl(0 {vtop+vset/2} {te0+tstep} {vtop+vset/2} {te0+tstep+tmove} {vtop+vlarge/2}
+ {te1+tstep} {vtop+vlarge/2} {te1+tstep+tmove} {vtop-vstep/2}
+ {te2+tstep} {vtop-vstep/2} {te2+tstep+tmove} {vtop-vlarge/2}
+ {te3+tstep} {vtop-vlarge/2} {te3+tstep+tmove} {vtop+vstep/2})
vinn src_n 0 pwl(0 {vtop-vset/2} {te0+tstep} {vtop-vset/2} {te0+tstep+tmove} {vtop-vlarge/2}
+ {te1+tstep} {vtop-vlarge/2} {te1+tstep+tmove} {vtop+vstep/2}
+ {te2+tstep} {vtop+vstep/2} {te2+tstep+tmove} {vtop+vlarge/2}
+ {te3+tstep} {vtop+vlarge/2} {te3+tstep+tmove} {vtop-vstep/2})
rsrc_p src_p inp 2k
rsrc_n src_n inn 2k
xctop_p inp avss cap_cmim w=30.4u l=30.4u
xctop_n inn avss cap_cmim w=30.4u l=30.4u

* bench only: through 2 kohm and about 1.4 pF a step leaves over 10% of itself at the next edge,
* far more than 0.5 mV, so a 100 ohm path from the same sources lands each input exactly at its
* level. It is on from each step to 1 ns before the next evaluate edge, so every evaluation, the
* measured ones too, sees only the 2 kohm source and the node capacitance.
vforce force 0 pwl(0 0 {te0+tstep} 0 {te0+tstep+0.1n} 1 {te1-1.1n} 1 {te1-1n} 0
+ {te1+tstep} 0 {te1+tstep+0.1n} 1 {te2-1.1n} 1 {te2-1n} 0
+ {te2+tstep} 0 {te2+tstep+0.1n} 1 {te3-1.1n} 1 {te3-1n} 0
+ {te3+tstep} 0 {te3+tstep+0.1n} 1 {te4-1.1n} 1 {te4-1n} 0)
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e12
rforce_p src_p force_p 100
rforce_n src_n force_n 100
sforce_p force_p inp force 0 swforce
sforce_n force_n inn force 0 swforce

xcmp avdd avss clkc inp inn outp outn comp_en comparator

* controller input buffers on both outputs
xbuf_p cmp_p outp dvdd avss sg13g2_buf_1
xbuf_n cmp_n outn dvdd avss sg13g2_buf_1
