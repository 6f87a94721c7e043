* sabsar dynamic: 32 back-to-back conversions of a -0.5 dBfs tone at 15/32 of 5 MS/s
.include converter.spice

* start is high from reset, so the record is the first 32 conversions
* after wake
.param tready={59*tclk}
.param tframe={14*tclk}
.param vcm=0.5
.param amplitude={10**(-0.5/20)}
.param ftone={15/32*5meg}

xstart start digital_source vhigh={dvdd} delay=10n width=1 period=2
* pd is released with reset: at slow_cold the operating point converges
* only with the analog blocks powered down
vpd pd_source 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
rpd pd_source pd 50
vdiff diff 0 sin(0 {amplitude} {ftone})
evinp vinp_source 0 vol='vcm+v(diff)/2'
evinn vinn_source 0 vol='vcm-v(diff)/2'
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

.tran 0.2n {tready+32*tframe+tclk} 0 0.2n

.control
set num_threads=1
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 avdd vref v.xsupplies.vavdd#branch
save xadc.xcore.clkc xadc.xcore.topn xadc.xcore.topp
run
let code = v(dout0)+2*v(dout1)+4*v(dout2)+8*v(dout3)+16*v(dout4)+32*v(dout5)+64*v(dout6)+128*v(dout7)+256*v(dout8)+512*v(dout9)
let clock = 1/70e6
let first = 59*clock
echo codes_expected = 32

* evaluate edges and the top-node difference for dynamic_post.py; wrdata writes every time point,
* so the difference goes out in place of both nodes, about 9 MB for the record
let top_difference = v(xadc.xcore.topn) - v(xadc.xcore.topp)
set wr_singlescale
set wr_vecnames
wrdata dynamic_waveform.txt v(xadc.xcore.clkc) top_difference
let record_start_ns = first * 1e9
echo record_start_ns = $&record_start_ns
let frame_ns = 14 * clock * 1e9
echo frame_ns = $&frame_ns

let when = first + 1*14*clock + 0.5*clock
meas tran code0 find code at=$&when
let when = first + 2*14*clock + 0.5*clock
meas tran code1 find code at=$&when
let when = first + 3*14*clock + 0.5*clock
meas tran code2 find code at=$&when
let when = first + 4*14*clock + 0.5*clock
meas tran code3 find code at=$&when
let when = first + 5*14*clock + 0.5*clock
meas tran code4 find code at=$&when
let when = first + 6*14*clock + 0.5*clock
meas tran code5 find code at=$&when
let when = first + 7*14*clock + 0.5*clock
meas tran code6 find code at=$&when
let when = first + 8*14*clock + 0.5*clock
meas tran code7 find code at=$&when
let when = first + 9*14*clock + 0.5*clock
meas tran code8 find code at=$&when
let when = first + 10*14*clock + 0.5*clock
meas tran code9 find code at=$&when
let when = first + 11*14*clock + 0.5*clock
meas tran code10 find code at=$&when
let when = first + 12*14*clock + 0.5*clock
meas tran code11 find code at=$&when
let when = first + 13*14*clock + 0.5*clock
meas tran code12 find code at=$&when
let when = first + 14*14*clock + 0.5*clock
meas tran code13 find code at=$&when
let when = first + 15*14*clock + 0.5*clock
meas tran code14 find code at=$&when
let when = first + 16*14*clock + 0.5*clock
meas tran code15 find code at=$&when
let when = first + 17*14*clock + 0.5*clock
meas tran code16 find code at=$&when
let when = first + 18*14*clock + 0.5*clock
meas tran code17 find code at=$&when
let when = first + 19*14*clock + 0.5*clock
meas tran code18 find code at=$&when
let when = first + 20*14*clock + 0.5*clock
meas tran code19 find code at=$&when
let when = first + 21*14*clock + 0.5*clock
meas tran code20 find code at=$&when
let when = first + 22*14*clock + 0.5*clock
meas tran code21 find code at=$&when
let when = first + 23*14*clock + 0.5*clock
meas tran code22 find code at=$&when
let when = first + 24*14*clock + 0.5*clock
meas tran code23 find code at=$&when
let when = first + 25*14*clock + 0.5*clock
meas tran code24 find code at=$&when
let when = first + 26*14*clock + 0.5*clock
meas tran code25 find code at=$&when
let when = first + 27*14*clock + 0.5*clock
meas tran code26 find code at=$&when
let when = first + 28*14*clock + 0.5*clock
meas tran code27 find code at=$&when
let when = first + 29*14*clock + 0.5*clock
meas tran code28 find code at=$&when
let when = first + 30*14*clock + 0.5*clock
meas tran code29 find code at=$&when
let when = first + 31*14*clock + 0.5*clock
meas tran code30 find code at=$&when
let when = first + 32*14*clock + 0.5*clock
meas tran code31 find code at=$&when
let record_end = first + 32*14*clock
meas tran iavdd avg i(v.xsupplies.vavdd) from=$&first to=$&record_end
meas tran avdd_mean avg v(avdd) from=$&first to=$&record_end
let analog_power_mw = -iavdd * avdd_mean * 1000
echo analog_power_mw = $&analog_power_mw
meas tran vref_high max v(vref) from=$&first to=$&record_end
meas tran vref_low min v(vref) from=$&first to=$&record_end
let vref_swing_lsb = (vref_high - vref_low) / (2/1024)
echo vref_swing_lsb = $&vref_swing_lsb
.endc
.end
