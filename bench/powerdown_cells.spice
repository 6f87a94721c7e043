* sabsar power-down current of each analog cell, clock stopped, from a settled transient
.include fixture.spice

xsupplies avdd dvdd vref avss board_supplies

* controller outputs as power-down leaves them, through 50 ohm
vpd pd_source 0 {dvdd}
rpd pd_source pd 50
vlow low 0 0
rclk low clk 50
rsample low sample 50
rcomp_en low comp_en 50
rup8 low up8 50
rup7 low up7 50
rup6 low up6 50
rup5 low up5 50
rup4 low up4 50
rup3 low up3 50
rup2 low up2 50
rup1 low up1 50
rup0 low up0 50
rdn8 low dn8 50
rdn7 low dn7 50
rdn6 low dn6 50
rdn5 low dn5 50
rdn4 low dn4 50
rdn3 low dn3 50
rdn2 low dn2 50
rdn1 low dn1 50
rdn0 low dn0 50

* near full-scale input
vinp_source vinp_board 0 0.95
rinp vinp_board vinp 50
vinn_source vinn_board 0 0.05
rinn vinn_board vinn 50

* the core's cells, each on its own sense source from avdd
vsense_boot_p avdd avdd_boot_p 0
vsense_boot_n avdd avdd_boot_n 0
vsense_dac avdd avdd_dac 0
vsense_cmp avdd avdd_cmp 0
vsense_clk avdd avdd_clk 0
vsense_bias avdd avdd_bias 0
vsense_buf avdd avdd_buf 0
vsense_decap avdd avdd_decap 0
vsense_div vref vref_div 0
xboot_p avdd_boot_p avss s_in vinp vgp bootstrap
xboot_n avdd_boot_n avss s_in vinn vgn bootstrap
xdrive avdd_dac avss s_in pd
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 s_in_b tie
+ vm_gate8 vm_gate7 vm_gate6 vm_gate5 vm_gate4 vm_gate3 vm_gate2 vm_gate1 vm_gate0
+ up_ref_b8 up_ref_b7 up_ref_b6 up_ref_b5 up_ref_b4 up_ref_b3 up_ref_b2 up_ref_b1 up_ref_b0
+ dn_ref_b8 dn_ref_b7 dn_ref_b6 dn_ref_b5 dn_ref_b4 dn_ref_b3 dn_ref_b2 dn_ref_b1 dn_ref_b0
+ up_vss8 up_vss7 up_vss6 up_vss5 up_vss4 up_vss3 up_vss2 up_vss1 up_vss0
+ dn_vss8 dn_vss7 dn_vss6 dn_vss5 dn_vss4 dn_vss3 dn_vss2 dn_vss1 dn_vss0
+ dac_drive
xdac avdd_dac avss vref vm vinp vinn vgp vgn topp topn s_top s_in_b tie
+ vm_gate8 vm_gate7 vm_gate6 vm_gate5 vm_gate4 vm_gate3 vm_gate2 vm_gate1 vm_gate0
+ up_ref_b8 up_ref_b7 up_ref_b6 up_ref_b5 up_ref_b4 up_ref_b3 up_ref_b2 up_ref_b1 up_ref_b0
+ dn_ref_b8 dn_ref_b7 dn_ref_b6 dn_ref_b5 dn_ref_b4 dn_ref_b3 dn_ref_b2 dn_ref_b1 dn_ref_b0
+ up_vss8 up_vss7 up_vss6 up_vss5 up_vss4 up_vss3 up_vss2 up_vss1 up_vss0
+ dn_vss8 dn_vss7 dn_vss6 dn_vss5 dn_vss4 dn_vss3 dn_vss2 dn_vss1 dn_vss0
+ split_dac
xcmp avdd_cmp avss clkc topn topp cmpp cmpn comp_en comparator
xclk avdd_clk avss clk comp_en sample clkc s_top s_in clockgen
xbias avdd_bias avss pd ibias bias
xdiv vref_div avss pd vmr vm_divider
xbuf avdd_buf avss pd ibias vmr vm vm vm_buffer
xdecap vref vm avdd_decap dvdd avss decap

* comparator outputs into the controller's input buffer and its twin
xcmp_buf cmp cmpp dvdd avss sg13g2_buf_1
xcmpn_load cmpn_load cmpn dvdd avss sg13g2_buf_1

* the output latch has a metastable operating point; start it in a stable state
.ic v(cmpp)=0

.tran 1n 3u 0 20n

.control
set num_threads=1
run
meas tran i_boot_p avg i(vsense_boot_p) from=2u to=3u
meas tran i_boot_n avg i(vsense_boot_n) from=2u to=3u
meas tran i_dac avg i(vsense_dac) from=2u to=3u
meas tran i_cmp avg i(vsense_cmp) from=2u to=3u
meas tran i_clk avg i(vsense_clk) from=2u to=3u
meas tran i_bias avg i(vsense_bias) from=2u to=3u
meas tran i_buf avg i(vsense_buf) from=2u to=3u
meas tran i_decap avg i(vsense_decap) from=2u to=3u
meas tran i_div avg i(vsense_div) from=2u to=3u
let bootstrap_ua = (i_boot_p + i_boot_n) * 1e6
let split_dac_ua = i_dac * 1e6
let comparator_ua = i_cmp * 1e6
let clockgen_ua = i_clk * 1e6
let bias_ua = i_bias * 1e6
let vm_buffer_ua = i_buf * 1e6
let decap_ua = i_decap * 1e6
let vm_divider_vref_ua = i_div * 1e6
let total_ua = bootstrap_ua + split_dac_ua + comparator_ua + clockgen_ua + bias_ua + vm_buffer_ua + decap_ua
echo bootstrap_ua = $&bootstrap_ua
echo split_dac_ua = $&split_dac_ua
echo comparator_ua = $&comparator_ua
echo clockgen_ua = $&clockgen_ua
echo bias_ua = $&bias_ua
echo vm_buffer_ua = $&vm_buffer_ua
echo decap_ua = $&decap_ua
echo vm_divider_vref_ua = $&vm_divider_vref_ua
echo total_ua = $&total_ua
.endc
.end
