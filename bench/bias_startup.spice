bias start-up from a supply ramp and power-down release
.include fixture.spice

* supply ramp from zero with pd high, pd released at 300 ns
vavdd avdd_board 0 pwl(0 0 100n {vdd})
xavdd avdd avdd_board bond_wire
xavss avss 0 bond_wire
vpd pd_source 0 pwl(0 0 100n {dvdd} 300n {dvdd} 300.1n 0)
rpd pd_source pd 50

xbias avdd avss pd ibias_sink bias
vsense ibias ibias_sink 0

* load is the vm buffer as a follower
vinp inp_source 0 {vref/2}
rinp inp_source inp 50
xbuffer avdd avss pd ibias inp vm vm vm_buffer
rdac vm dac 300
cdac dac avss 8p

.control
set num_threads=1
tran 1n 2u
let pd_half = vecmax(v(pd_source))/2
meas tran pd_fall when v(pd)=$&pd_half fall=1
meas tran ibias_final avg i(vsense) from=1.9u to=2u

* last instant outside 5% of the final value
let outside = abs(i(vsense) - ibias_final) gt 0.05*abs(ibias_final)
let last_outside = vecmax(outside*time)
let start_us = (last_outside - pd_fall)/1u
let ibias_ua = ibias_final/1u
echo "ibias_ua = $&ibias_ua"
echo "start_us = $&start_us"
.endc
.end
