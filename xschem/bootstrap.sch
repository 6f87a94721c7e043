v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos wells sit on ct, the highest node in both phases} -440 -540 0 0 0.3 0.3 {}
T {m11 turns on late through sbd, so vgate first drops with ct and m10 never sees 1.45 v} -440 -500 0 0 0.3 0.3 {}
T {slow fall keeps cb clamped until m9 conducts} -270 420 0 0 0.2 0.2 {}
T {cboot 1.35 pf, vgs near 0.96 avdd} -260 -60 0 0 0.2 0.2 {}
T {recharges cboot within one clock} 60 -360 0 0 0.2 0.2 {}
T {pulls cb and ct down first in hold} 30 360 0 0 0.2 0.2 {}
T {holds m5 off in hold} 340 -110 0 0 0.2 0.2 {}
T {starts the boost from s_in} 210 120 0 0 0.2 0.2 {}
T {keeps nx on cb at high vin} 540 120 0 0 0.2 0.2 {}
T {lifts the switch gates in 0.2 ns} 740 -80 0 0 0.2 0.2 {}
T {puts cboot on vin early in track} 340 350 0 0 0.2 0.2 {}
T {cascode, wide so pull stays high} 890 320 0 0 0.2 0.2 {}
T {wins over m5 at slow_cold} 680 560 0 0 0.2 0.2 {}
T {m11 follows m4 by about 0.2 ns, once vgate has dropped with ct} 1200 400 0 0 0.2 0.2 {}
T {turns m11 off fast in track} 1200 540 0 0 0.2 0.2 {}
N -440 -400 -300 -400 {lab=avdd}
N -300 -400 0 -400 {lab=avdd}
N 0 -400 1120 -400 {lab=avdd}
N -440 620 -300 620 {lab=avss}
N -300 620 0 620 {lab=avss}
N 0 620 840 620 {lab=avss}
N 840 620 1120 620 {lab=avss}
N -440 300 -360 300 {lab=s_in}
N -340 240 -360 240 {lab=s_in}
N -360 240 -360 300 {lab=s_in}
N -360 300 -360 360 {lab=s_in}
N -360 360 -340 360 {lab=s_in}
N -300 -400 -300 190 {lab=avdd}
N -300 190 -300 210 {lab=avdd}
N -300 240 -280 240 {lab=avdd}
N -280 240 -280 190 {lab=avdd}
N -280 190 -300 190 {lab=avdd}
N -300 390 -300 410 {lab=avss}
N -300 410 -300 620 {lab=avss}
N -300 360 -280 360 {lab=avss}
N -280 360 -280 410 {lab=avss}
N -280 410 -300 410 {lab=avss}
N -300 270 -300 300 {lab=sb}
N -300 300 -300 330 {lab=sb}
N -300 300 -40 300 {lab=sb}
N 0 -220 0 -50 {lab=ct}
N 0 10 0 180 {lab=cb}
N 0 180 0 270 {lab=cb}
N 0 -400 0 -350 {lab=avdd}
N 0 -290 0 -260 {lab=ct}
N 0 -260 0 -220 {lab=ct}
N 0 -320 -20 -320 {lab=ct}
N -20 -320 -20 -260 {lab=ct}
N -20 -260 0 -260 {lab=ct}
N 0 330 0 360 {lab=avss}
N 0 360 0 620 {lab=avss}
N 0 300 20 300 {lab=avss}
N 20 300 20 360 {lab=avss}
N 20 360 0 360 {lab=avss}
N 0 -220 320 -220 {lab=ct}
N 320 -220 720 -220 {lab=ct}
N 0 180 200 180 {lab=cb}
N 200 180 320 180 {lab=cb}
N 320 180 440 180 {lab=cb}
N 320 -220 320 -190 {lab=ct}
N 320 -190 320 -170 {lab=ct}
N 320 -140 300 -140 {lab=ct}
N 300 -140 300 -190 {lab=ct}
N 300 -190 320 -190 {lab=ct}
N 320 -110 320 -40 {lab=nx}
N 200 60 320 60 {lab=avss}
N 320 60 440 60 {lab=avss}
N 200 30 200 -40 {lab=nx}
N 200 -40 320 -40 {lab=nx}
N 320 -40 440 -40 {lab=nx}
N 440 -40 600 -40 {lab=nx}
N 600 -40 600 -140 {lab=nx}
N 600 -140 680 -140 {lab=nx}
N 440 30 440 -40 {lab=nx}
N 200 90 200 180 {lab=cb}
N 440 90 440 180 {lab=cb}
N 720 -220 720 -190 {lab=ct}
N 720 -190 720 -170 {lab=ct}
N 720 -140 740 -140 {lab=ct}
N 740 -140 740 -190 {lab=ct}
N 740 -190 720 -190 {lab=ct}
N 40 -320 520 -320 {lab=vgate}
N 520 -320 520 -140 {lab=vgate}
N 520 -140 520 60 {lab=vgate}
N 360 -140 520 -140 {lab=vgate}
N 480 60 520 60 {lab=vgate}
N 520 60 720 60 {lab=vgate}
N 720 -110 720 60 {lab=vgate}
N 720 60 720 300 {lab=vgate}
N 360 300 720 300 {lab=vgate}
N 720 300 840 300 {lab=vgate}
N 840 300 980 300 {lab=vgate}
N 320 300 240 300 {lab=avss}
N 320 180 320 270 {lab=cb}
N 320 330 320 400 {lab=vin}
N 320 400 420 400 {lab=vin}
N 840 360 760 360 {lab=avss}
N 840 300 840 330 {lab=vgate}
N 840 390 840 450 {lab=pull}
N 840 510 840 540 {lab=avss}
N 840 540 840 620 {lab=avss}
N 840 480 820 480 {lab=avss}
N 820 480 820 540 {lab=avss}
N 820 540 840 540 {lab=avss}
N 1120 -400 1120 370 {lab=avdd}
N 1120 370 1120 390 {lab=avdd}
N 1120 420 1100 420 {lab=avdd}
N 1100 420 1100 370 {lab=avdd}
N 1100 370 1120 370 {lab=avdd}
N 1120 570 1120 590 {lab=avss}
N 1120 590 1120 620 {lab=avss}
N 1120 540 1100 540 {lab=avss}
N 1100 540 1100 590 {lab=avss}
N 1100 590 1120 590 {lab=avss}
N 1120 450 1120 480 {lab=sbd}
N 1120 480 1120 510 {lab=sbd}
N 1120 480 880 480 {lab=sbd}
N 1160 420 1180 420 {lab=s_in}
N 1180 420 1180 480 {lab=s_in}
N 1180 480 1180 540 {lab=s_in}
N 1180 540 1160 540 {lab=s_in}
N 1180 480 1200 480 {lab=s_in}
C {iopin.sym} -440 -400 0 1 {name=p1 lab=avdd}
C {iopin.sym} -440 620 0 1 {name=p2 lab=avss}
C {ipin.sym} -440 300 0 0 {name=p3 lab=s_in}
C {iopin.sym} 420 400 0 0 {name=p4 lab=vin}
C {opin.sym} 980 300 0 0 {name=p5 lab=vgate}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 360 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -170 300 0 1 {name=l1 lab=sb}
C {sg13g2_pr/cap_cmim.sym} 0 -20 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -320 2 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=M4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 160 -220 0 1 {name=l2 lab=ct}
C {lab_wire.sym} 100 180 0 1 {name=l3 lab=cb}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -140 0 1 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 60 0 0 {name=l4 lab=s_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 320 60 0 1 {name=l5 lab=avss}
C {lab_wire.sym} 260 -40 0 1 {name=l6 lab=nx}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 1 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 300 0 0 {name=l7 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 360 0 1 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 360 0 1 {name=l8 lab=avdd}
C {lab_pin.sym} 760 360 0 0 {name=l9 lab=avss}
C {lab_wire.sym} 840 420 0 1 {name=l10 lab=pull}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 480 0 1 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 420 0 1 {name=M12 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 540 0 1 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1000 480 0 1 {name=l11 lab=sbd}
C {lab_pin.sym} 1200 480 0 1 {name=l12 lab=s_in}
