* sabsar power-down: pd lands while the array tracks, then the clock stops
.include converter.spice

* pd is released with reset and asserted again at edge 10.5, while the
* waiting controller holds sample high; twelve clock pulses, then none
.param tpd={10.5*tclk}
.param clock_pulses=12
.param vcm=0.5
.param level=0.9

xstart start digital_source vhigh=0 delay=0 width=1 period=2
vpd pd_source 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0 {tpd} 0 {tpd+100p} {dvdd})
rpd pd_source pd 50
evinp vinp_source 0 vol='vcm+level/2'
evinn vinn_source 0 vol='vcm-level/2'
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

* a 2 ns step cap stopped at fast_hot with 'timestep too small' 0.4 ns after the first clock fall
.tran 0.5n 4u 0 1n

.control
set num_threads=1
run
meas tran pd_rise when v(pd)=0.5 rise=1
let after = pd_rise + 1n
let settled = pd_rise + 200n
let input_current = abs(v(vinp_source) - v(vinp)) / 50
meas tran pd_input_peak max input_current from=$&after to=$&settled
let pd_input_ua = pd_input_peak * 1e6
echo pd_input_ua = $&pd_input_ua
meas tran pd_vgate_v find v(xadc.xcore.vgp) at=$&settled
meas tran iavdd avg i(v.xsupplies.vavdd) from=3u to=4u
meas tran ivref avg i(v.xsupplies.vvref) from=3u to=4u
let iavdd_ua = -iavdd * 1e6
let iref_ua = -ivref * 1e6
echo iavdd_ua = $&iavdd_ua
echo iref_ua = $&iref_ua
.endc
.end
