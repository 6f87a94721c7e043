v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos wells sit on ct, the highest node in both phases} -200 -200 0 0 0.3 0.3 {}
T {m11 turns on late through sbd, so vgate first drops with ct and m10 never sees 1.45 v} -200 -170 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=avdd}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=avss}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=s_in}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vin}
C {opin.sym} -200 60 0 0 {name=p5 lab=vgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s_in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=sb}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=s_in}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=avss}
T {slow fall keeps cb clamped until m9 conducts} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=ct}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=vgate}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=ct}
T {recharges cboot within one clock} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l13 lab=cb}
C {lab_pin.sym} 180 150 0 0 {name=l14 lab=sb}
C {lab_pin.sym} 220 180 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 220 150 0 1 {name=l16 lab=avss}
T {pulls cb and ct down first in hold} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=ct}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=nx}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vgate}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=ct}
T {lifts the switch gates in 0.2 ns} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=ct}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=vgate}
C {lab_pin.sym} 420 180 0 1 {name=l23 lab=nx}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=ct}
T {holds m5 off in hold} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=nx}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=s_in}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=cb}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=avss}
T {starts the boost from s_in} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l29 lab=nx}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=vgate}
C {lab_pin.sym} 620 180 0 1 {name=l31 lab=cb}
C {lab_pin.sym} 620 150 0 1 {name=l32 lab=avss}
T {keeps nx on cb at high vin} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=cb}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=vgate}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=vin}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=avss}
T {puts cboot on vin early in track} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l37 lab=vgate}
C {lab_pin.sym} 780 150 0 0 {name=l38 lab=avdd}
C {lab_pin.sym} 820 180 0 1 {name=l39 lab=pull}
C {lab_pin.sym} 820 150 0 1 {name=l40 lab=avss}
T {cascode, wide so pull stays high} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=pull}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=sbd}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=avss}
T {wins over m5 at slow_cold} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l45 lab=ct}
C {lab_pin.sym} 1000 30 0 1 {name=l46 lab=cb}
T {cboot 1.35 pf, vgs near 0.96 avdd} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 150 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1000 120 0 1 {name=l47 lab=cb}
C {lab_pin.sym} 1000 180 0 1 {name=l48 lab=avss}
T {estimated mim bottom plate to substrate} 1020 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=s_in}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=sbd}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=avdd}
T {weak rise delays m11 in hold} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l53 lab=sbd}
C {lab_pin.sym} -20 450 0 0 {name=l54 lab=s_in}
C {lab_pin.sym} 20 480 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 20 450 0 1 {name=l56 lab=avss}
T {turns m11 off fast in track} 40 490 0 0 0.2 0.2 {}
