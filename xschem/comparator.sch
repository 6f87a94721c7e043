v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm, pmos input, nmos reset} 180 -400 0 0 0.3 0.3 {}
T {inverters isolate sn and sp, nand latch holds} 1760 -400 0 0 0.3 0.3 {}
T {drives both resets} -560 440 0 0 0.2 0.2 {}
T {narrow: held on, it keeps 0.1 v of vsd at slow_cold with 0.45 v common mode} 560 -150 0 0 0.2 0.2 {}
T {long channel for low vth, wide for tail headroom} 680 90 0 0 0.2 0.2 {}
T {body on source for headroom} 700 205 0 0 0.2 0.2 {}
T {vtn plus vtp 0.9 v at ss cold} 640 470 0 0 0.2 0.2 {}
T {small: resets in the clock low half} 160 470 0 0 0.2 0.2 {}
T {drains too: otherwise the pair's gate charge follows earlier decisions onto the floating top nodes} 1130 190 0 0 0.2 0.2 {}
T {tail held on through a conversion, reset halves too, so its recharge never kicks the top nodes at the evaluate edge; off while tracking and in power-down} -760 -290 0 0 0.2 0.2 {}
T {6.3 fF each: clkb's fall at the evaluate edge takes back the charge that the drains' rise puts on the top nodes through the pair, so the legs' unequal plates see no common-mode ramp while the pair decides; sized at the trip-point bench over the three corners} -760 -320 0 0 0.2 0.2 {}
T {high threshold: quiet while both nodes rise} 1790 240 0 0 0.2 0.2 {}
T {each output drives one buf_1} 2880 240 0 0 0.2 0.2 {}
N -580 270 -580 310 {lab=clkb}
N -580 310 -580 350 {lab=clkb}
N -620 240 -640 240 {lab=clkc}
N -640 240 -640 310 {lab=clkc}
N -640 310 -640 380 {lab=clkc}
N -640 380 -620 380 {lab=clkc}
N -580 210 -580 -240 {lab=avdd}
N -580 410 -580 600 {lab=avss}
N -640 310 -700 310 {lab=clkc}
N -580 310 -500 310 {lab=clkb}
N -320 -150 -320 -110 {lab=tailb}
N -320 -110 -320 -70 {lab=tailb}
N -360 -180 -380 -180 {lab=en}
N -380 -180 -380 -110 {lab=en}
N -380 -110 -380 -40 {lab=en}
N -380 -40 -360 -40 {lab=en}
N -320 -210 -320 -240 {lab=avdd}
N -320 -10 -320 600 {lab=avss}
N -380 -110 -440 -110 {lab=en}
N -320 -110 -240 -110 {lab=tailb}
N 500 -140 500 -240 {lab=avdd}
N -240 -110 460 -110 {lab=tailb}
N 500 -80 500 20 {lab=tail}
N 380 20 500 20 {lab=tail}
N 500 20 620 20 {lab=tail}
N 380 20 380 50 {lab=tail}
N 620 20 620 50 {lab=tail}
N -160 80 -100 80 {lab=inp}
N -100 80 340 80 {lab=inp}
N -100 80 -100 50 {lab=inp}
N 1160 80 1100 80 {lab=inn}
N 1100 80 660 80 {lab=inn}
N 1100 80 1100 50 {lab=inn}
N 380 430 380 600 {lab=avss}
N 620 430 620 600 {lab=avss}
N 380 110 380 150 {lab=dn}
N 380 150 380 190 {lab=dn}
N 620 110 620 150 {lab=dp}
N 620 150 620 190 {lab=dp}
N 380 150 -20 150 {lab=dn}
N -20 150 -20 170 {lab=dn}
N -20 230 -20 600 {lab=avss}
N 620 150 1020 150 {lab=dp}
N 1020 150 1020 170 {lab=dp}
N 1020 230 1020 600 {lab=avss}
N 380 250 380 290 {lab=sn}
N 380 290 380 370 {lab=sn}
N 620 250 620 330 {lab=sp}
N 620 330 620 370 {lab=sp}
N 420 220 420 330 {lab=sp}
N 420 330 420 400 {lab=sp}
N 580 220 580 290 {lab=sn}
N 580 290 580 400 {lab=sn}
N 380 290 580 290 {lab=sn}
N 620 330 420 330 {lab=sp}
N 380 290 140 290 {lab=sn}
N 140 290 140 310 {lab=sn}
N 140 370 140 600 {lab=avss}
N 620 330 860 330 {lab=sp}
N 860 330 860 350 {lab=sp}
N 860 410 860 600 {lab=avss}
N 1780 -70 1780 -30 {lab=snb}
N 1780 -30 1780 10 {lab=snb}
N 1740 -100 1720 -100 {lab=sn}
N 1720 -100 1720 -30 {lab=sn}
N 1720 -30 1720 40 {lab=sn}
N 1720 40 1740 40 {lab=sn}
N 1780 -130 1780 -240 {lab=avdd}
N 1780 70 1780 600 {lab=avss}
N 1720 -30 1680 -30 {lab=sn}
N 2100 -130 2100 -240 {lab=avdd}
N 2260 -130 2260 -240 {lab=avdd}
N 2100 190 2100 600 {lab=avss}
N 2100 -70 2100 -30 {lab=outn}
N 2100 -30 2260 -30 {lab=outn}
N 2260 -70 2260 -30 {lab=outn}
N 2100 -30 2100 10 {lab=outn}
N 2260 -30 2320 -30 {lab=outn}
N 2100 70 2100 130 {lab=nandn_mid}
N 1780 -30 2040 -30 {lab=snb}
N 2060 -100 2040 -100 {lab=snb}
N 2040 -100 2040 -30 {lab=snb}
N 2040 -30 2040 40 {lab=snb}
N 2040 40 2060 40 {lab=snb}
N 2540 -70 2540 -30 {lab=spb}
N 2540 -30 2540 10 {lab=spb}
N 2500 -100 2480 -100 {lab=sp}
N 2480 -100 2480 -30 {lab=sp}
N 2480 -30 2480 40 {lab=sp}
N 2480 40 2500 40 {lab=sp}
N 2540 -130 2540 -240 {lab=avdd}
N 2540 70 2540 600 {lab=avss}
N 2480 -30 2440 -30 {lab=sp}
N 2860 -130 2860 -240 {lab=avdd}
N 3020 -130 3020 -240 {lab=avdd}
N 2860 190 2860 600 {lab=avss}
N 2860 -70 2860 -30 {lab=outp}
N 2860 -30 3020 -30 {lab=outp}
N 3020 -70 3020 -30 {lab=outp}
N 2860 -30 2860 10 {lab=outp}
N 3020 -30 3080 -30 {lab=outp}
N 2860 70 2860 130 {lab=nandp_mid}
N 2540 -30 2800 -30 {lab=spb}
N 2820 -100 2800 -100 {lab=spb}
N 2800 -100 2800 -30 {lab=spb}
N 2800 -30 2800 40 {lab=spb}
N 2800 40 2820 40 {lab=spb}
N -760 -240 -580 -240 {lab=avdd}
N -580 -240 -320 -240 {lab=avdd}
N -320 -240 500 -240 {lab=avdd}
N 500 -240 1780 -240 {lab=avdd}
N 1780 -240 2100 -240 {lab=avdd}
N 2100 -240 2260 -240 {lab=avdd}
N 2260 -240 2540 -240 {lab=avdd}
N 2540 -240 2860 -240 {lab=avdd}
N 2860 -240 3020 -240 {lab=avdd}
N -760 600 -580 600 {lab=avss}
N -580 600 -320 600 {lab=avss}
N -320 600 -20 600 {lab=avss}
N -20 600 140 600 {lab=avss}
N 140 600 380 600 {lab=avss}
N 380 600 620 600 {lab=avss}
N 620 600 860 600 {lab=avss}
N 860 600 1020 600 {lab=avss}
N 1020 600 1780 600 {lab=avss}
N 1780 600 2100 600 {lab=avss}
N 2100 600 2540 600 {lab=avss}
N 2540 600 2860 600 {lab=avss}
C {iopin.sym} -760 -240 0 1 {name=p1 lab=avdd}
C {iopin.sym} -760 600 0 1 {name=p2 lab=avss}
C {ipin.sym} -700 310 0 0 {name=p3 lab=clkc}
C {ipin.sym} -160 80 0 0 {name=p4 lab=inp}
C {ipin.sym} 1160 80 0 1 {name=p5 lab=inn}
C {opin.sym} 3080 -30 0 0 {name=p6 lab=outp}
C {opin.sym} 2320 -30 0 0 {name=p7 lab=outn}
C {ipin.sym} -440 -110 0 0 {name=p8 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 240 0 0 {name=Mclkp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 380 0 0 {name=Mclkn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -110 0 0 {name=Mtail l=0.2u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 80 0 0 {name=Minp l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 80 0 1 {name=Minn l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 1 {name=Mlatpn l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=Mlatpp l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 1 {name=Mlatnn l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mlatnp l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 340 0 0 {name=Mrstsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 380 0 1 {name=Mrstsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 200 0 0 {name=Mrstdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 1 {name=Mrstdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -100 0 0 {name=Minvsnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 40 0 0 {name=Minvsnn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -100 0 0 {name=Minvspp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 40 0 0 {name=Minvspn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -100 0 0 {name=Mnandpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=Mnandpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 40 0 0 {name=Mnandna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 160 0 0 {name=Mnandnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -100 0 0 {name=Mnandpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -100 0 0 {name=Mnandpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 40 0 0 {name=Mnandnc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=Mnandnd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -180 0 0 {name=Menp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -40 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 20 2 0 {name=Cneutp model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 20 2 0 {name=Cneutn model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 240 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -580 380 0 1 {name=l2 lab=avss}
C {lab_pin.sym} -500 310 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} -320 -180 0 1 {name=l4 lab=avdd}
C {lab_pin.sym} -320 -40 0 1 {name=l5 lab=avss}
C {lab_wire.sym} -280 -110 0 1 {name=l6 lab=tailb}
C {lab_pin.sym} 500 -110 0 1 {name=l7 lab=avdd}
C {lab_wire.sym} 440 20 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 380 80 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 80 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -100 -10 3 1 {name=l11 lab=clkb}
C {lab_pin.sym} 1100 -10 3 1 {name=l12 lab=clkb}
C {lab_pin.sym} 380 220 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 620 220 0 1 {name=l14 lab=dp}
C {lab_pin.sym} 380 400 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 620 400 0 1 {name=l16 lab=avss}
C {lab_wire.sym} 380 130 0 1 {name=l17 lab=dn}
C {lab_wire.sym} 620 130 0 0 {name=l18 lab=dp}
C {lab_pin.sym} -20 200 0 1 {name=l19 lab=avss}
C {lab_pin.sym} -60 200 0 0 {name=l20 lab=clkb}
C {lab_pin.sym} 1020 200 0 0 {name=l21 lab=avss}
C {lab_pin.sym} 1060 200 0 1 {name=l22 lab=clkb}
C {lab_pin.sym} 140 340 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 100 340 0 0 {name=l24 lab=clkb}
C {lab_pin.sym} 860 380 0 0 {name=l25 lab=avss}
C {lab_pin.sym} 900 380 0 1 {name=l26 lab=clkb}
C {lab_wire.sym} 260 290 0 1 {name=l27 lab=sn}
C {lab_wire.sym} 740 330 0 0 {name=l28 lab=sp}
C {lab_pin.sym} 1780 -100 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 1780 40 0 1 {name=l30 lab=avss}
C {lab_pin.sym} 1680 -30 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 2100 -100 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 2260 -100 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 2100 40 0 1 {name=l34 lab=avss}
C {lab_pin.sym} 2100 160 0 1 {name=l35 lab=avss}
C {lab_wire.sym} 2100 100 0 1 {name=l36 lab=nandn_mid}
C {lab_pin.sym} 2220 -100 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 2060 160 0 0 {name=l38 lab=outp}
C {lab_wire.sym} 1910 -30 0 1 {name=l39 lab=snb}
C {lab_pin.sym} 2540 -100 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 2540 40 0 1 {name=l41 lab=avss}
C {lab_pin.sym} 2440 -30 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 2860 -100 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 3020 -100 0 1 {name=l44 lab=avdd}
C {lab_pin.sym} 2860 40 0 1 {name=l45 lab=avss}
C {lab_pin.sym} 2860 160 0 1 {name=l46 lab=avss}
C {lab_wire.sym} 2860 100 0 1 {name=l47 lab=nandp_mid}
C {lab_pin.sym} 2980 -100 0 0 {name=l48 lab=outn}
C {lab_pin.sym} 2820 160 0 0 {name=l49 lab=outn}
C {lab_wire.sym} 2670 -30 0 1 {name=l50 lab=spb}
