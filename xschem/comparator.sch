v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm, pmos input, nmos reset} 180 -120 0 0 0.3 0.3 {}
T {inverters isolate sn and sp, nand latch holds} 980 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=avss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clkc}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -50 0 0 {name=p6 lab=outp}
C {opin.sym} -300 -20 0 0 {name=p7 lab=outn}
C {ipin.sym} -300 10 0 0 {name=p8 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mclkp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=clkc}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mclkn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=clkc}
C {lab_pin.sym} 20 430 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 400 0 1 {name=l8 lab=avss}
T {drives both resets} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mtail l=0.2u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=tailb}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=avdd}
T {narrow: held on, it keeps 0.1 v of vsd at slow_cold with 0.45 v common mode} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Minp l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=dn}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Minn l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 420 230 0 1 {name=l18 lab=dp}
C {lab_pin.sym} 380 200 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=tail}
T {long channel for low vth, wide for tail headroom} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mlatpn l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=dn}
C {lab_pin.sym} 220 430 0 1 {name=l22 lab=sn}
C {lab_pin.sym} 180 400 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=Mlatpp l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 420 430 0 1 {name=l26 lab=sp}
C {lab_pin.sym} 380 400 0 0 {name=l27 lab=sn}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=dp}
T {body on source for headroom} 460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mlatnn l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l29 lab=sn}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=sp}
C {lab_pin.sym} 220 630 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 220 600 0 1 {name=l32 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mlatnp l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=sp}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=sn}
C {lab_pin.sym} 420 630 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=avss}
T {vtn plus vtp 0.9 v at ss cold} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mrstsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l45 lab=sn}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 620 630 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 620 600 0 1 {name=l48 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mrstsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l49 lab=sp}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 820 630 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 820 600 0 1 {name=l52 lab=avss}
T {small: resets in the clock low half} 580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Mrstdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l53 lab=dn}
C {lab_pin.sym} 580 800 0 0 {name=l54 lab=clkb}
C {lab_pin.sym} 620 830 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 620 800 0 1 {name=l56 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mrstdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l57 lab=dp}
C {lab_pin.sym} 780 800 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 820 830 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 820 800 0 1 {name=l60 lab=avss}
T {drains too: otherwise the pair's gate charge follows earlier decisions onto the floating top nodes} 580 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Minvsnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l85 lab=avdd}
C {lab_pin.sym} 1020 230 0 1 {name=l86 lab=snb}
C {lab_pin.sym} 980 200 0 0 {name=l87 lab=sn}
C {lab_pin.sym} 1020 200 0 1 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Minvsnn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l89 lab=snb}
C {lab_pin.sym} 980 400 0 0 {name=l90 lab=sn}
C {lab_pin.sym} 1020 430 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 1020 400 0 1 {name=l92 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Minvspp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l93 lab=avdd}
C {lab_pin.sym} 1220 230 0 1 {name=l94 lab=spb}
C {lab_pin.sym} 1180 200 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 1220 200 0 1 {name=l96 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Minvspn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l97 lab=spb}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=sp}
C {lab_pin.sym} 1220 430 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 1220 400 0 1 {name=l100 lab=avss}
T {high threshold: quiet while both nodes rise} 980 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mnandpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 1420 230 0 1 {name=l102 lab=outp}
C {lab_pin.sym} 1380 200 0 0 {name=l103 lab=spb}
C {lab_pin.sym} 1420 200 0 1 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=Mnandpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l105 lab=avdd}
C {lab_pin.sym} 1620 230 0 1 {name=l106 lab=outp}
C {lab_pin.sym} 1580 200 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 1620 200 0 1 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=Mnandna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 1380 400 0 0 {name=l110 lab=spb}
C {lab_pin.sym} 1420 430 0 1 {name=l111 lab=nandp_mid}
C {lab_pin.sym} 1420 400 0 1 {name=l112 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mnandnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l113 lab=nandp_mid}
C {lab_pin.sym} 1380 600 0 0 {name=l114 lab=outn}
C {lab_pin.sym} 1420 630 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 1420 600 0 1 {name=l116 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=Mnandpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l117 lab=avdd}
C {lab_pin.sym} 1820 230 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 1780 200 0 0 {name=l119 lab=snb}
C {lab_pin.sym} 1820 200 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=Mnandpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l121 lab=avdd}
C {lab_pin.sym} 2020 230 0 1 {name=l122 lab=outn}
C {lab_pin.sym} 1980 200 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 2020 200 0 1 {name=l124 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mnandnc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l125 lab=outn}
C {lab_pin.sym} 1780 400 0 0 {name=l126 lab=snb}
C {lab_pin.sym} 1820 430 0 1 {name=l127 lab=nandn_mid}
C {lab_pin.sym} 1820 400 0 1 {name=l128 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Mnandnd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l129 lab=nandn_mid}
C {lab_pin.sym} 1780 600 0 0 {name=l130 lab=outp}
C {lab_pin.sym} 1820 630 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 1820 600 0 1 {name=l132 lab=avss}
T {each output drives one buf_1} 1380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=Menp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l140 lab=avdd}
C {lab_pin.sym} -180 230 0 1 {name=l141 lab=tailb}
C {lab_pin.sym} -220 200 0 0 {name=l142 lab=en}
C {lab_pin.sym} -180 200 0 1 {name=l143 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l144 lab=tailb}
C {lab_pin.sym} -220 400 0 0 {name=l145 lab=en}
C {lab_pin.sym} -180 430 0 1 {name=l146 lab=avss}
C {lab_pin.sym} -180 400 0 1 {name=l147 lab=avss}
T {tail held on through a conversion, reset halves too, so its recharge never kicks the top nodes at the evaluate edge; off while tracking and in power-down} -420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=Cneutp model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 1 {name=l148 lab=inp}
C {lab_pin.sym} 2200 230 0 1 {name=l149 lab=clkb}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=Cneutn model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l150 lab=inn}
C {lab_pin.sym} 2400 230 0 1 {name=l151 lab=clkb}
T {6.3 fF each: clkb's fall at the evaluate edge takes back the charge that the drains' rise puts on the top nodes through the pair, so the legs' unequal plates see no common-mode ramp while the pair decides; sized at the trip-point bench over the three corners} 2180 260 0 0 0.2 0.2 {}
