* sabsar model agreement: the eight static levels on transistors
.include ../bench/converter.spice

* stimulus as in the static bench, without the two levels beyond full scale
.param tready={59*tclk}
.param tconv={tready+14*tclk}
.param tframe={14*tclk}
.param vcm=0.5

xstart start digital_source vhigh={dvdd} delay={tready+7*tclk} width=1 period=2

.param l0=-0.9375 l1=-0.669643 l2=-0.401786 l3=-0.133929 l4=0.133929
.param l5=0.401786 l6=0.669643 l7=0.9375
vdiff diff 0 pwl(0 {l0}
+ {tconv+0*tframe+5*tclk} {l0} {tconv+0*tframe+5*tclk+1n} {l1}
+ {tconv+1*tframe+5*tclk} {l1} {tconv+1*tframe+5*tclk+1n} {l2}
+ {tconv+2*tframe+5*tclk} {l2} {tconv+2*tframe+5*tclk+1n} {l3}
+ {tconv+3*tframe+5*tclk} {l3} {tconv+3*tframe+5*tclk+1n} {l4}
+ {tconv+4*tframe+5*tclk} {l4} {tconv+4*tframe+5*tclk+1n} {l5}
+ {tconv+5*tframe+5*tclk} {l5} {tconv+5*tframe+5*tclk+1n} {l6}
+ {tconv+6*tframe+5*tclk} {l6} {tconv+6*tframe+5*tclk+1n} {l7})
evinp vinp_source 0 vol='vcm+v(diff)/2'
evinn vinn_source 0 vol='vcm-v(diff)/2'
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50
vpd pd_source 0 pwl(0 {dvdd} 20n {dvdd} 20.1n 0)
rpd pd_source pd 50

.tran 0.1n {tconv+8*tframe+tclk} 0 0.1n

.control
set num_threads=1
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 diff vref xsupplies.vref_source xadc.xcore.clkc
run
let code = v(dout0)+2*v(dout1)+4*v(dout2)+8*v(dout3)+16*v(dout4)+32*v(dout5)+64*v(dout6)+128*v(dout7)+256*v(dout8)+512*v(dout9)
let clock = 1/70e6
let first = 73*clock

* level at each sampling instant, code one frame later; a measure named
* like the vector it reads would overwrite that vector
echo levels_expected = 8
let frame = 0
while frame < 8
  let when = first + frame*14*clock + 3*clock
  meas tran level_now find v(diff) at=$&when
  let when = first + (frame + 1)*14*clock + 0.5*clock
  meas tran code_now find code at=$&when
  echo level$&frame = $&level_now
  echo code$&frame = $&code_now
  let frame = frame + 1
end

* vref against the board's at each decision edge, mean of the eight frames
meas tran vref_board find v(xsupplies.vref_source) at=1n
let start = first + 3*clock
meas tran clkc_first when v(xadc.xcore.clkc)=0.6 rise=1 td=$&start
let clkc_delay = clkc_first - (first + 4*clock)
let cycle = 4
while cycle < 14
  let total = 0
  let frame = 0
  while frame < 8
    let when = first + frame*14*clock + cycle*clock + clkc_delay
    meas tran vref_edge find v(vref) at=$&when
    let total = total + vref_edge - vref_board
    let frame = frame + 1
  end
  let mean = total/8
  echo vref_delta$&cycle = $&mean
  let cycle = cycle + 1
end
echo vref_board = $&vref_board
.endc
.end
