v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed by xschem/leaf_cells.py from its device list} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vm}
C {iopin.sym} -400 80 0 0 {name=p3 lab=avdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=avss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=30u l=0.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l1 lab=vref}
C {lab_pin.sym} 0 330 0 1 {name=l2 lab=vrefd}
T {7 ohm damps the vref bond loop} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=M1 l=10u w=4800u ng=480 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 300 300 0 0 {name=l4 lab=vrefd}
C {lab_pin.sym} 340 330 0 1 {name=l5 lab=avss}
C {lab_pin.sym} 340 300 0 1 {name=l6 lab=avss}
T {200 pf of thick oxide, no gate leakage} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 300 0 0 {name=C1 model=cap_cmim w=72u l=72u m=1 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l7 lab=vm}
C {lab_pin.sym} 640 330 0 1 {name=l8 lab=avss}
T {largest valid cmim} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 300 0 0 {name=C2 model=cap_cmim w=72u l=72u m=1 spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l9 lab=vm}
C {lab_pin.sym} 960 330 0 1 {name=l10 lab=avss}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=R2 w=70u l=0.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 0 590 0 1 {name=l12 lab=avddd}
T {3 ohm damps the avdd bond loop} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 560 0 0 {name=M2 l=10u w=2400u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l13 lab=avss}
C {lab_pin.sym} 300 560 0 0 {name=l14 lab=avddd}
C {lab_pin.sym} 340 590 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 340 560 0 1 {name=l16 lab=avss}
T {100 pf keeps supply steps off the bond wire} 360 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 560 0 0 {name=R3 w=50u l=0.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 530 0 1 {name=l17 lab=dvdd}
C {lab_pin.sym} 640 590 0 1 {name=l18 lab=dvddd}
T {4 ohm damps the dvdd bond loop} 680 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 560 0 0 {name=M3 l=10u w=1200u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 940 560 0 0 {name=l20 lab=dvddd}
C {lab_pin.sym} 980 590 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 980 560 0 1 {name=l22 lab=avss}
T {50 pf for the interface buffers} 1000 600 0 0 0.2 0.2 {}
