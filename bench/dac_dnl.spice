* dac_dnl: split_dac weights and mid-scale carry after sampling +0.6 V
.include fixture.spice

xsupplies avdd dvdd vref avss board_supplies

* vm from a source of a few ohms, about what the decoupled buffer presents
vvm vm_source 0 {vref/2}
rvm vm_source vm 3

* input, +0.6 V differential about 0.5 V
vinp_source vinp_board 0 0.8
rinp vinp_board vinp 50
vinn_source vinn_board 0 0.2
rinn vinn_board vinn 50

* s_top starts high so that the top nodes are defined at the operating point; the array tracks for
* three clocks as in the converter, since at slow_cold 13 ns left the top nodes 2.8 mV short of settled
.param release=43n
vs_top s_top_source 0 pulse({vdd} 0 {release} 100p 100p 1u 2u)
rs_top s_top_source s_top 50
xs_in s_in digital_source vhigh={vdd} delay=1n width={release-0.8n} period=1u
vlow low 0 0
rpd low pd 50

* up8 alone and back to vm, then up0 to up7 added one at a time, then the mid-scale carry 69 ns after
* the release:
* up8 rises while up7 to up0 fall
xup8 up8 digital_source vhigh={vdd} delay={release+10n} width=7n period=59n pulses=2
xup7 up7 digital_source vhigh={vdd} delay={release+63n} width=5.9n period=1u
xup6 up6 digital_source vhigh={vdd} delay={release+57n} width=11.9n period=1u
xup5 up5 digital_source vhigh={vdd} delay={release+51n} width=17.9n period=1u
xup4 up4 digital_source vhigh={vdd} delay={release+45n} width=23.9n period=1u
xup3 up3 digital_source vhigh={vdd} delay={release+39n} width=29.9n period=1u
xup2 up2 digital_source vhigh={vdd} delay={release+34n} width=34.9n period=1u
xup1 up1 digital_source vhigh={vdd} delay={release+29n} width=39.9n period=1u
xup0 up0 digital_source vhigh={vdd} delay={release+24n} width=44.9n period=1u
rdn8 low dn8 50
rdn7 low dn7 50
rdn6 low dn6 50
rdn5 low dn5 50
rdn4 low dn4 50
rdn3 low dn3 50
rdn2 low dn2 50
rdn1 low dn1 50
rdn0 low dn0 50

xboot_p avdd avss s_in vinp vgp bootstrap
xboot_n avdd avss s_in vinn vgn bootstrap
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

* comparator input, estimate
xcomp_p topp avss cparasitic c=10f
xcomp_n topn avss cparasitic c=10f

.tran 0.2n {release+76n}

* differential top voltage at the end of each state
.meas tran top_track find par('v(topp)-v(topn)') at={release-0.1n}
.meas tran vin_sampled find par('v(vinp)-v(vinn)') at={release-0.1n}
.meas tran top_hold find par('v(topp)-v(topn)') at={release+9.8n}
.meas tran level8 find par('v(topp)-v(topn)') at={release+16.9n}
.meas tran level_return find par('v(topp)-v(topn)') at={release+23.8n}
.meas tran level0 find par('v(topp)-v(topn)') at={release+28.8n}
.meas tran level1 find par('v(topp)-v(topn)') at={release+33.8n}
.meas tran level2 find par('v(topp)-v(topn)') at={release+38.8n}
.meas tran level3 find par('v(topp)-v(topn)') at={release+44.8n}
.meas tran level4 find par('v(topp)-v(topn)') at={release+50.8n}
.meas tran level5 find par('v(topp)-v(topn)') at={release+56.8n}
.meas tran level6 find par('v(topp)-v(topn)') at={release+62.8n}
.meas tran level7 find par('v(topp)-v(topn)') at={release+68.8n}
.meas tran level_carry find par('v(topp)-v(topn)') at={release+75.8n}

.meas tran win param='top_hold-top_track'
.meas tran w8 param='level8-top_hold'
.meas tran w0 param='level0-level_return'
.meas tran w1 param='level1-level0'
.meas tran w2 param='level2-level1'
.meas tran w3 param='level3-level2'
.meas tran w4 param='level4-level3'
.meas tran w5 param='level5-level4'
.meas tran w6 param='level6-level5'
.meas tran w7 param='level7-level6'
.meas tran carry_mid param='level_carry-level7'

.end
