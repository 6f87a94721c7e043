* sabsar static codes: eight dc levels and two beyond full scale, on transistors
.include converter.spice

* ready rises 59 clocks in; start follows half a frame later, so the
* first conversion comes after an idle frame with its bootstrap recharge
.param tready={59*tclk}
.param tconv={tready+14*tclk}
.param tframe={14*tclk}
.param vcm=0.5

xstart start digital_source vhigh={dvdd} delay={tready+7*tclk} width=1 period=2

* level k is set two clocks after the previous sampling instant
.param l0=-0.9375 l1=-0.669643 l2=-0.401786 l3=-0.133929 l4=0.133929
.param l5=0.401786 l6=0.669643 l7=0.9375 l8=1.05 l9=-1.05
vdiff diff 0 pwl(0 {l0}
+ {tconv+0*tframe+5*tclk} {l0} {tconv+0*tframe+5*tclk+1n} {l1}
+ {tconv+1*tframe+5*tclk} {l1} {tconv+1*tframe+5*tclk+1n} {l2}
+ {tconv+2*tframe+5*tclk} {l2} {tconv+2*tframe+5*tclk+1n} {l3}
+ {tconv+3*tframe+5*tclk} {l3} {tconv+3*tframe+5*tclk+1n} {l4}
+ {tconv+4*tframe+5*tclk} {l4} {tconv+4*tframe+5*tclk+1n} {l5}
+ {tconv+5*tframe+5*tclk} {l5} {tconv+5*tframe+5*tclk+1n} {l6}
+ {tconv+6*tframe+5*tclk} {l6} {tconv+6*tframe+5*tclk+1n} {l7}
+ {tconv+7*tframe+5*tclk} {l7} {tconv+7*tframe+5*tclk+1n} {l8}
+ {tconv+8*tframe+5*tclk} {l8} {tconv+8*tframe+5*tclk+1n} {l9})
evinp vinp_source 0 vol='vcm+v(diff)/2'
evinn vinn_source 0 vol='vcm-v(diff)/2'
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50
* pd is released with reset: at slow_cold the operating point converges
* only with the analog blocks powered down
vpd pd_source 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
rpd pd_source pd 50

.tran 0.1n {tconv+10*tframe+tclk} 0 0.1n

.control
set num_threads=1
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 ready diff vref xsupplies.vref_source xadc.xcore.clkc
+ v.xsupplies.vavdd#branch v.xsupplies.vdvdd#branch v.xsupplies.vvref#branch
run
let code = v(dout0)+2*v(dout1)+4*v(dout2)+8*v(dout3)+16*v(dout4)+32*v(dout5)+64*v(dout6)+128*v(dout7)+256*v(dout8)+512*v(dout9)
meas tran ready_time when v(ready)=0.5 rise=1
let clock = 1/70e6
let first = 73*clock
echo levels_expected = 10
let when = first + 0*14*clock + 3*clock
meas tran level0 find v(diff) at=$&when
let when = first + 1*14*clock + 0.5*clock
meas tran code0 find code at=$&when
let when = first + 1*14*clock + 3*clock
meas tran level1 find v(diff) at=$&when
let when = first + 2*14*clock + 0.5*clock
meas tran code1 find code at=$&when
let when = first + 2*14*clock + 3*clock
meas tran level2 find v(diff) at=$&when
let when = first + 3*14*clock + 0.5*clock
meas tran code2 find code at=$&when
let when = first + 3*14*clock + 3*clock
meas tran level3 find v(diff) at=$&when
let when = first + 4*14*clock + 0.5*clock
meas tran code3 find code at=$&when
let when = first + 4*14*clock + 3*clock
meas tran level4 find v(diff) at=$&when
let when = first + 5*14*clock + 0.5*clock
meas tran code4 find code at=$&when
let when = first + 5*14*clock + 3*clock
meas tran level5 find v(diff) at=$&when
let when = first + 6*14*clock + 0.5*clock
meas tran code5 find code at=$&when
let when = first + 6*14*clock + 3*clock
meas tran level6 find v(diff) at=$&when
let when = first + 7*14*clock + 0.5*clock
meas tran code6 find code at=$&when
let when = first + 7*14*clock + 3*clock
meas tran level7 find v(diff) at=$&when
let when = first + 8*14*clock + 0.5*clock
meas tran code7 find code at=$&when
let when = first + 8*14*clock + 3*clock
meas tran level8 find v(diff) at=$&when
let when = first + 9*14*clock + 0.5*clock
meas tran code8 find code at=$&when
let when = first + 9*14*clock + 3*clock
meas tran level9 find v(diff) at=$&when
let when = first + 10*14*clock + 0.5*clock
meas tran code9 find code at=$&when

* supply and reference currents over the ten conversions
let record_end = first + 10*14*clock
meas tran iavdd avg i(v.xsupplies.vavdd) from=$&first to=$&record_end
meas tran idvdd avg i(v.xsupplies.vdvdd) from=$&first to=$&record_end
meas tran ivref avg i(v.xsupplies.vvref) from=$&first to=$&record_end
let avdd_current_ua = -iavdd * 1e6
let dvdd_current_ua = -idvdd * 1e6
let vref_current_ua = -ivref * 1e6
echo avdd_current_ua = $&avdd_current_ua
echo dvdd_current_ua = $&dvdd_current_ua
echo vref_current_ua = $&vref_current_ua

* vref at every decision edge, against the board's reference
meas tran vref_board find v(xsupplies.vref_source) at=1n
let start = first + 3*clock
meas tran clkc_first when v(xadc.xcore.clkc)=0.6 rise=1 td=$&start
let clkc_delay = clkc_first - (first + 4*clock)
let vref_worst = 0
let frame = 0
while frame < 10
  let cycle = 4
  while cycle < 14
    let when = first + frame*14*clock + cycle*clock + clkc_delay
    meas tran vref_edge find v(vref) at=$&when
    let error = abs(vref_edge - vref_board)
    if error > vref_worst
      let vref_worst = error
    end
    let cycle = cycle + 1
  end
  let frame = frame + 1
end
let vref_error_mv = vref_worst * 1000
let vref_error_lsb = 256 * vref_worst / vref_board
echo vref_error_mv = $&vref_error_mv
echo vref_error_lsb = $&vref_error_lsb
.endc
.end
