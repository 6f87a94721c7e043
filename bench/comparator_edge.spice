* comparator evaluate edge with the array's legs in the most unequal state of a conversion
.include fixture.spice

.param period=14.2857n
.param tfirst=2n
.param pattern=1
.param residue=0.25

* top-node lsb: 0.83 v of top difference a volt of input, times the 2 v / 1024 input lsb
.param lsb_top={0.83*2/1024}
.csparam lsb_top={lsb_top}
.csparam period={period}
.csparam tfirst={tfirst}
.csparam half={vdd/2}

xsupply avdd dvdd vref avss board_supplies
vvm vm_source 0 {vref/2}
rvm vm_source vm 3
xdecap vref vm avdd dvdd avss decap
xw_vref vref avss cparasitic c=50f

* clock edge k at tfirst+k*period: release at 1, evaluate edges from 2
.param release={tfirst+period}
xclk clk digital_source vhigh={dvdd} delay={tfirst} width={period/2-100p} period={period}
vsample sample_source 0 pwl(0 {dvdd} {release+0.2n} {dvdd} {release+0.3n} 0)
rsample sample_source sample 50
vcomp_en comp_en_source 0 pwl(0 0 {release+period/2+0.2n} 0 {release+period/2+0.3n} {dvdd})
rcomp_en comp_en_source comp_en 50

xclockgen avdd avss clk comp_en sample clkc s_top s_in clockgen
xw_clkc clkc avss cparasitic c=15f
xw_s_top s_top avss cparasitic c=30f
xcload_in s_in avss cparasitic c=80f

* leg gates of one bit: every bit up (pattern 1) puts the p plates at vref through the pmos legs
* and the n plates at vss through the nmos legs, every bit down the reverse; the gates sit at the
* rails, where the drivers hold them once settled
.subckt bit_gates vm_gate up_ref_b dn_ref_b up_vss dn_vss
vvm_gate vm_gate 0 0
vup_ref_b up_ref_b 0 {vdd*(1-pattern)/2}
vdn_ref_b dn_ref_b 0 {vdd*(1+pattern)/2}
vup_vss up_vss 0 {vdd*(1+pattern)/2}
vdn_vss dn_vss 0 {vdd*(1-pattern)/2}
.ends bit_gates

xgates8 vm_gate8 up_ref_b8 dn_ref_b8 up_vss8 dn_vss8 bit_gates
xgates7 vm_gate7 up_ref_b7 dn_ref_b7 up_vss7 dn_vss7 bit_gates
xgates6 vm_gate6 up_ref_b6 dn_ref_b6 up_vss6 dn_vss6 bit_gates
xgates5 vm_gate5 up_ref_b5 dn_ref_b5 up_vss5 dn_vss5 bit_gates
xgates4 vm_gate4 up_ref_b4 dn_ref_b4 up_vss4 dn_vss4 bit_gates
xgates3 vm_gate3 up_ref_b3 dn_ref_b3 up_vss3 dn_vss3 bit_gates
xgates2 vm_gate2 up_ref_b2 dn_ref_b2 up_vss2 dn_vss2 bit_gates
xgates1 vm_gate1 up_ref_b1 dn_ref_b1 up_vss1 dn_vss1 bit_gates
xgates0 vm_gate0 up_ref_b0 dn_ref_b0 up_vss0 dn_vss0 bit_gates

* the array itself, not copies of its legs: its 78 devices cost little beside the comparator,
* and the top nodes get the array's own capacitance; input legs off, cs plate at vm
vs_in_b s_in_b 0 {vdd}
xdac avdd avss vref vm vm vm avss avss topp topn s_top s_in_b avss
+ vm_gate8 vm_gate7 vm_gate6 vm_gate5 vm_gate4 vm_gate3 vm_gate2 vm_gate1 vm_gate0
+ up_ref_b8 up_ref_b7 up_ref_b6 up_ref_b5 up_ref_b4 up_ref_b3 up_ref_b2 up_ref_b1 up_ref_b0
+ dn_ref_b8 dn_ref_b7 dn_ref_b6 dn_ref_b5 dn_ref_b4 dn_ref_b3 dn_ref_b2 dn_ref_b1 dn_ref_b0
+ up_vss8 up_vss7 up_vss6 up_vss5 up_vss4 up_vss3 up_vss2 up_vss1 up_vss0
+ dn_vss8 dn_vss7 dn_vss6 dn_vss5 dn_vss4 dn_vss3 dn_vss2 dn_vss1 dn_vss0
+ split_dac

xcmp avdd avss clkc topn topp cmpp cmpn comp_en comparator
xbuf_p cmp_p cmpp dvdd avss sg13g2_buf_1
xbuf_n cmp_n cmpn dvdd avss sg13g2_buf_1

* residue of alternating sign, a fraction of an lsb, through 2 ff on each top node; each step
* lands early in a reset half so that the legs settle before the next edge
.param step={residue*lsb_top/2*(1.464p+2f)/2f}
.param late={period/2+0.3n}
vresidue residue_source 0 pwl(0 0
+ {release+1.5n} 0 {release+1.6n} {-step}
+ {release+period+late} {-step} {release+period+late+100p} {step}
+ {release+2*period+late} {step} {release+2*period+late+100p} {-step}
+ {release+3*period+late} {-step} {release+3*period+late+100p} {step})
eresidue residue_n 0 residue_source 0 -1
cresidue_p topp residue_source 2f
cresidue_n topn residue_n 2f

* each window ends where the drains dn and dp reach half the supply, the end of the pair's
* integration; the outputs cross later, in the regeneration, whose own kickback of several mV
* comes after the decision is taken
.control
set num_threads=1
save topp topn clkc xcmp.dn xcmp.dp
let kick_worst = 0
let push_worst = 0
let failures = 0

foreach sign 1 -1
  alterparam pattern = $sign
  reset
  tran 0.1n 81n
  let difference = v(topn) - v(topp)
  let common = (v(topn) + v(topp))/2
  let drains = (v(xcmp.dn) + v(xcmp.dp))/2

  let edge_number = 2
  while edge_number <= 5
    let edge_expected = tfirst + edge_number*period
    let from = edge_expected - 1e-9
    let edge = 0
    meas tran edge when v(clkc)=$&half rise=1 td=$&from
    let decided = 0
    meas tran decided when drains=$&half rise=1 td=$&edge
    if abs(edge - edge_expected) > 1e-9 | decided <= edge | decided > edge + period/2
      let failures = failures + 1
    else
      let before = edge - 0.15e-9
      meas tran difference_before find difference at=$&before
      meas tran difference_decided find difference at=$&decided
      meas tran common_before find common at=$&before
      meas tran common_decided find common at=$&decided
      let kick = difference_decided - difference_before
      let push = common_decided - common_before
      let kick_uv = kick*1e6
      let push_mv = push*1e3
      let window_ps = (decided - edge)*1e12
      echo pattern $sign edge $&edge_number: $&kick_uv uV, push $&push_mv mV, window $&window_ps ps
      if abs(kick) > kick_worst
        let kick_worst = abs(kick)
      end
      if abs(push) > push_worst
        let push_worst = abs(push)
      end
    end
    let edge_number = edge_number + 1
  end
end

* a missed edge or decision leaves the figures out, so the row fails
if failures = 0
  let edge_kick_lsb = kick_worst/lsb_top
  let edge_push_mv = push_worst*1e3
  echo edge_kick_lsb = $&edge_kick_lsb
  echo edge_push_mv = $&edge_push_mv
else
  echo missed edges or decisions: $&failures
end
quit
.endc
.end
