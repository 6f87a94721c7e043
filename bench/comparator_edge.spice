* comparator trip point at its first decision after the top switch opens, with the array's legs in the
* most unequal state of a conversion: every p plate at vref and every n plate at vss (pattern 1), or the
* reverse (pattern -1). the evaluate edge raises the top nodes' common mode while the pair decides, and
* the two sides' plates follow through legs of different kinds (pmos to vref, nmos to vss), so the
* difference that the pair integrates moves with the code. the residue at which the decision flips,
* searched for each pattern, gives that code-dependent shift as input lsb
.include fixture.spice

.param period=14.2857n
.param tfirst=2n
.param pattern=1
.param residue=0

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

* the residue, as input lsb, through 2 ff on each top node, lands 1.5 ns after the release
.param step={residue*lsb_top/2*(1.464p+2f)/2f}
vresidue residue_source 0 pwl(0 0 {release+1.5n} 0 {release+1.6n} {step})
eresidue residue_n 0 residue_source 0 -1
cresidue_p topp residue_source 2f
cresidue_n topn residue_n 2f

* the first evaluate edge is edge 2, one period after the release; the decision is read from the latch's
* inner nodes sn and sp 0.3 ns before the reset half, where even a decision near balance has diverged
.param edge_expected={tfirst+2*period}
.param read={tfirst+2*period+period/2-0.3n}
.csparam edge_expected={edge_expected}
.csparam read={read}

* a successive-approximation search, 7 runs a pattern: steps 0.2, 0.1 ... 0.003125 lsb reach +-0.4 lsb
* and close on the trip to 0.003 lsb; a positive residue makes topn the lower input, so sn wins
.control
set num_threads=1
save clkc xcmp.dn xcmp.dp xcmp.sn xcmp.sp
let failures = 0
let trip_p = 0
let trip_n = 0

foreach sign 1 -1
  alterparam pattern = $sign
  let residue_now = 0
  let step_now = 0.2
  let above = 1
  let below = -1
  let seen_above = 0
  let seen_below = 0
  let run = 0
  while run < 7
    alterparam residue = $&residue_now
    reset
    tran 0.1n $&read
    let drains = (v(xcmp.dn) + v(xcmp.dp))/2
    let latch = v(xcmp.sn) - v(xcmp.sp)
    let from = edge_expected - 1e-9
    let edge = 0
    meas tran edge when v(clkc)=$&half rise=1 td=$&from
    let decided = 0
    meas tran decided when drains=$&half rise=1 td=$&edge
    let at_read = read - 1e-12
    meas tran latch_read find latch at=$&at_read
    if abs(edge - edge_expected) > 1e-9 | decided <= edge | abs(latch_read) < 0.01
      let failures = failures + 1
    end
    echo pattern $sign residue $&residue_now LSB: latch $&latch_read V
    if latch_read > 0
      if residue_now < above
        let above = residue_now
      end
      let seen_above = 1
      let residue_now = residue_now - step_now
    else
      if residue_now > below
        let below = residue_now
      end
      let seen_below = 1
      let residue_now = residue_now + step_now
    end
    let step_now = step_now/2
    let run = run + 1
  end
  * a search that saw one side only ends at its reach, and the row fails on the missing figure
  if seen_above = 0 | seen_below = 0
    let failures = failures + 1
    echo pattern $sign: trip beyond the searched +-0.4 LSB
  end
  let trip = (above + below)/2
  echo pattern $sign trip $&trip LSB
  if $sign > 0
    let trip_p = trip
  else
    let trip_n = trip
  end
end

* the code-dependent part is half the difference of the two patterns' trips; their mean is the bench's
* own asymmetry, which a mirror-symmetric bench holds at zero
if failures = 0
  let edge_kick_lsb = abs(trip_p - trip_n)/2
  let edge_common_lsb = (trip_p + trip_n)/2
  echo edge_kick_lsb = $&edge_kick_lsb
  echo edge_common_lsb = $&edge_common_lsb
else
  echo missed edges, unresolved decisions or open searches: $&failures
end
quit
.endc
.end
