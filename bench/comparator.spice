* comparator resolve time with its real clock, input network and output load, each measured
* decision taken from the worst state that a conversion leaves the comparator in
.include fixture.spice

.param period=14.2857n
.param tfirst=2n
.param vcm=0.5
.param duty=0.5
.param vstep=0.5m

.include comparator_history.spice

* both outputs must reach full swing, so each sign takes the later of the two
.meas tran t_clk_neg when v(clkc)={vdd/2} rise=1 td={te2-1n}
.meas tran t_clk_pos when v(clkc)={vdd/2} rise=1 td={te4-1n}
.meas tran t_neg_p when v(outp)={0.1*vdd} fall=1 td={te2}
.meas tran t_neg_n when v(outn)={0.9*vdd} rise=1 td={te2}
.meas tran t_pos_p when v(outp)={0.9*vdd} rise=1 td={te4}
.meas tran t_pos_n when v(outn)={0.1*vdd} fall=1 td={te4}
.meas tran resolve_neg_ns param='(max(t_neg_p, t_neg_n) - t_clk_neg)*1e9'
.meas tran resolve_pos_ns param='(max(t_pos_p, t_pos_n) - t_clk_pos)*1e9'
.meas tran resolve_ns param='max(resolve_pos_ns, resolve_neg_ns)'

* the input difference and the difference of the pair's drains at each measured evaluate edge:
* the input must be the measured 0.5 mV, and the reset must have cleared the drains
.meas tran v_inp_neg find v(inp) when v(clkc)={vdd/2} rise=1 td={te2-1n}
.meas tran v_inn_neg find v(inn) when v(clkc)={vdd/2} rise=1 td={te2-1n}
.meas tran v_dn_neg find v(xcmp.dn) when v(clkc)={vdd/2} rise=1 td={te2-1n}
.meas tran v_dp_neg find v(xcmp.dp) when v(clkc)={vdd/2} rise=1 td={te2-1n}
.meas tran v_inp_pos find v(inp) when v(clkc)={vdd/2} rise=1 td={te4-1n}
.meas tran v_inn_pos find v(inn) when v(clkc)={vdd/2} rise=1 td={te4-1n}
.meas tran v_dn_pos find v(xcmp.dn) when v(clkc)={vdd/2} rise=1 td={te4-1n}
.meas tran v_dp_pos find v(xcmp.dp) when v(clkc)={vdd/2} rise=1 td={te4-1n}
.meas tran input_neg_mv param='(v_inp_neg - v_inn_neg)*1e3'
.meas tran input_pos_mv param='(v_inp_pos - v_inn_pos)*1e3'
.meas tran drain_neg_mv param='(v_dn_neg - v_dp_neg)*1e3'
.meas tran drain_pos_mv param='(v_dn_pos - v_dp_pos)*1e3'

* tail vsd mid-integration, where dp crosses vdd/2 in the measured positive evaluation
.meas tran v_avdd_mid find v(avdd) when v(xcmp.dp)={vdd/2} rise=1 td={te4}
.meas tran v_tail_mid find v(xcmp.tail) when v(xcmp.dp)={vdd/2} rise=1 td={te4}
.meas tran tail_vsd param='v_avdd_mid - v_tail_mid'

* bottom-plate sampling gap on the falling edge of sample
.meas tran t_top_fall when v(s_top)={vdd/2} fall=1
.meas tran t_in_fall when v(s_in)={vdd/2} fall=1
.meas tran s_gap_ns param='(t_in_fall - t_top_fall)*1e9'

.control
set num_threads=1
save clkc outp outn s_top s_in avdd inp inn xcmp.tail xcmp.dp xcmp.dn
tran 0.1n 67n
quit
.endc
.end
