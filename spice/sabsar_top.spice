* sabsar macro: analog core, controller and its interface buffers

.include sabsar_core.spice

.subckt sabsar_top avdd dvdd avss vref vinp vinn clk rst_n pd start dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc ready

xcore avdd dvdd avss vref vinp vinn pd clk sample comp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmpp cmpn sabsar_core

* decision into the controller, and a matching load on cmpn
xcmp_buf cmp cmpp dvdd avss sg13g2_buf_1
xcmpn_load cmpn_load cmpn dvdd avss sg13g2_buf_1

* controller, co-simulated in Icarus; vectors are listed most significant bit first
aport_in [cmp start pd rst_n clk] [d_cmp d_start d_pd d_rst_n d_clk] port_in
.model port_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
actrl [d_cmp d_start d_pd d_rst_n d_clk]
+ [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_ready d_eoc d_comp_en d_sample] null sar_ctrl
* delay: the routed controller's worst clock-to-output at the slow Liberty corner (1.29 ns, flow bench),
* used at every corner so that the DAC never gets more of the clock than the slowest controller leaves
.model sar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"] delay=1.3n

* controller outputs into the core through kit buffers
aport_out [d_sample d_comp_en d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0] [b_sample b_comp_en b_up8 b_up7 b_up6 b_up5 b_up4 b_up3 b_up2 b_up1 b_up0 b_dn8 b_dn7 b_dn6 b_dn5 b_dn4 b_dn3 b_dn2 b_dn1 b_dn0] port_out
.model port_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
xbuf_sample sample b_sample dvdd avss sg13g2_buf_2
xbuf_comp_en comp_en b_comp_en dvdd avss sg13g2_buf_1
xbuf_up8 up8 b_up8 dvdd avss sg13g2_buf_1
xbuf_up7 up7 b_up7 dvdd avss sg13g2_buf_1
xbuf_up6 up6 b_up6 dvdd avss sg13g2_buf_1
xbuf_up5 up5 b_up5 dvdd avss sg13g2_buf_1
xbuf_up4 up4 b_up4 dvdd avss sg13g2_buf_1
xbuf_up3 up3 b_up3 dvdd avss sg13g2_buf_1
xbuf_up2 up2 b_up2 dvdd avss sg13g2_buf_1
xbuf_up1 up1 b_up1 dvdd avss sg13g2_buf_1
xbuf_up0 up0 b_up0 dvdd avss sg13g2_buf_1
xbuf_dn8 dn8 b_dn8 dvdd avss sg13g2_buf_1
xbuf_dn7 dn7 b_dn7 dvdd avss sg13g2_buf_1
xbuf_dn6 dn6 b_dn6 dvdd avss sg13g2_buf_1
xbuf_dn5 dn5 b_dn5 dvdd avss sg13g2_buf_1
xbuf_dn4 dn4 b_dn4 dvdd avss sg13g2_buf_1
xbuf_dn3 dn3 b_dn3 dvdd avss sg13g2_buf_1
xbuf_dn2 dn2 b_dn2 dvdd avss sg13g2_buf_1
xbuf_dn1 dn1 b_dn1 dvdd avss sg13g2_buf_1
xbuf_dn0 dn0 b_dn0 dvdd avss sg13g2_buf_1

* digital outputs as logic levels for the bench
aport_result [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_eoc d_ready] [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc ready] port_result
* logic levels 0 and 1, not volts
.model port_result dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
.ends sabsar_top
