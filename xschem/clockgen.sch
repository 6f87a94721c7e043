v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator clock, gated by comp_en} -20 -120 0 0 0.3 0.3 {}
T {sampling phases, rc delay puts s_in after s_top} 580 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=avss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=comp_en}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=sample}
C {opin.sym} -300 -50 0 0 {name=p6 lab=clkc}
C {opin.sym} -300 -20 0 0 {name=p7 lab=s_top}
C {opin.sym} -300 10 0 0 {name=p8 lab=s_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mnandpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clkc_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mnandpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=clkc_b}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=comp_en}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mnandna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=clkc_b}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=nand_mid}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mnandnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=nand_mid}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=comp_en}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mclkcp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=clkc}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=clkc_b}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mclkcn l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=clkc}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=clkc_b}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=avss}
T {sharp edges into the comparator} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Msampp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=sample_b}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=sample}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Msampn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=sample_b}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=sample}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mstopp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 820 30 0 1 {name=l34 lab=s_top}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=sample_b}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mstopn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=s_top}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=sample_b}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=avss}
T {60 ff of top-node switch gates} 860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Msinp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 1420 30 0 1 {name=l58 lab=s_in}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=s_in_b}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Msinn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=s_in}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=s_in_b}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=avss}
T {80 ff of bootstrap and drivers} 1460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rdelay w=0.5e-6 l=6.5e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l65 lab=sample_b}
C {lab_pin.sym} 1200 30 0 1 {name=l66 lab=s_in_b}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=Cdelay model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l67 lab=s_in_b}
C {lab_pin.sym} 1200 230 0 1 {name=l68 lab=avss}
T {passive rc: gap varies less than gates} 1100 260 0 0 0.2 0.2 {}
