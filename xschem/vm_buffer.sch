v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed by xschem/leaf_cells.py from its device list} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inn}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 300 300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 340 330 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 340 300 0 1 {name=l8 lab=avdd}
T {10 ua tail} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 660 330 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 660 300 0 1 {name=l12 lab=tail}
T {weak inversion keeps tail vsd} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 940 300 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 980 330 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 980 300 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 560 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 300 560 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 340 590 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 340 560 0 1 {name=l24 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 560 0 0 {name=M7 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l25 lab=out}
C {lab_pin.sym} 620 560 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 660 590 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 660 560 0 1 {name=l28 lab=avss}
T {16 times m6 for zero offset} 680 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=M8 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 940 560 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 980 590 0 1 {name=l31 lab=out}
C {lab_pin.sym} 980 560 0 1 {name=l32 lab=avdd}
T {80 ua second stage} 1000 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 820 0 0 {name=R1 w=1u l=15u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 790 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 0 850 0 1 {name=l34 lab=cz}
T {4k lhp zero adds phase margin} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 820 0 0 {name=C1 model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l35 lab=cz}
C {lab_pin.sym} 320 850 0 1 {name=l36 lab=out}
T {3.9 pf sets gbw near 3.5 mhz} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 820 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 790 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 620 820 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 660 850 0 1 {name=l39 lab=pdb}
C {lab_pin.sym} 660 820 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 820 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 790 0 1 {name=l41 lab=pdb}
C {lab_pin.sym} 940 820 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 980 850 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 980 820 0 1 {name=l44 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} -20 1080 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 20 1110 0 1 {name=l47 lab=ibias}
C {lab_pin.sym} 20 1080 0 1 {name=l48 lab=avdd}
T {shuts every mirror in power-down} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1080 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1050 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 300 1080 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 340 1110 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 340 1080 0 1 {name=l52 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1080 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1050 0 1 {name=l53 lab=out}
C {lab_pin.sym} 620 1080 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 660 1110 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 660 1080 0 1 {name=l56 lab=avss}
T {holds vm low in power-down} 680 1120 0 0 0.2 0.2 {}
