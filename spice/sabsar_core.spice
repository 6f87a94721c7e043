* sabsar analog core

.subckt sabsar_core avdd dvdd avss vref vinp vinn pd clk sample comp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmpp cmpn

* input sampling
xboot_p avdd avss s_in vinp vgp bootstrap
xboot_n avdd avss s_in vinn vgn bootstrap

* array
xdac avdd avss vref vm vinp vinn vgp vgn topp topn s_top s_in pd
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 split_dac

* comparator: topn on the positive input, so cmpp high means vinp above vinn
xcmp avdd avss clkc topn topp cmpp cmpn comparator
xclk avdd avss clk comp_en sample clkc s_top s_in clockgen

* mid level
xbias avdd avss pd ibias bias
xdiv vref avss pd vmr vm_divider
xbuf avdd avss pd ibias vmr vm vm vm_buffer
xdecap vref vm avdd dvdd avss decap

* estimated wire loads between blocks
xw_s_top s_top avss cparasitic c=30f
xw_s_in s_in avss cparasitic c=30f
xw_clkc clkc avss cparasitic c=15f
xw_vm vm avss cparasitic c=50f
xw_vref vref avss cparasitic c=50f
xw_vgp vgp avss cparasitic c=10f
xw_vgn vgn avss cparasitic c=10f
.ends sabsar_core
