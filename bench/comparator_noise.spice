* comparator noise estimate from the input pair at its evaluation operating point
.include fixture.spice

.param vcm=0.5

xsupply avdd dvdd vref avss board_supplies

* integration time: full comparator, equal inputs, one evaluation
xclk clkc digital_source vhigh={vdd} delay=2n width=5n period=20n
vcm_tran cm_tran 0 {vcm}
xcmp avdd avss clkc cm_tran cm_tran outp outn avdd comparator

* input pair and tail of the comparator, frozen in evaluation with both drains at vdd/2
* keep these sizes equal to Mtail, Minp and Minn in the comparator schematic
xtail tail avss avdd avdd sg13_lv_pmos w=0.24u l=0.2u ng=1
vcm_ac cm_ac 0 {vcm}
vin inp cm_ac dc 0 ac 1
xinp dn inp tail tail sg13_lv_pmos w=32u l=0.5u ng=16
xinn dp cm_ac tail tail sg13_lv_pmos w=32u l=0.5u ng=16
vdrain_n dn drain_bias 0
vdrain_p dp drain_bias 0
vdrain drain_bias avss {vdd/2}

* differential drain current as a voltage, 1 V per mA
hdrain_n out_n 0 vdrain_n 1k
hdrain_p out out_n vdrain_p -1k

.control
set num_threads=1
tran 0.1n 8n
let half = v(avdd)[0]/2
meas tran t_edge when v(clkc)=$&half rise=1
meas tran t_latch when v(xcmp.sn)=0.35 rise=1
let integration_ns = (t_latch - t_edge)*1e9
echo "integration_ns = $&integration_ns"
set integration = "$&integration_ns"

* white region, well above the pair's flicker corner
noise v(out) vin lin 1 1e9 1e9
setplot noise1
let input_density = inoise_spectrum
let density_nv = input_density*1e9
echo "input_density_nv = $&density_nv"

* integrator over t has a noise bandwidth of 1/(2 t)
let noise_mv = input_density/sqrt(2*$integration*1e-9)*1e3
echo "noise_estimate_mv = $&noise_mv"
quit
.endc
.end
