* bootstrap_turn_off: input current at hold entry, device stress and tracking of the bootstrapped input switch
.include fixture.spice

xsupplies avdd dvdd vref avss board_supplies
vvm vm_source 0 {vref/2}
rvm vm_source vm 3

.param tclk={1/70meg}
.param period={5*tclk}
.param track={3*tclk}
.param tfirst=10n
.param lsb={2/1024}

* cycle k tracks from tfirst+k*period for 3 clocks; the input moves 10 ns into each hold:
* 0 V, 1 V (full-scale step up), 0 V (step down), 1.1 V, 0.55 V, 0.825 V and 0.275 V
.param hold_edit={tfirst+track+10n}
vin_source vin_board 0 pwl(0 0 {hold_edit} 0 {hold_edit+0.1n} 1.0
+ {hold_edit+period} 1.0 {hold_edit+period+0.1n} 0
+ {hold_edit+2*period} 0 {hold_edit+2*period+0.1n} 1.1
+ {hold_edit+3*period} 1.1 {hold_edit+3*period+0.1n} 0.55
+ {hold_edit+4*period} 0.55 {hold_edit+4*period+0.1n} 0.825
+ {hold_edit+5*period} 0.825 {hold_edit+5*period+0.1n} 0.275)
rin vin_board vin 50

* s_in as the clock generator gives it, 0.3 ns after s_top opens the top nodes
xs_in s_in digital_source vhigh={vdd} delay={tfirst} width={track} period={period} pulses=7
xw_s_in s_in avss cparasitic c=30f

xboot avdd avss s_in vin vgate bootstrap

* copy of one side's input legs and the top group they sample, top node held at vm
xleg8 plate8 vgate vin avss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xleg7 plate7 vgate vin avss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
xleg6 plate6 vgate vin avss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xlegs plates vgate vin avss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xcap8 vm plate8 cap_cmim w=20e-6 l=20e-6 m=1
xcap7 vm plate7 cap_cmim w=14.14e-6 l=14.14e-6 m=1
xcap6 vm plate6 cap_cmim w=10e-6 l=10e-6 m=1
xcaps vm plates cap_cmim w=10e-6 l=10e-6 m=1

* plate wiring and the off vss, vref and vm legs, about 8 fF a unit
xw_plate8 plate8 avss cparasitic c=32f
xw_plate7 plate7 avss cparasitic c=16f
xw_plate6 plate6 avss cparasitic c=8f
xw_plates plates avss cparasitic c=8f

.tran 0.1n {tfirst+7*period}

* input current in the 3 ns after each s_in fall: its instantaneous peak, which holds the
* input legs' charge injection through 50 ohm, and its largest mean over 1 ns windows
.param fall={tfirst+track+0.1n}
.meas tran peak_0 max par('abs(i(vin_source))') from={fall} to={fall+3n}
.meas tran peak_1 max par('abs(i(vin_source))') from={fall+period} to={fall+period+3n}
.meas tran peak_2 max par('abs(i(vin_source))') from={fall+2*period} to={fall+2*period+3n}
.meas tran peak_3 max par('abs(i(vin_source))') from={fall+3*period} to={fall+3*period+3n}
.meas tran peak_4 max par('abs(i(vin_source))') from={fall+4*period} to={fall+4*period+3n}
.meas tran peak_5 max par('abs(i(vin_source))') from={fall+5*period} to={fall+5*period+3n}
.meas tran peak_6 max par('abs(i(vin_source))') from={fall+6*period} to={fall+6*period+3n}
.meas tran mean_0_0 avg i(vin_source) from={fall} to={fall+1n}
.meas tran mean_0_1 avg i(vin_source) from={fall+1n} to={fall+2n}
.meas tran mean_0_2 avg i(vin_source) from={fall+2n} to={fall+3n}
.meas tran mean_1_0 avg i(vin_source) from={fall+period} to={fall+period+1n}
.meas tran mean_1_1 avg i(vin_source) from={fall+period+1n} to={fall+period+2n}
.meas tran mean_1_2 avg i(vin_source) from={fall+period+2n} to={fall+period+3n}
.meas tran mean_2_0 avg i(vin_source) from={fall+2*period} to={fall+2*period+1n}
.meas tran mean_2_1 avg i(vin_source) from={fall+2*period+1n} to={fall+2*period+2n}
.meas tran mean_2_2 avg i(vin_source) from={fall+2*period+2n} to={fall+2*period+3n}
.meas tran mean_3_0 avg i(vin_source) from={fall+3*period} to={fall+3*period+1n}
.meas tran mean_3_1 avg i(vin_source) from={fall+3*period+1n} to={fall+3*period+2n}
.meas tran mean_3_2 avg i(vin_source) from={fall+3*period+2n} to={fall+3*period+3n}
.meas tran mean_4_0 avg i(vin_source) from={fall+4*period} to={fall+4*period+1n}
.meas tran mean_4_1 avg i(vin_source) from={fall+4*period+1n} to={fall+4*period+2n}
.meas tran mean_4_2 avg i(vin_source) from={fall+4*period+2n} to={fall+4*period+3n}
.meas tran mean_5_0 avg i(vin_source) from={fall+5*period} to={fall+5*period+1n}
.meas tran mean_5_1 avg i(vin_source) from={fall+5*period+1n} to={fall+5*period+2n}
.meas tran mean_5_2 avg i(vin_source) from={fall+5*period+2n} to={fall+5*period+3n}
.meas tran mean_6_0 avg i(vin_source) from={fall+6*period} to={fall+6*period+1n}
.meas tran mean_6_1 avg i(vin_source) from={fall+6*period+1n} to={fall+6*period+2n}
.meas tran mean_6_2 avg i(vin_source) from={fall+6*period+2n} to={fall+6*period+3n}
.meas tran input_peak_ma param='1000*max(max(max(peak_0,peak_1),max(peak_2,peak_3)),max(max(peak_4,peak_5),peak_6))'
.meas tran turn_off_ua param='1e6*max(max(max(max(max(abs(mean_0_0),abs(mean_0_1)),abs(mean_0_2)),max(max(abs(mean_1_0),abs(mean_1_1)),abs(mean_1_2))),max(max(max(abs(mean_2_0),abs(mean_2_1)),abs(mean_2_2)),max(max(abs(mean_3_0),abs(mean_3_1)),abs(mean_3_2)))),max(max(max(max(abs(mean_4_0),abs(mean_4_1)),abs(mean_4_2)),max(max(abs(mean_5_0),abs(mean_5_1)),abs(mean_5_2))),max(max(abs(mean_6_0),abs(mean_6_1)),abs(mean_6_2))))'

* tracking: plates against the input as s_top opens, after the steps up and down
.param sample={tfirst+track-0.2n}
.meas tran up8 find par('v(vin)-v(plate8)') at={sample+period}
.meas tran up7 find par('v(vin)-v(plate7)') at={sample+period}
.meas tran up6 find par('v(vin)-v(plate6)') at={sample+period}
.meas tran ups find par('v(vin)-v(plates)') at={sample+period}
.meas tran down8 find par('v(plate8)-v(vin)') at={sample+2*period}
.meas tran down7 find par('v(plate7)-v(vin)') at={sample+2*period}
.meas tran down6 find par('v(plate6)-v(vin)') at={sample+2*period}
.meas tran downs find par('v(plates)-v(vin)') at={sample+2*period}
.meas tran track_error_lsb param='max(max(max(abs(up8),abs(up7)),max(abs(up6),abs(ups))),max(max(abs(down8),abs(down7)),max(abs(down6),abs(downs))))/lsb'

* largest vgs, vgd or vds of each bootstrap device over every cycle
.param settled={tfirst-2n}
.meas tran m1_v max par('max(max(abs(v(s_in)-v(avdd)),abs(v(s_in)-v(xboot.sb))),abs(v(xboot.sb)-v(avdd)))') from={settled}
.meas tran m2_v max par('max(max(abs(v(s_in)-v(avss)),abs(v(s_in)-v(xboot.sb))),abs(v(xboot.sb)-v(avss)))') from={settled}
.meas tran m3_v max par('max(max(abs(v(vgate)-v(xboot.ct)),abs(v(vgate)-v(avdd))),abs(v(avdd)-v(xboot.ct)))') from={settled}
.meas tran m4_v max par('max(max(abs(v(xboot.sb)-v(avss)),abs(v(xboot.sb)-v(xboot.cb))),abs(v(xboot.cb)-v(avss)))') from={settled}
.meas tran m5_v max par('max(max(abs(v(xboot.nx)-v(xboot.ct)),abs(v(xboot.nx)-v(vgate))),abs(v(vgate)-v(xboot.ct)))') from={settled}
.meas tran m7_v max par('max(max(abs(v(s_in)-v(xboot.cb)),abs(v(s_in)-v(xboot.nx))),abs(v(xboot.nx)-v(xboot.cb)))') from={settled}
.meas tran m8_v max par('max(max(abs(v(vgate)-v(xboot.cb)),abs(v(vgate)-v(xboot.nx))),abs(v(xboot.nx)-v(xboot.cb)))') from={settled}
.meas tran m9_v max par('max(max(abs(v(vgate)-v(vin)),abs(v(vgate)-v(xboot.cb))),abs(v(xboot.cb)-v(vin)))') from={settled}
.meas tran m10_v max par('max(max(abs(v(avdd)-v(xboot.pull)),abs(v(avdd)-v(vgate))),abs(v(vgate)-v(xboot.pull)))') from={settled}
.meas tran m11_v max par('max(max(abs(v(xboot.sbd)-v(avss)),abs(v(xboot.sbd)-v(xboot.pull))),abs(v(xboot.pull)-v(avss)))') from={settled}
.meas tran m12_v max par('max(max(abs(v(s_in)-v(avdd)),abs(v(s_in)-v(xboot.sbd))),abs(v(xboot.sbd)-v(avdd)))') from={settled}
.meas tran m13_v max par('max(max(abs(v(s_in)-v(avss)),abs(v(s_in)-v(xboot.sbd))),abs(v(xboot.sbd)-v(avss)))') from={settled}
.meas tran stress_v param='max(max(max(max(m1_v,m2_v),max(m3_v,m4_v)),max(max(m5_v,m7_v),max(m8_v,m9_v))),max(max(m10_v,m11_v),max(m12_v,m13_v)))'

.end
