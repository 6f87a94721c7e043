* sabsar analog core

.subckt sabsar_core avdd dvdd avss vref vinp vinn pd clk sample comp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmpp cmpn

* input sampling
xboot_p avdd avss s_in vinp vgp bootstrap
xboot_n avdd avss s_in vinn vgn bootstrap

* array
xdrive avdd avss s_in pd
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 s_in_b tie
+ vm_gate8 vm_gate7 vm_gate6 vm_gate5 vm_gate4 vm_gate3 vm_gate2 vm_gate1 vm_gate0
+ up_ref_b8 up_ref_b7 up_ref_b6 up_ref_b5 up_ref_b4 up_ref_b3 up_ref_b2 up_ref_b1 up_ref_b0
+ dn_ref_b8 dn_ref_b7 dn_ref_b6 dn_ref_b5 dn_ref_b4 dn_ref_b3 dn_ref_b2 dn_ref_b1 dn_ref_b0
+ up_vss8 up_vss7 up_vss6 up_vss5 up_vss4 up_vss3 up_vss2 up_vss1 up_vss0
+ dn_vss8 dn_vss7 dn_vss6 dn_vss5 dn_vss4 dn_vss3 dn_vss2 dn_vss1 dn_vss0
+ dac_drive
xdac avdd avss vref vm vinp vinn vgp vgn topp topn s_top s_in_b tie
+ vm_gate8 vm_gate7 vm_gate6 vm_gate5 vm_gate4 vm_gate3 vm_gate2 vm_gate1 vm_gate0
+ up_ref_b8 up_ref_b7 up_ref_b6 up_ref_b5 up_ref_b4 up_ref_b3 up_ref_b2 up_ref_b1 up_ref_b0
+ dn_ref_b8 dn_ref_b7 dn_ref_b6 dn_ref_b5 dn_ref_b4 dn_ref_b3 dn_ref_b2 dn_ref_b1 dn_ref_b0
+ up_vss8 up_vss7 up_vss6 up_vss5 up_vss4 up_vss3 up_vss2 up_vss1 up_vss0
+ dn_vss8 dn_vss7 dn_vss6 dn_vss5 dn_vss4 dn_vss3 dn_vss2 dn_vss1 dn_vss0
+ split_dac

* comparator: topn on the positive input, so cmpp high means vinp above vinn
xcmp avdd avss clkc topn topp cmpp cmpn comp_en comparator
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
