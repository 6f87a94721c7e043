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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=ng}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=avss}
T {long for supply rejection} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 300 300 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 340 330 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 340 300 0 1 {name=l8 lab=avss}
T {four times m1 sets the current} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=R1 w=1u l=78u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 0 1 {name=l9 lab=nr}
C {lab_pin.sym} 640 330 0 1 {name=l10 lab=avss}
T {sets 5 ua in the core} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 940 300 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 980 330 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 980 300 0 1 {name=l14 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} -20 560 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 20 590 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 20 560 0 1 {name=l18 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 560 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l19 lab=ibias}
C {lab_pin.sym} 300 560 0 0 {name=l20 lab=ng}
C {lab_pin.sym} 340 590 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 340 560 0 1 {name=l22 lab=avss}
T {sinks 5 ua from the buffer} 360 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=M6 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 620 560 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 660 590 0 1 {name=l25 lab=st}
C {lab_pin.sym} 660 560 0 1 {name=l26 lab=avdd}
T {weak pull-up of start node} 680 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l27 lab=st}
C {lab_pin.sym} 940 560 0 0 {name=l28 lab=ng}
C {lab_pin.sym} 980 590 0 1 {name=l29 lab=avss}
C {lab_pin.sym} 980 560 0 1 {name=l30 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l31 lab=pg}
C {lab_pin.sym} -20 820 0 0 {name=l32 lab=st}
C {lab_pin.sym} 20 850 0 1 {name=l33 lab=avss}
C {lab_pin.sym} 20 820 0 1 {name=l34 lab=avss}
T {kicks the core until ng rises} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 820 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 790 0 1 {name=l35 lab=st}
C {lab_pin.sym} 300 820 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 340 850 0 1 {name=l37 lab=avss}
C {lab_pin.sym} 340 820 0 1 {name=l38 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 820 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 790 0 1 {name=l39 lab=ng}
C {lab_pin.sym} 620 820 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 660 850 0 1 {name=l41 lab=avss}
C {lab_pin.sym} 660 820 0 1 {name=l42 lab=avss}
