* sabsar wake: power-down released at a known time, near full-scale dc input
.include converter.spice

* pd falls between clock edges 40 and 41; the release is resynchronised on
* two edges, then 56 clocks of wake, so ready and the first conversion
* start at edge 98
.param tpd={40.5*tclk}
.param tframe={14*tclk}
.param vcm=0.49
.param level=0.93

* start allows one conversion, then idle frames, then one more conversion
* after an idle frame like the first, whose vm is the settled reference
.param tready={98*tclk}
vstart start_source 0 pwl(0 0 10n 0 10.1n {dvdd}
+ {tready+7*tclk} {dvdd} {tready+7*tclk+100p} 0
+ {tready+3*tframe+7*tclk} 0 {tready+3*tframe+7*tclk+100p} {dvdd})
rstart start_source start 50
vpd pd_source 0 pwl(0 {dvdd} {tpd} {dvdd} {tpd+100p} 0)
rpd pd_source pd 50
evinp vinp_source 0 vol='vcm+level/2'
evinn vinn_source 0 vol='vcm-level/2'
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

.tran 0.2n {tready+5*tframe+tclk} 0 0.2n

.control
set num_threads=1
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 pd ready xadc.xcore.vm vinp_source vinn_source
run
let code = v(dout0)+2*v(dout1)+4*v(dout2)+8*v(dout3)+16*v(dout4)+32*v(dout5)+64*v(dout6)+128*v(dout7)+256*v(dout8)+512*v(dout9)
wrdata wake_waveform.txt v(pd) v(ready) v(xadc.xcore.vm) code
let clock = 1/70e6
meas tran pd_fall when v(pd)=0.5 fall=1
meas tran ready_rise when v(ready)=0.5 rise=1
let first_conversion_us = (ready_rise - pd_fall) * 1e6
echo first_conversion_us = $&first_conversion_us
* the first sampling instant is the end of the third track cycle
let when = ready_rise + 3*clock
meas tran vm_first find v(xadc.xcore.vm) at=$&when
let when = ready_rise + 4*14*clock + 3*clock
meas tran vm_settled find v(xadc.xcore.vm) at=$&when
let vm_error_lsb = abs(vm_first - vm_settled) / (2/1024)
echo vm_error_lsb = $&vm_error_lsb
echo levels_expected = 1
let when = ready_rise + 14*clock + 0.5*clock
meas tran code0 find code at=$&when
let input_difference = v(vinp_source) - v(vinn_source)
meas tran level0 find input_difference at=$&when
.endc
.end
