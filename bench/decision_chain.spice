* decision chain from the macro's clock pin through the clock generator, the comparator resolving
* 0.5 mV after a large decision of the other sign and its output buffer, to cmp at the
* controller's pin, against the falling edge that closes the decision latch
.include fixture.spice

.param period=14.2857n
.param tfirst=2n
.param vcm=0.5
.param vstep=0.5m

* the clock high for 45% of the period, below the 50% that the datasheet allows at the shortest;
* the top nodes are driven through 2 kohm (comparator_history.spice), which the converter's are not
.param duty=0.45

* setup of sg13g2_dlhq_1 to its closing edge in the kit's slow Liberty, 0.5 ns data slew
.param latch_setup=0.32n

.include comparator_history.spice

* cmp at the controller's pin crossing half of dvdd, as the co-simulation's bridge reads it
.meas tran t_rise_neg when v(clk)={dvdd/2} rise=1 td={te2-1n}
.meas tran t_fall_neg when v(clk)={dvdd/2} fall=1 td={te2}
.meas tran t_cmp_neg when v(cmp_p)={dvdd/2} fall=1 td={te2}
.meas tran t_rise_pos when v(clk)={dvdd/2} rise=1 td={te4-1n}
.meas tran t_fall_pos when v(clk)={dvdd/2} fall=1 td={te4}
.meas tran t_cmp_pos when v(cmp_p)={dvdd/2} rise=1 td={te4}
.meas tran chain_neg_ns param='(t_cmp_neg - t_rise_neg)*1e9'
.meas tran chain_pos_ns param='(t_cmp_pos - t_rise_pos)*1e9'
.meas tran chain_ns param='max(chain_neg_ns, chain_pos_ns)'
.meas tran margin_neg_ns param='(t_fall_neg - t_cmp_neg - latch_setup)*1e9'
.meas tran margin_pos_ns param='(t_fall_pos - t_cmp_pos - latch_setup)*1e9'
.meas tran chain_margin_ns param='min(margin_neg_ns, margin_pos_ns)'

* the measured decisions must be the 0.5 mV ones
.meas tran v_inp_neg find v(inp) when v(clkc)={vdd/2} rise=1 td={te2-1n}
.meas tran v_inn_neg find v(inn) when v(clkc)={vdd/2} rise=1 td={te2-1n}
.meas tran v_inp_pos find v(inp) when v(clkc)={vdd/2} rise=1 td={te4-1n}
.meas tran v_inn_pos find v(inn) when v(clkc)={vdd/2} rise=1 td={te4-1n}
.meas tran input_neg_mv param='(v_inp_neg - v_inn_neg)*1e3'
.meas tran input_pos_mv param='(v_inp_pos - v_inn_pos)*1e3'

.control
set num_threads=1
save clk clkc cmp_p inp inn
tran 0.1n 67n
quit
.endc
.end
