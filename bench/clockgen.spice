* clockgen: sampling phase non-overlap and clk to clkc delay under the converter's loads
.include fixture.spice

.param vcm=0.5

xsupplies avdd dvdd vref avss board_supplies

* controller outputs at dvdd level; sample falls at 7 ns, clk rises at 12 ns
xen comp_en digital_source vhigh={dvdd} delay=0 width=1 period=2
xsample sample digital_source vhigh={dvdd} delay=1n width=6n period=100n
xclk clk digital_source vhigh={dvdd} delay=12n width=4n period=100n

xclockgen avdd avss clk comp_en sample clkc s_top s_in clockgen

* clkc: the comparator's clock inverter and its wire
xclk_p clkb clkc avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk_n clkb clkc avss avss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xw_clkc clkc avss cparasitic c=15f

* s_top: the top-node and x-node switches of both sides of the array, held at vm, and the wire
vvm vm 0 {vref/2}
xtop_p vm s_top vm avss sg13_lv_nmos w=6u l=0.5u ng=1 m=1
xtop_n vm s_top vm avss sg13_lv_nmos w=6u l=0.5u ng=1 m=1
xx1_p vm s_top vm avss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xx1_n vm s_top vm avss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xx2_p vm s_top vm avss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xx2_n vm s_top vm avss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xw_s_top s_top avss cparasitic c=30f

* s_in: both bootstraps at the common mode with their gate wires, the gates of the array's
* drivers on their rails, and the s_in wire
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
xboot_p avdd avss s_in vinp vgp bootstrap
xboot_n avdd avss s_in vinn vgn bootstrap
xw_vgp vgp avss cparasitic c=10f
xw_vgn vgn avss cparasitic c=10f
xdrive_vm8 avss s_in avss avss sg13_lv_nmos w=1.75u l=0.13u ng=1 m=1
xdrive_vm7 avss s_in avss avss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
xdrive_vm6 avss s_in avss avss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
xdrive_cs_p avdd s_in avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdrive_cs_n avss s_in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdrive_late_p avdd s_in avdd avdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
xdrive_late_n avss s_in avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdrive_tie avss s_in avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xw_s_in s_in avss cparasitic c=30f

* bottom-plate sampling: the top switches must open before the input switches
.meas tran t_top_fall when v(s_top)={vdd/2} fall=1
.meas tran t_in_fall when v(s_in)={vdd/2} fall=1
.meas tran s_gap_ns param='(t_in_fall - t_top_fall)*1e9'

* evaluate edge, where the decision chain starts
.meas tran t_clk_rise when v(clk)={dvdd/2} rise=1
.meas tran t_clkc_rise when v(clkc)={vdd/2} rise=1
.meas tran clkc_delay_ns param='(t_clkc_rise - t_clk_rise)*1e9'

.control
set num_threads=1
save clk clkc s_top s_in
tran 0.1n 20n
quit
.endc
.end
