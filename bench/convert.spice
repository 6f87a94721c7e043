* sabsar: one dc level converted on transistors, the level a parameter
.include converter.spice

* ready rises 59 clocks in; start follows half a frame later, so the
* conversion comes after an idle frame with its bootstrap recharge
.param tready={59*tclk}
.param tconv={tready+14*tclk}
.param tframe={14*tclk}
.param vcm=0.5
.param level=0.133929

xstart start digital_source vhigh={dvdd} delay={tready+7*tclk} width=1 period=2
vdiff diff 0 {level}
evinp vinp_source 0 vol='vcm+v(diff)/2'
evinn vinn_source 0 vol='vcm-v(diff)/2'
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50
* pd is released with reset: at slow_cold the operating point converges
* only with the analog blocks powered down
vpd pd_source 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
rpd pd_source pd 50

.tran 0.2n {tconv+tframe+tclk} 0 0.2n

.control
set num_threads=1
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 diff
run
let code = v(dout0)+2*v(dout1)+4*v(dout2)+8*v(dout3)+16*v(dout4)+32*v(dout5)+64*v(dout6)+128*v(dout7)+256*v(dout8)+512*v(dout9)
let clock = 1/70e6
let first = 73*clock
echo levels_expected = 1
let when = first + 3*clock
meas tran level0 find v(diff) at=$&when
let when = first + 14*clock + 0.5*clock
meas tran code0 find code at=$&when
quit
.endc
.end
