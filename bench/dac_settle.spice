* dac_settle: split_dac settling, tracking, x-node range and bootstrap stress
.include fixture.spice

xsupplies avdd dvdd vref avss board_supplies

* vm from a source of a few ohms, about what the decoupled buffer presents
vvm vm_source 0 {vref/2}
rvm vm_source vm 3

.param vcm=0.5
.param duty=0.5
.param tclk={1/70meg}

* the dac settles in the clock's low half, so a longer high half shortens the 5.5 ns budget
.param settle={5.5n+(0.5-duty)*tclk}

* input about vcm: +1 V for the reference sample, a full-scale step before the 3 T track,
* +-0.754 V for the x-node range, then a full-scale ramp and 1.1 V on the p side
vinp_source vinp_board 0 pwl(0n {vcm+0.5} 99n {vcm+0.5} 99.1n {vcm-0.5} 120n {vcm-0.5} 120.1n {vcm+0.5}
+ 176n {vcm+0.5} 176.1n {vcm+0.377} 224n {vcm+0.377} 224.1n {vcm-0.377} 272n {vcm-0.377} 272.1n {vcm-0.5}
+ 276n {vcm-0.5} 326n {vcm+0.5} 328n 1.1)
rinp vinp_board vinp 50
vinn_source vinn_board 0 pwl(0n {vcm-0.5} 99n {vcm-0.5} 99.1n {vcm+0.5} 120n {vcm+0.5} 120.1n {vcm-0.5}
+ 176n {vcm-0.5} 176.1n {vcm-0.377} 224n {vcm-0.377} 224.1n {vcm+0.377} 272n {vcm+0.377} 272.1n {vcm+0.5}
+ 276n {vcm+0.5} 326n {vcm-0.5})
rinn vinn_board vinn 50

* s_top and s_in at avdd level as from clockgen, up and dn at dvdd level as from the
* controller's buffers, all through 50 ohm with 100 ps edges:
* reference sample at 60 ns; up8 at 71 ns and back at 85 ns (msb 4 cu legs); -1 V sampled
* at 108 ns and its code set; track of 3 T from 122 ns; conversions of +0.754 V
* from 196 ns and -0.754 V from 244 ns; input ramp from 276 ns; 1.1 V through hold and track
vs_top s_top_source 0 pwl(0n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 108n {vdd} 108.1n 0 122n 0 122.1n {vdd} 164.9n {vdd} 165n 0 178n 0 178.1n {vdd} 193n {vdd} 193.1n 0 226n 0 226.1n {vdd} 241n {vdd} 241.1n 0 274n 0 274.1n {vdd} 340n {vdd} 340.1n 0)
rs_top s_top_source s_top 50
vs_in s_in_source 0 pwl(0n 0 1n 0 1.1n {vdd} 60.3n {vdd} 60.4n 0 100n 0 100.1n {vdd} 108.3n {vdd} 108.4n 0 122n 0 122.1n {vdd} 165.2n {vdd} 165.3n 0 178n 0 178.1n {vdd} 193.3n {vdd} 193.4n 0 226n 0 226.1n {vdd} 241.3n {vdd} 241.4n 0 274n 0 274.1n {vdd} 340.3n {vdd} 340.4n 0 352n 0 352.1n {vdd})
rs_in s_in_source s_in 50
vup8 up8_source 0 pwl(0n 0 71n 0 71.1n {dvdd} 85n {dvdd} 85.1n 0 196n 0 196.1n {dvdd} 226n {dvdd} 226.1n 0)
rup8 up8_source up8 50
vup7 up7_source 0 pwl(0n 0 199n 0 199.1n {dvdd} 226n {dvdd} 226.1n 0)
rup7 up7_source up7 50
vup6 up6_source 0 pwl(0n 0 202n 0 202.1n {dvdd} 226n {dvdd} 226.1n 0)
rup6 up6_source up6 50
vup5 up5_source 0 pwl(0n 0 253n 0 253.1n {dvdd} 274n {dvdd} 274.1n 0)
rup5 up5_source up5 50
vup4 up4_source 0 pwl(0n 0 256n 0 256.1n {dvdd} 274n {dvdd} 274.1n 0)
rup4 up4_source up4 50
vup3 up3_source 0 pwl(0n 0 259n 0 259.1n {dvdd} 274n {dvdd} 274.1n 0)
rup3 up3_source up3 50
vup2 up2_source 0 pwl(0n 0 262n 0 262.1n {dvdd} 274n {dvdd} 274.1n 0)
rup2 up2_source up2 50
vup1 up1_source 0 pwl(0n 0 265n 0 265.1n {dvdd} 274n {dvdd} 274.1n 0)
rup1 up1_source up1 50
vup0 up0_source 0 pwl(0n 0 220n 0 220.1n {dvdd} 226n {dvdd} 226.1n 0)
rup0 up0_source up0 50
vdn8 dn8_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 244n 0 244.1n {dvdd} 274n {dvdd} 274.1n 0)
rdn8 dn8_source dn8 50
vdn7 dn7_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 247n 0 247.1n {dvdd} 274n {dvdd} 274.1n 0)
rdn7 dn7_source dn7 50
vdn6 dn6_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 250n 0 250.1n {dvdd} 274n {dvdd} 274.1n 0)
rdn6 dn6_source dn6 50
vdn5 dn5_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 205n 0 205.1n {dvdd} 226n {dvdd} 226.1n 0)
rdn5 dn5_source dn5 50
vdn4 dn4_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 208n 0 208.1n {dvdd} 226n {dvdd} 226.1n 0)
rdn4 dn4_source dn4 50
vdn3 dn3_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 211n 0 211.1n {dvdd} 226n {dvdd} 226.1n 0)
rdn3 dn3_source dn3 50
vdn2 dn2_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 214n 0 214.1n {dvdd} 226n {dvdd} 226.1n 0)
rdn2 dn2_source dn2 50
vdn1 dn1_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 217n 0 217.1n {dvdd} 226n {dvdd} 226.1n 0)
rdn1 dn1_source dn1 50
vdn0 dn0_source 0 pwl(0n 0 110n 0 110.1n {dvdd} 121n {dvdd} 121.1n 0 268n 0 268.1n {dvdd} 274n {dvdd} 274.1n 0)
rdn0 dn0_source dn0 50

vlow low 0 0
rpd low pd 50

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

.tran 0.2n 362n

* reference sample after 59 ns of tracking
.meas tran top_reference find par('v(topp)-v(topn)') at=70n

* msb 4 cu legs, vref on p and vss on n, then vm on both; settle after the control edge
* against the value 13.8 ns after it
.meas tran start_p find v(topp) at=70.9n
.meas tran start_n find v(topn) at=70.9n
.meas tran up_early_p find v(topp) at={71.05n+settle}
.meas tran up_early_n find v(topn) at={71.05n+settle}
.meas tran up_final_p find v(topp) at=84.9n
.meas tran up_final_n find v(topn) at=84.9n
.meas tran vm_early_p find v(topp) at={85.05n+settle}
.meas tran vm_early_n find v(topn) at={85.05n+settle}
.meas tran vm_final_p find v(topp) at=98.9n
.meas tran vm_final_n find v(topn) at=98.9n
.meas tran top_lsb param='abs(up_final_p-up_final_n-start_p+start_n)/256'
.meas tran settle_error_lsb param='max(max(abs(up_early_p-up_final_p),abs(up_early_n-up_final_n)),
+ max(abs(vm_early_p-vm_final_p),abs(vm_early_n-vm_final_n)))/top_lsb'

* same +1 V input sampled after 3 T of tracking
.meas tran top_three_t find par('v(topp)-v(topn)') at=175n
.meas tran track_error_lsb param='abs(top_three_t-top_reference)/(abs(top_reference)/512)'

* x nodes while the +-0.754 V codes are stepped, up to the reset that starts the next track
.meas tran x1p_low_plus min v(xdac.x1p) from=193n to=225.9n
.meas tran x1n_low_plus min v(xdac.x1n) from=193n to=225.9n
.meas tran x2p_low_plus min v(xdac.x2p) from=193n to=225.9n
.meas tran x2n_low_plus min v(xdac.x2n) from=193n to=225.9n
.meas tran x1p_low_minus min v(xdac.x1p) from=241n to=273.9n
.meas tran x1n_low_minus min v(xdac.x1n) from=241n to=273.9n
.meas tran x2p_low_minus min v(xdac.x2p) from=241n to=273.9n
.meas tran x2n_low_minus min v(xdac.x2n) from=241n to=273.9n
.meas tran x1p_high_plus max v(xdac.x1p) from=193n to=225.9n
.meas tran x1n_high_plus max v(xdac.x1n) from=193n to=225.9n
.meas tran x2p_high_plus max v(xdac.x2p) from=193n to=225.9n
.meas tran x2n_high_plus max v(xdac.x2n) from=193n to=225.9n
.meas tran x1p_high_minus max v(xdac.x1p) from=241n to=273.9n
.meas tran x1n_high_minus max v(xdac.x1n) from=241n to=273.9n
.meas tran x2p_high_minus max v(xdac.x2p) from=241n to=273.9n
.meas tran x2n_high_minus max v(xdac.x2n) from=241n to=273.9n
.meas tran x_low_v param='min(min(min(min(x1p_low_plus,x1n_low_plus),x2p_low_plus),x2n_low_plus),min(min(min(x1p_low_minus,x1n_low_minus),x2p_low_minus),x2n_low_minus))'
.meas tran x_high_v param='max(max(max(max(x1p_high_plus,x1n_high_plus),x2p_high_plus),x2n_high_plus),max(max(max(x1p_high_minus,x1n_high_minus),x2p_high_minus),x2n_high_minus))'

* input switch gate drive over the ramp
.meas tran vgs_p_min min par('v(vgp)-v(vinp)') from=278n to=326n
.meas tran vgs_n_min min par('v(vgn)-v(vinn)') from=278n to=326n
.meas tran supply find par('v(avdd)-v(avss)') at=300n
.meas tran vgs_min_ratio param='min(vgs_p_min,vgs_n_min)/supply'

* bootstrap p: every terminal pair of its devices with 1.1 V input, through hold and track
.meas tran stress_s_in_avdd max par('abs(v(s_in)-v(avdd))') from=328n to=362n
.meas tran stress_s_in_sb max par('abs(v(s_in)-v(xboot_p.sb))') from=328n to=362n
.meas tran stress_sb_avdd max par('abs(v(xboot_p.sb)-v(avdd))') from=328n to=362n
.meas tran stress_s_in_avss max par('abs(v(s_in)-v(avss))') from=328n to=362n
.meas tran stress_sb_avss max par('abs(v(xboot_p.sb)-v(avss))') from=328n to=362n
.meas tran stress_vgate_ct max par('abs(v(vgp)-v(xboot_p.ct))') from=328n to=362n
.meas tran stress_vgate_avdd max par('abs(v(vgp)-v(avdd))') from=328n to=362n
.meas tran stress_avdd_ct max par('abs(v(avdd)-v(xboot_p.ct))') from=328n to=362n
.meas tran stress_sb_cb max par('abs(v(xboot_p.sb)-v(xboot_p.cb))') from=328n to=362n
.meas tran stress_cb_avss max par('abs(v(xboot_p.cb)-v(avss))') from=328n to=362n
.meas tran stress_nx_ct max par('abs(v(xboot_p.nx)-v(xboot_p.ct))') from=328n to=362n
.meas tran stress_nx_vgate max par('abs(v(xboot_p.nx)-v(vgp))') from=328n to=362n
.meas tran stress_s_in_cb max par('abs(v(s_in)-v(xboot_p.cb))') from=328n to=362n
.meas tran stress_s_in_nx max par('abs(v(s_in)-v(xboot_p.nx))') from=328n to=362n
.meas tran stress_nx_cb max par('abs(v(xboot_p.nx)-v(xboot_p.cb))') from=328n to=362n
.meas tran stress_vgate_cb max par('abs(v(vgp)-v(xboot_p.cb))') from=328n to=362n
.meas tran stress_vgate_vin max par('abs(v(vgp)-v(vinp))') from=328n to=362n
.meas tran stress_cb_vin max par('abs(v(xboot_p.cb)-v(vinp))') from=328n to=362n
.meas tran stress_avdd_pull max par('abs(v(avdd)-v(xboot_p.pull))') from=328n to=362n
.meas tran stress_vgate_pull max par('abs(v(vgp)-v(xboot_p.pull))') from=328n to=362n
.meas tran stress_sb_pull max par('abs(v(xboot_p.sb)-v(xboot_p.pull))') from=328n to=362n
.meas tran stress_pull_avss max par('abs(v(xboot_p.pull)-v(avss))') from=328n to=362n
.meas tran stress_group1 param='max(max(max(max(max(stress_s_in_avdd,stress_s_in_sb),stress_sb_avdd),stress_s_in_avss),stress_sb_avss),stress_vgate_ct)'
.meas tran stress_group2 param='max(max(max(max(max(stress_vgate_avdd,stress_avdd_ct),stress_sb_cb),stress_cb_avss),stress_nx_ct),stress_nx_vgate)'
.meas tran stress_group3 param='max(max(max(max(max(stress_s_in_cb,stress_s_in_nx),stress_nx_cb),stress_vgate_cb),stress_vgate_vin),stress_cb_vin)'
.meas tran stress_group4 param='max(max(max(stress_avdd_pull,stress_vgate_pull),stress_sb_pull),stress_pull_avss)'
.meas tran boot_stress_v param='max(max(max(stress_group1,stress_group2),stress_group3),stress_group4)'

.end
