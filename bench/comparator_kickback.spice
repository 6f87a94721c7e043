* comparator kickback left on floating top nodes after an evaluation and its reset
.include fixture.spice

xsupply avdd dvdd vref avss board_supplies
.param vm={vref/2}
.param period=14.2857n
.param residue=2m

* comparator clocked by clockgen as in the converter, enabled throughout
xen comp_en digital_source vhigh={dvdd} delay=0 width=1 period=2
xclk clk digital_source vhigh={dvdd} delay=5n width={period/2-100p} period={period}
vsample sample 0 0
xclockgen avdd avss clk comp_en sample clkc s_top_idle s_in_idle clockgen
xw_clkc clkc avss cparasitic c=15f
xcmp avdd avss clkc topn topp cmpp cmpn comparator
xcmp_buf cmp cmpp dvdd avss sg13g2_buf_1
xcmpn_load cmpn_load cmpn dvdd avss sg13g2_buf_1

* top nodes left floating with their capacitance from the extracted array (about 1.46 pF)
xctop_p topp avss cap_cmim w=31.2u l=31.2u
xctop_n topn avss cap_cmim w=31.2u l=31.2u
.ic v(topp)={vm+residue/2} v(topn)={vm-residue/2}
.options rshunt=1e12

* the first evaluation also carries the release of the initial condition, so the kick is
* taken over the second: from just before its evaluate edge to just before the third
.control
set num_threads=1
save topp topn
let kick_worst = 0
foreach r 0.5m -0.5m 2m -2m 8m -8m 32m -32m 128m -128m 400m -400m
  alterparam residue=$r
  reset
  tran 0.05n 35n
  let difference = v(topp) - v(topn)
  meas tran before find difference at=19.1n
  meas tran after find difference at=33.4n
  let kick = abs(after - before)
  if kick > kick_worst
    let kick_worst = kick
  end
end
let kick_uv = kick_worst * 1e6
echo kick_uv = $&kick_uv
quit
.endc
.end
