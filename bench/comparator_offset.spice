* comparator offset: a slow differential ramp through zero, one decision a clock
.include fixture.spice

.param period=14.2857n
.param tfirst=2n
.param vcm=0.5
.param center=0
.param span=50m
.param decisions=50

xsupply avdd dvdd vref avss board_supplies

* clock and sampling phases as in the converter
xclk clk digital_source vhigh={dvdd} delay={tfirst} width={period/2-100p} period={period}
xen comp_en digital_source vhigh={dvdd} delay=0 width=1 period=2
xsample sample digital_source vhigh={dvdd} delay=0.5n width=1 period=2
xclockgen avdd avss clk comp_en sample clkc s_top s_in clockgen
xcwire_clkc clkc avss cparasitic c=5f
xcload_top s_top avss cparasitic c=60f
xcload_in s_in avss cparasitic c=80f

* four decisions well below the ramp, then the ramp from center-span/2 to center+span/2, through the
* dac's source network; the comparator keeps a trace of its last decisions, so every pass starts from the
* same side
.param ramp_start={tfirst+4*period}
.param low={center-span/2-20m}
vinp src_p 0 pwl(0 {vcm+low/2} {ramp_start-13n} {vcm+low/2} {ramp_start-12.9n} {vcm+center/2-span/4}
+ {ramp_start} {vcm+center/2-span/4}
+ {ramp_start+decisions*period} {vcm+center/2+span/4})
vinn src_n 0 pwl(0 {vcm-low/2} {ramp_start-13n} {vcm-low/2} {ramp_start-12.9n} {vcm-center/2+span/4}
+ {ramp_start} {vcm-center/2+span/4}
+ {ramp_start+decisions*period} {vcm-center/2-span/4})
rsrc_p src_p inp 2k
rsrc_n src_n inn 2k
xctop_p inp avss cap_cmim w=30.4u l=30.4u
xctop_n inn avss cap_cmim w=30.4u l=30.4u

xcmp avdd avss clkc inp inn outp outn comp_en comparator

xbuf_p cmp_p outp dvdd avss sg13g2_buf_1
xbuf_n cmp_n outn dvdd avss sg13g2_buf_1

.control
set num_threads=1
save clkc outp src_p src_n
let period = 14.2857e-9
let tfirst = 2e-9
let after_first = tfirst + 3.8*period

* coarse ramp, 1 mV a decision over +-25 mV, then 0.05 mV a decision over 2.4 mV about its trip point
let pass = 0
while pass < 2
  if pass = 1
    alterparam center = $&trip_coarse
    alterparam span = 2.4m
    alterparam decisions = 48
    reset
  end
  tran 0.5n 0.8u 0 0.2n

  * a positive decision before the ramp voids the pass
  meas tran first_outp find v(outp) at=$&after_first
  if first_outp > 0.6
    echo offset_mv = below_ramp
  end

  * the decision that first goes positive, and the input at its clock edge
  meas tran first_clkc when v(clkc)=0.6 rise=1
  meas tran flip_time when v(outp)=0.6 rise=1 td=$&after_first
  let edge = floor((flip_time - first_clkc) / period)
  let edge_time = first_clkc + edge*period
  let input_difference = v(src_p) - v(src_n)
  meas tran trip find input_difference at=$&edge_time
  let trip_coarse = trip - 0.5m
  let pass = pass + 1
end

let offset_mv = trip * 1000
let offset_abs_mv = abs(offset_mv)
echo trip_edge = $&edge
echo offset_mv = $&offset_mv
echo offset_abs_mv = $&offset_abs_mv
quit
.endc
.end
