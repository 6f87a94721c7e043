v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator clock, gated by comp_en} -120 -240 0 0 0.3 0.3 {}
T {sampling phases, rc delay puts s_in after s_top} 440 -240 0 0 0.3 0.3 {}
T {sharp edges into the comparator} 300 100 0 0 0.2 0.2 {}
T {60 ff of top-node switch gates} 720 100 0 0 0.2 0.2 {}
T {80 ff of bootstrap and drivers} 1060 100 0 0 0.2 0.2 {}
T {passive rc: gap varies less than gates} 780 160 0 0 0.2 0.2 {}
N 0 -30 0 0 {lab=clkc_b}
N 0 0 90 0 {lab=clkc_b}
N 90 30 90 0 {lab=clkc_b}
N 90 0 160 0 {lab=clkc_b}
N 160 -30 160 0 {lab=clkc_b}
N 160 0 220 0 {lab=clkc_b}
N 240 -60 220 -60 {lab=clkc_b}
N 220 -60 220 0 {lab=clkc_b}
N 240 60 220 60 {lab=clkc_b}
N 220 60 220 0 {lab=clkc_b}
N 90 90 90 105 {lab=nand_mid}
N 90 105 90 120 {lab=nand_mid}
N -120 150 -60 150 {lab=comp_en}
N -60 150 50 150 {lab=comp_en}
N -60 150 -60 -60 {lab=comp_en}
N -60 -60 -40 -60 {lab=comp_en}
N -120 60 50 60 {lab=clk}
N 50 60 50 -120 {lab=clk}
N 50 -120 100 -120 {lab=clk}
N 100 -120 100 -60 {lab=clk}
N 100 -60 120 -60 {lab=clk}
N 280 -30 280 0 {lab=clkc}
N 280 0 280 30 {lab=clkc}
N 280 0 340 0 {lab=clkc}
N 440 0 480 0 {lab=sample}
N 500 -60 480 -60 {lab=sample}
N 480 -60 480 0 {lab=sample}
N 480 0 480 60 {lab=sample}
N 480 60 500 60 {lab=sample}
N 540 -30 540 0 {lab=sample_b}
N 540 0 540 30 {lab=sample_b}
N 540 0 600 0 {lab=sample_b}
N 600 0 640 0 {lab=sample_b}
N 660 -60 640 -60 {lab=sample_b}
N 640 -60 640 0 {lab=sample_b}
N 640 0 640 60 {lab=sample_b}
N 640 60 660 60 {lab=sample_b}
N 600 0 600 -120 {lab=sample_b}
N 600 -120 880 -120 {lab=sample_b}
N 880 -120 880 -70 {lab=sample_b}
N 700 -30 700 0 {lab=s_top}
N 700 0 700 30 {lab=s_top}
N 700 0 760 0 {lab=s_top}
N 880 -10 880 0 {lab=s_in_b}
N 880 0 880 20 {lab=s_in_b}
N 880 0 960 0 {lab=s_in_b}
N 1000 -60 960 -60 {lab=s_in_b}
N 960 -60 960 0 {lab=s_in_b}
N 960 0 960 60 {lab=s_in_b}
N 960 60 1000 60 {lab=s_in_b}
N 1040 -30 1040 0 {lab=s_in}
N 1040 0 1040 30 {lab=s_in}
N 1040 0 1100 0 {lab=s_in}
N 0 -90 0 -160 {lab=avdd}
N 160 -90 160 -160 {lab=avdd}
N 280 -90 280 -160 {lab=avdd}
N 540 -90 540 -160 {lab=avdd}
N 700 -90 700 -160 {lab=avdd}
N 1040 -90 1040 -160 {lab=avdd}
N 90 180 90 260 {lab=avss}
N 280 90 280 260 {lab=avss}
N 540 90 540 260 {lab=avss}
N 700 90 700 260 {lab=avss}
N 880 80 880 260 {lab=avss}
N 1040 90 1040 260 {lab=avss}
N -120 -160 0 -160 {lab=avdd}
N 0 -160 160 -160 {lab=avdd}
N 160 -160 280 -160 {lab=avdd}
N 280 -160 540 -160 {lab=avdd}
N 540 -160 700 -160 {lab=avdd}
N 700 -160 1040 -160 {lab=avdd}
N -120 260 90 260 {lab=avss}
N 90 260 280 260 {lab=avss}
N 280 260 540 260 {lab=avss}
N 540 260 700 260 {lab=avss}
N 700 260 880 260 {lab=avss}
N 880 260 1040 260 {lab=avss}
C {iopin.sym} -120 -160 0 1 {name=p1 lab=avdd}
C {iopin.sym} -120 260 0 1 {name=p2 lab=avss}
C {ipin.sym} -120 60 0 0 {name=p3 lab=clk}
C {ipin.sym} -120 150 0 0 {name=p4 lab=comp_en}
C {ipin.sym} 440 0 0 0 {name=p5 lab=sample}
C {opin.sym} 340 0 0 0 {name=p6 lab=clkc}
C {opin.sym} 760 0 0 0 {name=p7 lab=s_top}
C {opin.sym} 1100 0 0 0 {name=p8 lab=s_in}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -60 0 0 {name=Mnandpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=Mnandpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 60 0 0 {name=Mnandna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 150 0 0 {name=Mnandnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=Mclkcp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=Mclkcn l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=Msampp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=Msampn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -60 0 0 {name=Mstopp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 0 {name=Mstopn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -60 0 0 {name=Msinp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=Msinn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 880 -40 0 0 {name=Rdelay w=0.5e-6 l=6.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 880 50 0 0 {name=Cdelay model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -60 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 160 -60 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} 90 60 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 90 150 0 1 {name=l4 lab=avss}
C {lab_pin.sym} 280 -60 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 280 60 0 1 {name=l6 lab=avss}
C {lab_wire.sym} 90 105 0 1 {name=l7 lab=nand_mid}
C {lab_wire.sym} 220 0 0 1 {name=l8 lab=clkc_b}
C {lab_pin.sym} 540 -60 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 540 60 0 1 {name=l10 lab=avss}
C {lab_pin.sym} 700 -60 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 700 60 0 1 {name=l12 lab=avss}
C {lab_pin.sym} 1040 -60 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 1040 60 0 1 {name=l14 lab=avss}
C {lab_wire.sym} 600 0 0 1 {name=l15 lab=sample_b}
C {lab_wire.sym} 960 0 0 1 {name=l16 lab=s_in_b}
