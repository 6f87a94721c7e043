* comparator kickback on the floating top nodes over a conversion, after a previous decision of either sign
.include fixture.spice

.param period=14.2857n
.param tfirst=2n
.param previous=1
.param pattern=1

* top-node lsb: 0.84 v of top difference a volt of input, times the 2 v / 1024 input lsb
.param lsb_top={0.84*2/1024}
.csparam lsb_top={lsb_top}
.csparam period={period}
.csparam tfirst={tfirst}
.csparam half={vdd/2}

xsupply avdd dvdd vref avss board_supplies
vvm vm_source 0 {vref/2}
rvm vm_source vm 3

* clock edge k at tfirst+k*period: release at 1, the previous conversion's last two decisions
* at 2 and 3, tracking from 4, release at 7, decisions of the conversion from 8
.param release_previous={tfirst+period}
.param track={tfirst+4*period}
.param release={tfirst+7*period}

* controller outputs 0.2 ns after their clock edge; comp_en low while tracking
xclk clk digital_source vhigh={dvdd} delay={tfirst} width={period/2-100p} period={period}
vsample sample_source 0 pwl(0 {dvdd} {release_previous+0.2n} {dvdd} {release_previous+0.3n} 0
+ {track+0.2n} 0 {track+0.3n} {dvdd} {release+0.2n} {dvdd} {release+0.3n} 0)
rsample sample_source sample 50
vcomp_en comp_en_source 0 pwl(0 0 {release_previous+period/2+0.2n} 0 {release_previous+period/2+0.3n} {dvdd}
+ {track-period/2+0.2n} {dvdd} {track-period/2+0.3n} 0
+ {release+period/2+0.2n} 0 {release+period/2+0.3n} {dvdd})
rcomp_en comp_en_source comp_en 50

xclockgen avdd avss clk comp_en sample clkc s_top s_in clockgen
xw_clkc clkc avss cparasitic c=15f
xcload_top s_top avss cparasitic c=60f
xcload_in s_in avss cparasitic c=80f

* top nodes of about 1.46 pf, most of it to the bottom plates
xtop_switch_p topp s_top vm avss sg13_lv_nmos w=6u l=0.5u ng=1 m=1
xtop_switch_n topn s_top vm avss sg13_lv_nmos w=6u l=0.5u ng=1 m=1
xplates_p topp plate_p cap_cmim w=25.8u l=25.8u
xplates_n topn plate_n cap_cmim w=25.8u l=25.8u
xground_p topp avss cap_cmim w=17.5u l=17.5u
xground_n topn avss cap_cmim w=17.5u l=17.5u

xcmp avdd avss clkc topn topp cmpp cmpn comp_en comparator
xbuf_p cmp_p cmpp dvdd avss sg13g2_buf_1
xbuf_n cmp_n cmpn dvdd avss sg13g2_buf_1

* top-node difference at each decision: 300 mV at the previous conversion's last two, of opposite
* signs and the last of sign previous, then large and alternating in this conversion. A volt of top
* difference moves each bottom plate by swing.
.param previous_difference=0.3
.param d1=0.3 d2=-0.12 d3=0.05 d4=-0.02 d5=8m d6=-3m d7=1m d8=-0.4m
.param swing={0.5*1.464/1.002}

* the plates step 0.3 ns after each decision edge and return to their released level for 0.5 ns
* before each evaluate edge, where the top difference holds only the comparator's own charge.
* With the steps on, the comparator's input capacitance, which follows its tail voltage, scales
* them. Measured against a comparator held in reset, that scaling reads about 0.3 LSB at typical
* and changes no decision.
.param after={period/2+0.3n}
.param window=1.5n

.subckt bottom_plate out side=1
.param base={vref/2}
.param last={side*swing*previous*previous_difference}
.param v1={side*swing*pattern*d1} v2={side*swing*pattern*d2} v3={side*swing*pattern*d3}
.param v4={side*swing*pattern*d4} v5={side*swing*pattern*d5} v6={side*swing*pattern*d6}
.param v7={side*swing*pattern*d7} v8={side*swing*pattern*d8}
vplate in 0 pwl(0 {base}
+ {release_previous+1.5n} {base} {release_previous+1.6n} {base-last}
+ {release_previous+period+after} {base-last} {release_previous+period+after+100p} {base+last}
+ {track+0.5n} {base+last} {track+0.6n} {base}
+ {release+1.5n} {base} {release+1.6n} {base+v1}
+ {release+period-window} {base+v1} {release+period-window+100p} {base} {release+period-window+0.5n} {base} {release+period-window+0.6n} {base+v1}
+ {release+period+after} {base+v1} {release+period+after+100p} {base+v2}
+ {release+2*period-window} {base+v2} {release+2*period-window+100p} {base} {release+2*period-window+0.5n} {base} {release+2*period-window+0.6n} {base+v2}
+ {release+2*period+after} {base+v2} {release+2*period+after+100p} {base+v3}
+ {release+3*period-window} {base+v3} {release+3*period-window+100p} {base} {release+3*period-window+0.5n} {base} {release+3*period-window+0.6n} {base+v3}
+ {release+3*period+after} {base+v3} {release+3*period+after+100p} {base+v4}
+ {release+4*period-window} {base+v4} {release+4*period-window+100p} {base} {release+4*period-window+0.5n} {base} {release+4*period-window+0.6n} {base+v4}
+ {release+4*period+after} {base+v4} {release+4*period+after+100p} {base+v5}
+ {release+5*period-window} {base+v5} {release+5*period-window+100p} {base} {release+5*period-window+0.5n} {base} {release+5*period-window+0.6n} {base+v5}
+ {release+5*period+after} {base+v5} {release+5*period+after+100p} {base+v6}
+ {release+6*period-window} {base+v6} {release+6*period-window+100p} {base} {release+6*period-window+0.5n} {base} {release+6*period-window+0.6n} {base+v6}
+ {release+6*period+after} {base+v6} {release+6*period+after+100p} {base+v7}
+ {release+7*period-window} {base+v7} {release+7*period-window+100p} {base} {release+7*period-window+0.5n} {base} {release+7*period-window+0.6n} {base+v7}
+ {release+7*period+after} {base+v7} {release+7*period+after+100p} {base+v8}
+ {release+8*period-window} {base+v8} {release+8*period-window+100p} {base})
rplate in out 50
.ends bottom_plate

xbottom_p plate_p bottom_plate side=1
xbottom_n plate_n bottom_plate side=-1

.control
set num_threads=1
save topp topn clkc s_top cmpp xcmp.dn xcmp.dp
let kick_worst = 0
let kick_decision = 0
let drain_release_n_v = 0
let drain_release_p_v = 0
let failures = 0

foreach sign_previous 1 -1
  foreach sign_pattern 1 -1
    alterparam previous = $sign_previous
    alterparam pattern = $sign_pattern
    reset
    tran 0.1n 215.3n
    let difference = v(topp) - v(topn)

    * released state
    let release_time = 0
    meas tran release_time when v(s_top)=$&half fall=2
    let release_expected = tfirst + 7*period
    if abs(release_time - release_expected) > 1e-9
      let failures = failures + 1
    end
    meas tran drain_n find v(xcmp.dn) at=$&release_time
    meas tran drain_p find v(xcmp.dp) at=$&release_time
    let released = release_expected + 1.2e-9
    meas tran difference_released find difference at=$&released

    * charge before each decision, and each evaluate edge checked
    let decision = 1
    while decision <= 8
      let edge_expected = release_expected + decision*period
      let probe_time = edge_expected - 1.1e-9
      meas tran difference_probe find difference at=$&probe_time
      let kick = difference_probe - difference_released
      let kick_uv = kick * 1e6
      echo previous $sign_previous pattern $sign_pattern decision $&decision: $&kick_uv uV
      if abs(kick) > kick_worst
        let kick_worst = abs(kick)
        let kick_decision = decision
        let drain_release_n_v = drain_n
        let drain_release_p_v = drain_p
      end
      if decision < 8
        let from = edge_expected - 1e-9
        let edge = 0
        meas tran edge when v(clkc)=$&half rise=1 td=$&from
        if abs(edge - edge_expected) > 1e-9
          let failures = failures + 1
        end
        let decided = edge_expected + period/2
        meas tran output find v(cmpp) at=$&decided
        echo previous $sign_previous pattern $sign_pattern decision $&decision output $&output V
      end
      let decision = decision + 1
    end
  end
end

* a missed edge leaves the figures out, so the row fails
if failures = 0
  let kick_lsb = kick_worst / lsb_top
  let kick_mv = kick_worst * 1e3
  echo kick_lsb = $&kick_lsb
  echo kick_mv = $&kick_mv
  echo kick_decision = $&kick_decision
  echo drain_release_n_v = $&drain_release_n_v
  echo drain_release_p_v = $&drain_release_p_v
else
  echo missed edges: $&failures
end
quit
.endc
.end
