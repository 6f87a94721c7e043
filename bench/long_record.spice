* sabsar long record: 64 back-to-back conversions of a -0.5 dBfs tone at 31/64 of 5 MS/s
.include converter.spice

* start is high from reset, so the record is the first 64 conversions after wake
.param tready={59*tclk}
.param tframe={14*tclk}
.param vcm=0.5
.param amplitude={10**(-0.5/20)}
.param ftone={31/64*5meg}

xstart start digital_source vhigh={dvdd} delay=10n width=1 period=2
vpd pd_source 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
rpd pd_source pd 50
vdiff diff 0 sin(0 {amplitude} {ftone})
evinp vinp_source 0 vol='vcm+v(diff)/2'
evinn vinn_source 0 vol='vcm-v(diff)/2'
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

.tran 0.2n {tready+64*tframe+tclk} 0 0.2n

.control
set num_threads=1
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run
let code = v(dout0)+2*v(dout1)+4*v(dout2)+8*v(dout3)+16*v(dout4)+32*v(dout5)+64*v(dout6)+128*v(dout7)+256*v(dout8)+512*v(dout9)
let clock = 1/70e6
let first = 59*clock

* code of each conversion half a clock into the next frame
echo codes_expected = 64
let frame = 0
while frame < 64
  let when = first + (frame + 1)*14*clock + 0.5*clock
  meas tran code_now find code at=$&when
  echo code$&frame = $&code_now
  let frame = frame + 1
end
.endc
.end
