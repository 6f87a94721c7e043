vm buffer follower loop gain with bias, divider, decap and dac load
.include fixture.spice

xsupplies avdd dvdd vref avss board_supplies
xpd pd digital_source vhigh={vdd} delay=1 width=1 period=2

xbias avdd avss pd ibias bias
xdivider vref avss pd vmr vm_divider
xbuffer avdd avss pd ibias vmr inn vm vm_buffer
xdecap vref vm avdd dvdd avss decap

* dac load on vm, an estimate: six top nodes and the bottom-plate switches
rdac vm dac 300
cdac dac avss 8p

* follower loop broken at the inverting input
lbreak vm inn 1G
cinject inn inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let tail_vsd = v(avdd) - v(xbuffer.tail)
echo "tail_vsd = $&tail_vsd"

ac dec 50 10 1G
let loop = -v(vm)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
let gbw_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
