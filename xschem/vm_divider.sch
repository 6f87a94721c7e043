v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed by xschem/leaf_cells.py from its device list} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {opin.sym} -400 120 0 0 {name=p4 lab=vmr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=vref}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=top}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vref}
T {off with pd at avdd above vref} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=R1 w=0.5u l=138.6u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=top}
C {lab_pin.sym} 320 330 0 1 {name=l6 lab=vmr}
T {73k less the switch resistance} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=R2 w=0.5u l=140u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 0 1 {name=l7 lab=vmr}
C {lab_pin.sym} 640 330 0 1 {name=l8 lab=avss}
T {73k keeps vref current near 7 ua} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 300 0 0 {name=C1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l9 lab=vmr}
C {lab_pin.sym} 960 330 0 1 {name=l10 lab=avss}
T {tau 30 ns absorbs the buffer kick} 1000 340 0 0 0.2 0.2 {}
