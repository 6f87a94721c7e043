* comparator resolve time with its real clock, input network and output load
.include fixture.spice

.param period=14.2857n
.param tfirst=2n
.param vcm=0.5
.param duty=0.5
.param vstep=0.5m

* the top nodes leave tracking at vref/2 and then move against the input's common mode as the
* bottom plates go from vin to vm; dac_settle shows 0.865 of the step at slow_cold and fast_hot
.param vtop={vref/2+0.865*(vref/2-vcm)}

xsupply avdd dvdd vref avss board_supplies

* clock and sampling phases
xclk clk digital_source vhigh={dvdd} delay={tfirst} width={duty*period-100p} period={period}
xen comp_en digital_source vhigh={dvdd} delay=0 width=1 period=2
xsample sample digital_source vhigh={dvdd} delay=0.5n width=40n period=100n
xclockgen avdd avss clk comp_en sample clkc s_top s_in clockgen
xcwire_clkc clkc avss cparasitic c=5f
xcload_top s_top avss cparasitic c=60f
xcload_in s_in avss cparasitic c=80f

* dac top nodes, settled through the source resistance
* the differential input steps 3 ns after each evaluate edge: -5 mV, then +0.5 mV and -0.5 mV,
* which are measured. The first evaluation only sets the output latch, which starts metastable
* from the operating point and can tip either way at the first edge.
.param vset=-5m
vinp src_p 0 pwl(0 {vtop+vset/2} {tfirst+3n} {vtop+vset/2} {tfirst+3.1n} {vtop+vstep/2}
+ {tfirst+period+3n} {vtop+vstep/2} {tfirst+period+3.1n} {vtop-vstep/2})
vinn src_n 0 pwl(0 {vtop-vset/2} {tfirst+3n} {vtop-vset/2} {tfirst+3.1n} {vtop-vstep/2}
+ {tfirst+period+3n} {vtop-vstep/2} {tfirst+period+3.1n} {vtop+vstep/2})
rsrc_p src_p inp 2k
rsrc_n src_n inn 2k
xctop_p inp avss cap_cmim w=30.4u l=30.4u
xctop_n inn avss cap_cmim w=30.4u l=30.4u

xcmp avdd avss clkc inp inn outp outn comparator

* controller input buffers on both outputs
xbuf_p cmp_p outp dvdd avss sg13g2_buf_1
xbuf_n cmp_n outn dvdd avss sg13g2_buf_1

* both outputs must reach full swing, so each sign takes the later of the two
.meas tran t_clk2 when v(clkc)={vdd/2} rise=1 td={tfirst+period-1n}
.meas tran t_clk3 when v(clkc)={vdd/2} rise=1 td={tfirst+2*period-1n}
.meas tran t_pos_p when v(outp)={0.9*vdd} rise=1 td={tfirst+period}
.meas tran t_pos_n when v(outn)={0.1*vdd} fall=1 td={tfirst+period}
.meas tran t_neg_p when v(outp)={0.1*vdd} fall=1 td={tfirst+2*period}
.meas tran t_neg_n when v(outn)={0.9*vdd} rise=1 td={tfirst+2*period}
.meas tran resolve_pos_ns param='(max(t_pos_p, t_pos_n) - t_clk2)*1e9'
.meas tran resolve_neg_ns param='(max(t_neg_p, t_neg_n) - t_clk3)*1e9'
.meas tran resolve_ns param='max(resolve_pos_ns, resolve_neg_ns)'

* tail vsd mid-integration, where dp crosses vdd/2 in the positive evaluation
.meas tran v_avdd_mid find v(avdd) when v(xcmp.dp)={vdd/2} rise=1 td={tfirst+period}
.meas tran v_tail_mid find v(xcmp.tail) when v(xcmp.dp)={vdd/2} rise=1 td={tfirst+period}
.meas tran tail_vsd param='v_avdd_mid - v_tail_mid'

* bottom-plate sampling gap on the falling edge of sample
.meas tran t_top_fall when v(s_top)={vdd/2} fall=1
.meas tran t_in_fall when v(s_in)={vdd/2} fall=1
.meas tran s_gap_ns param='(t_in_fall - t_top_fall)*1e9'

.control
set num_threads=1
save clkc outp outn s_top s_in avdd xcmp.tail xcmp.dp
tran 0.1n 46n
quit
.endc
.end
