v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=s_in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 160 0 0 {name=p5 lab=up8}
C {ipin.sym} -400 200 0 0 {name=p6 lab=up7}
C {ipin.sym} -400 240 0 0 {name=p7 lab=up6}
C {ipin.sym} -400 280 0 0 {name=p8 lab=up5}
C {ipin.sym} -400 320 0 0 {name=p9 lab=up4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=up3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=up2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=up1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=up0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=dn8}
C {ipin.sym} -400 560 0 0 {name=p15 lab=dn7}
C {ipin.sym} -400 600 0 0 {name=p16 lab=dn6}
C {ipin.sym} -400 640 0 0 {name=p17 lab=dn5}
C {ipin.sym} -400 680 0 0 {name=p18 lab=dn4}
C {ipin.sym} -400 720 0 0 {name=p19 lab=dn3}
C {ipin.sym} -400 760 0 0 {name=p20 lab=dn2}
C {ipin.sym} -400 800 0 0 {name=p21 lab=dn1}
C {ipin.sym} -400 840 0 0 {name=p22 lab=dn0}
C {opin.sym} -400 880 0 0 {name=p23 lab=s_in_b}
C {opin.sym} -400 920 0 0 {name=p24 lab=tie}
C {opin.sym} -400 960 0 0 {name=p25 lab=vm_gate8}
C {opin.sym} -400 1000 0 0 {name=p26 lab=vm_gate7}
C {opin.sym} -400 1040 0 0 {name=p27 lab=vm_gate6}
C {opin.sym} -400 1080 0 0 {name=p28 lab=vm_gate5}
C {opin.sym} -400 1120 0 0 {name=p29 lab=vm_gate4}
C {opin.sym} -400 1160 0 0 {name=p30 lab=vm_gate3}
C {opin.sym} -400 1200 0 0 {name=p31 lab=vm_gate2}
C {opin.sym} -400 1240 0 0 {name=p32 lab=vm_gate1}
C {opin.sym} -400 1280 0 0 {name=p33 lab=vm_gate0}
C {opin.sym} -400 1320 0 0 {name=p34 lab=up_ref_b8}
C {opin.sym} -400 1360 0 0 {name=p35 lab=up_ref_b7}
C {opin.sym} -400 1400 0 0 {name=p36 lab=up_ref_b6}
C {opin.sym} -400 1440 0 0 {name=p37 lab=up_ref_b5}
C {opin.sym} -400 1480 0 0 {name=p38 lab=up_ref_b4}
C {opin.sym} -400 1520 0 0 {name=p39 lab=up_ref_b3}
C {opin.sym} -400 1560 0 0 {name=p40 lab=up_ref_b2}
C {opin.sym} -400 1600 0 0 {name=p41 lab=up_ref_b1}
C {opin.sym} -400 1640 0 0 {name=p42 lab=up_ref_b0}
C {opin.sym} -400 1680 0 0 {name=p43 lab=dn_ref_b8}
C {opin.sym} -400 1720 0 0 {name=p44 lab=dn_ref_b7}
C {opin.sym} -400 1760 0 0 {name=p45 lab=dn_ref_b6}
C {opin.sym} -400 1800 0 0 {name=p46 lab=dn_ref_b5}
C {opin.sym} -400 1840 0 0 {name=p47 lab=dn_ref_b4}
C {opin.sym} -400 1880 0 0 {name=p48 lab=dn_ref_b3}
C {opin.sym} -400 1920 0 0 {name=p49 lab=dn_ref_b2}
C {opin.sym} -400 1960 0 0 {name=p50 lab=dn_ref_b1}
C {opin.sym} -400 2000 0 0 {name=p51 lab=dn_ref_b0}
C {opin.sym} -400 2040 0 0 {name=p52 lab=up_vss8}
C {opin.sym} -400 2080 0 0 {name=p53 lab=up_vss7}
C {opin.sym} -400 2120 0 0 {name=p54 lab=up_vss6}
C {opin.sym} -400 2160 0 0 {name=p55 lab=up_vss5}
C {opin.sym} -400 2200 0 0 {name=p56 lab=up_vss4}
C {opin.sym} -400 2240 0 0 {name=p57 lab=up_vss3}
C {opin.sym} -400 2280 0 0 {name=p58 lab=up_vss2}
C {opin.sym} -400 2320 0 0 {name=p59 lab=up_vss1}
C {opin.sym} -400 2360 0 0 {name=p60 lab=up_vss0}
C {opin.sym} -400 2400 0 0 {name=p61 lab=dn_vss8}
C {opin.sym} -400 2440 0 0 {name=p62 lab=dn_vss7}
C {opin.sym} -400 2480 0 0 {name=p63 lab=dn_vss6}
C {opin.sym} -400 2520 0 0 {name=p64 lab=dn_vss5}
C {opin.sym} -400 2560 0 0 {name=p65 lab=dn_vss4}
C {opin.sym} -400 2600 0 0 {name=p66 lab=dn_vss3}
C {opin.sym} -400 2640 0 0 {name=p67 lab=dn_vss2}
C {opin.sym} -400 2680 0 0 {name=p68 lab=dn_vss1}
C {opin.sym} -400 2720 0 0 {name=p69 lab=dn_vss0}
T {typed by split_dac.py, edit the script} 0 -400 0 0 0.4 0.4 {}
T {bit 8: drives legs sized for tau 0.55 ns} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vm_gate8}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up8}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {ratioed 6:1 over the stack} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vm_gate8}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=dn8}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vm_gate8}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=s_in}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=s_in_late}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vm_stack8_0}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=avdd}
T {three high on the msb group, so wider there} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M5 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=vm_stack8_0}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=up_vss8}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=vm_stack8_1}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.13u w=5.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=vm_stack8_1}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=dn_vss8}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=vm_gate8}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=up8}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=up_ref_b8}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=avdd}
T {vref gate} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M8 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=up_ref_b8}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=up8}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=vm_gate8}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=up_ref_b8}
C {lab_pin.sym} 220 430 0 1 {name=l35 lab=up_vss8}
C {lab_pin.sym} 220 400 0 1 {name=l36 lab=avdd}
T {vss gate, follows vref gate} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=up_vss8}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=up_ref_b8}
C {lab_pin.sym} 220 630 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M11 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=dn8}
C {lab_pin.sym} 420 430 0 1 {name=l43 lab=dn_ref_b8}
C {lab_pin.sym} 420 400 0 1 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M12 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=dn_ref_b8}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=dn8}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=vm_gate8}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=dn_ref_b8}
C {lab_pin.sym} 620 430 0 1 {name=l51 lab=dn_vss8}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=dn_vss8}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=dn_ref_b8}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=avss}
T {bit 7: drives legs sized for tau 0.55 ns} 900 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M15 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=vm_gate7}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=up7}
C {lab_pin.sym} 920 30 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=avss}
T {ratioed 6:1 over the stack} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l61 lab=vm_gate7}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=dn7}
C {lab_pin.sym} 1120 30 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 1120 0 0 1 {name=l64 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M17 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l65 lab=vm_gate7}
C {lab_pin.sym} 1280 0 0 0 {name=l66 lab=s_in}
C {lab_pin.sym} 1320 30 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 1320 0 0 1 {name=l68 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M18 l=0.13u w=2.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l69 lab=avdd}
C {lab_pin.sym} 880 200 0 0 {name=l70 lab=s_in_late}
C {lab_pin.sym} 920 230 0 1 {name=l71 lab=vm_stack7_0}
C {lab_pin.sym} 920 200 0 1 {name=l72 lab=avdd}
T {three high on the msb group, so wider there} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M19 l=0.13u w=2.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l73 lab=vm_stack7_0}
C {lab_pin.sym} 1080 200 0 0 {name=l74 lab=up_vss7}
C {lab_pin.sym} 1120 230 0 1 {name=l75 lab=vm_stack7_1}
C {lab_pin.sym} 1120 200 0 1 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M20 l=0.13u w=2.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l77 lab=vm_stack7_1}
C {lab_pin.sym} 1280 200 0 0 {name=l78 lab=dn_vss7}
C {lab_pin.sym} 1320 230 0 1 {name=l79 lab=vm_gate7}
C {lab_pin.sym} 1320 200 0 1 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 880 400 0 0 {name=l82 lab=up7}
C {lab_pin.sym} 920 430 0 1 {name=l83 lab=up_ref_b7}
C {lab_pin.sym} 920 400 0 1 {name=l84 lab=avdd}
T {vref gate} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=up_ref_b7}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=up7}
C {lab_pin.sym} 920 630 0 1 {name=l87 lab=vm_gate7}
C {lab_pin.sym} 920 600 0 1 {name=l88 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} 1080 400 0 0 {name=l90 lab=up_ref_b7}
C {lab_pin.sym} 1120 430 0 1 {name=l91 lab=up_vss7}
C {lab_pin.sym} 1120 400 0 1 {name=l92 lab=avdd}
T {vss gate, follows vref gate} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l93 lab=up_vss7}
C {lab_pin.sym} 1080 600 0 0 {name=l94 lab=up_ref_b7}
C {lab_pin.sym} 1120 630 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1120 600 0 1 {name=l96 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 1280 400 0 0 {name=l98 lab=dn7}
C {lab_pin.sym} 1320 430 0 1 {name=l99 lab=dn_ref_b7}
C {lab_pin.sym} 1320 400 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l101 lab=dn_ref_b7}
C {lab_pin.sym} 1280 600 0 0 {name=l102 lab=dn7}
C {lab_pin.sym} 1320 630 0 1 {name=l103 lab=vm_gate7}
C {lab_pin.sym} 1320 600 0 1 {name=l104 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l105 lab=avdd}
C {lab_pin.sym} 1480 400 0 0 {name=l106 lab=dn_ref_b7}
C {lab_pin.sym} 1520 430 0 1 {name=l107 lab=dn_vss7}
C {lab_pin.sym} 1520 400 0 1 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l109 lab=dn_vss7}
C {lab_pin.sym} 1480 600 0 0 {name=l110 lab=dn_ref_b7}
C {lab_pin.sym} 1520 630 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 1520 600 0 1 {name=l112 lab=avss}
T {bit 6: drives legs sized for tau 0.55 ns} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l113 lab=vm_gate6}
C {lab_pin.sym} 1780 0 0 0 {name=l114 lab=up6}
C {lab_pin.sym} 1820 30 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 1820 0 0 1 {name=l116 lab=avss}
T {ratioed 6:1 over the stack} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M30 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l117 lab=vm_gate6}
C {lab_pin.sym} 1980 0 0 0 {name=l118 lab=dn6}
C {lab_pin.sym} 2020 30 0 1 {name=l119 lab=avss}
C {lab_pin.sym} 2020 0 0 1 {name=l120 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M31 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l121 lab=vm_gate6}
C {lab_pin.sym} 2180 0 0 0 {name=l122 lab=s_in}
C {lab_pin.sym} 2220 30 0 1 {name=l123 lab=avss}
C {lab_pin.sym} 2220 0 0 1 {name=l124 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M32 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l125 lab=avdd}
C {lab_pin.sym} 1780 200 0 0 {name=l126 lab=s_in_late}
C {lab_pin.sym} 1820 230 0 1 {name=l127 lab=vm_stack6_0}
C {lab_pin.sym} 1820 200 0 1 {name=l128 lab=avdd}
T {three high on the msb group, so wider there} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M33 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l129 lab=vm_stack6_0}
C {lab_pin.sym} 1980 200 0 0 {name=l130 lab=up_vss6}
C {lab_pin.sym} 2020 230 0 1 {name=l131 lab=vm_stack6_1}
C {lab_pin.sym} 2020 200 0 1 {name=l132 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=M34 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l133 lab=vm_stack6_1}
C {lab_pin.sym} 2180 200 0 0 {name=l134 lab=dn_vss6}
C {lab_pin.sym} 2220 230 0 1 {name=l135 lab=vm_gate6}
C {lab_pin.sym} 2220 200 0 1 {name=l136 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l137 lab=avdd}
C {lab_pin.sym} 1780 400 0 0 {name=l138 lab=up6}
C {lab_pin.sym} 1820 430 0 1 {name=l139 lab=up_ref_b6}
C {lab_pin.sym} 1820 400 0 1 {name=l140 lab=avdd}
T {vref gate} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l141 lab=up_ref_b6}
C {lab_pin.sym} 1780 600 0 0 {name=l142 lab=up6}
C {lab_pin.sym} 1820 630 0 1 {name=l143 lab=vm_gate6}
C {lab_pin.sym} 1820 600 0 1 {name=l144 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l145 lab=avdd}
C {lab_pin.sym} 1980 400 0 0 {name=l146 lab=up_ref_b6}
C {lab_pin.sym} 2020 430 0 1 {name=l147 lab=up_vss6}
C {lab_pin.sym} 2020 400 0 1 {name=l148 lab=avdd}
T {vss gate, follows vref gate} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l149 lab=up_vss6}
C {lab_pin.sym} 1980 600 0 0 {name=l150 lab=up_ref_b6}
C {lab_pin.sym} 2020 630 0 1 {name=l151 lab=avss}
C {lab_pin.sym} 2020 600 0 1 {name=l152 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l153 lab=avdd}
C {lab_pin.sym} 2180 400 0 0 {name=l154 lab=dn6}
C {lab_pin.sym} 2220 430 0 1 {name=l155 lab=dn_ref_b6}
C {lab_pin.sym} 2220 400 0 1 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l157 lab=dn_ref_b6}
C {lab_pin.sym} 2180 600 0 0 {name=l158 lab=dn6}
C {lab_pin.sym} 2220 630 0 1 {name=l159 lab=vm_gate6}
C {lab_pin.sym} 2220 600 0 1 {name=l160 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l161 lab=avdd}
C {lab_pin.sym} 2380 400 0 0 {name=l162 lab=dn_ref_b6}
C {lab_pin.sym} 2420 430 0 1 {name=l163 lab=dn_vss6}
C {lab_pin.sym} 2420 400 0 1 {name=l164 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l165 lab=dn_vss6}
C {lab_pin.sym} 2380 600 0 0 {name=l166 lab=dn_ref_b6}
C {lab_pin.sym} 2420 630 0 1 {name=l167 lab=avss}
C {lab_pin.sym} 2420 600 0 1 {name=l168 lab=avss}
T {bit 5: drives legs sized for tau 0.8 ns} 2700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l169 lab=vm_gate5}
C {lab_pin.sym} 2680 0 0 0 {name=l170 lab=up5}
C {lab_pin.sym} 2720 30 0 1 {name=l171 lab=avss}
C {lab_pin.sym} 2720 0 0 1 {name=l172 lab=avss}
T {ratioed 6:1 over the stack} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M44 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l173 lab=vm_gate5}
C {lab_pin.sym} 2880 0 0 0 {name=l174 lab=dn5}
C {lab_pin.sym} 2920 30 0 1 {name=l175 lab=avss}
C {lab_pin.sym} 2920 0 0 1 {name=l176 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=M45 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l177 lab=avdd}
C {lab_pin.sym} 2680 200 0 0 {name=l178 lab=up_vss5}
C {lab_pin.sym} 2720 230 0 1 {name=l179 lab=vm_stack5_0}
C {lab_pin.sym} 2720 200 0 1 {name=l180 lab=avdd}
T {vm gate rise in 0.5 ns} 2740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=M46 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l181 lab=vm_stack5_0}
C {lab_pin.sym} 2880 200 0 0 {name=l182 lab=dn_vss5}
C {lab_pin.sym} 2920 230 0 1 {name=l183 lab=vm_gate5}
C {lab_pin.sym} 2920 200 0 1 {name=l184 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=M47 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l185 lab=avdd}
C {lab_pin.sym} 2680 400 0 0 {name=l186 lab=up5}
C {lab_pin.sym} 2720 430 0 1 {name=l187 lab=up_ref_b5}
C {lab_pin.sym} 2720 400 0 1 {name=l188 lab=avdd}
T {vref gate} 2740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=M48 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l189 lab=up_ref_b5}
C {lab_pin.sym} 2680 600 0 0 {name=l190 lab=up5}
C {lab_pin.sym} 2720 630 0 1 {name=l191 lab=vm_gate5}
C {lab_pin.sym} 2720 600 0 1 {name=l192 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 400 0 0 {name=M49 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 370 0 1 {name=l193 lab=avdd}
C {lab_pin.sym} 2880 400 0 0 {name=l194 lab=up_ref_b5}
C {lab_pin.sym} 2920 430 0 1 {name=l195 lab=up_vss5}
C {lab_pin.sym} 2920 400 0 1 {name=l196 lab=avdd}
T {vss gate, follows vref gate} 2940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 600 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 570 0 1 {name=l197 lab=up_vss5}
C {lab_pin.sym} 2880 600 0 0 {name=l198 lab=up_ref_b5}
C {lab_pin.sym} 2920 630 0 1 {name=l199 lab=avss}
C {lab_pin.sym} 2920 600 0 1 {name=l200 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 400 0 0 {name=M51 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l201 lab=avdd}
C {lab_pin.sym} 3080 400 0 0 {name=l202 lab=dn5}
C {lab_pin.sym} 3120 430 0 1 {name=l203 lab=dn_ref_b5}
C {lab_pin.sym} 3120 400 0 1 {name=l204 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=M52 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=l205 lab=dn_ref_b5}
C {lab_pin.sym} 3080 600 0 0 {name=l206 lab=dn5}
C {lab_pin.sym} 3120 630 0 1 {name=l207 lab=vm_gate5}
C {lab_pin.sym} 3120 600 0 1 {name=l208 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=M53 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l209 lab=avdd}
C {lab_pin.sym} 3280 400 0 0 {name=l210 lab=dn_ref_b5}
C {lab_pin.sym} 3320 430 0 1 {name=l211 lab=dn_vss5}
C {lab_pin.sym} 3320 400 0 1 {name=l212 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l213 lab=dn_vss5}
C {lab_pin.sym} 3280 600 0 0 {name=l214 lab=dn_ref_b5}
C {lab_pin.sym} 3320 630 0 1 {name=l215 lab=avss}
C {lab_pin.sym} 3320 600 0 1 {name=l216 lab=avss}
T {bit 4: drives legs sized for tau 0.8 ns} 3600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l217 lab=vm_gate4}
C {lab_pin.sym} 3580 0 0 0 {name=l218 lab=up4}
C {lab_pin.sym} 3620 30 0 1 {name=l219 lab=avss}
C {lab_pin.sym} 3620 0 0 1 {name=l220 lab=avss}
T {ratioed 6:1 over the stack} 3640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l221 lab=vm_gate4}
C {lab_pin.sym} 3780 0 0 0 {name=l222 lab=dn4}
C {lab_pin.sym} 3820 30 0 1 {name=l223 lab=avss}
C {lab_pin.sym} 3820 0 0 1 {name=l224 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=M57 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l225 lab=avdd}
C {lab_pin.sym} 3580 200 0 0 {name=l226 lab=up_vss4}
C {lab_pin.sym} 3620 230 0 1 {name=l227 lab=vm_stack4_0}
C {lab_pin.sym} 3620 200 0 1 {name=l228 lab=avdd}
T {vm gate rise in 0.5 ns} 3640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 200 0 0 {name=M58 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l229 lab=vm_stack4_0}
C {lab_pin.sym} 3780 200 0 0 {name=l230 lab=dn_vss4}
C {lab_pin.sym} 3820 230 0 1 {name=l231 lab=vm_gate4}
C {lab_pin.sym} 3820 200 0 1 {name=l232 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=M59 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l233 lab=avdd}
C {lab_pin.sym} 3580 400 0 0 {name=l234 lab=up4}
C {lab_pin.sym} 3620 430 0 1 {name=l235 lab=up_ref_b4}
C {lab_pin.sym} 3620 400 0 1 {name=l236 lab=avdd}
T {vref gate} 3640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=M60 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l237 lab=up_ref_b4}
C {lab_pin.sym} 3580 600 0 0 {name=l238 lab=up4}
C {lab_pin.sym} 3620 630 0 1 {name=l239 lab=vm_gate4}
C {lab_pin.sym} 3620 600 0 1 {name=l240 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 400 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 1 {name=l241 lab=avdd}
C {lab_pin.sym} 3780 400 0 0 {name=l242 lab=up_ref_b4}
C {lab_pin.sym} 3820 430 0 1 {name=l243 lab=up_vss4}
C {lab_pin.sym} 3820 400 0 1 {name=l244 lab=avdd}
T {vss gate, follows vref gate} 3840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 1 {name=l245 lab=up_vss4}
C {lab_pin.sym} 3780 600 0 0 {name=l246 lab=up_ref_b4}
C {lab_pin.sym} 3820 630 0 1 {name=l247 lab=avss}
C {lab_pin.sym} 3820 600 0 1 {name=l248 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 400 0 0 {name=M63 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l249 lab=avdd}
C {lab_pin.sym} 3980 400 0 0 {name=l250 lab=dn4}
C {lab_pin.sym} 4020 430 0 1 {name=l251 lab=dn_ref_b4}
C {lab_pin.sym} 4020 400 0 1 {name=l252 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=M64 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l253 lab=dn_ref_b4}
C {lab_pin.sym} 3980 600 0 0 {name=l254 lab=dn4}
C {lab_pin.sym} 4020 630 0 1 {name=l255 lab=vm_gate4}
C {lab_pin.sym} 4020 600 0 1 {name=l256 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l257 lab=avdd}
C {lab_pin.sym} 4180 400 0 0 {name=l258 lab=dn_ref_b4}
C {lab_pin.sym} 4220 430 0 1 {name=l259 lab=dn_vss4}
C {lab_pin.sym} 4220 400 0 1 {name=l260 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 600 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l261 lab=dn_vss4}
C {lab_pin.sym} 4180 600 0 0 {name=l262 lab=dn_ref_b4}
C {lab_pin.sym} 4220 630 0 1 {name=l263 lab=avss}
C {lab_pin.sym} 4220 600 0 1 {name=l264 lab=avss}
T {bit 3: drives legs sized for tau 0.8 ns} 4500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l265 lab=vm_gate3}
C {lab_pin.sym} 4480 0 0 0 {name=l266 lab=up3}
C {lab_pin.sym} 4520 30 0 1 {name=l267 lab=avss}
C {lab_pin.sym} 4520 0 0 1 {name=l268 lab=avss}
T {ratioed 6:1 over the stack} 4540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 0 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 1 {name=l269 lab=vm_gate3}
C {lab_pin.sym} 4680 0 0 0 {name=l270 lab=dn3}
C {lab_pin.sym} 4720 30 0 1 {name=l271 lab=avss}
C {lab_pin.sym} 4720 0 0 1 {name=l272 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 200 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=l273 lab=avdd}
C {lab_pin.sym} 4480 200 0 0 {name=l274 lab=up_vss3}
C {lab_pin.sym} 4520 230 0 1 {name=l275 lab=vm_stack3_0}
C {lab_pin.sym} 4520 200 0 1 {name=l276 lab=avdd}
T {vm gate rise in 0.5 ns} 4540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 200 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 170 0 1 {name=l277 lab=vm_stack3_0}
C {lab_pin.sym} 4680 200 0 0 {name=l278 lab=dn_vss3}
C {lab_pin.sym} 4720 230 0 1 {name=l279 lab=vm_gate3}
C {lab_pin.sym} 4720 200 0 1 {name=l280 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 400 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l281 lab=avdd}
C {lab_pin.sym} 4480 400 0 0 {name=l282 lab=up3}
C {lab_pin.sym} 4520 430 0 1 {name=l283 lab=up_ref_b3}
C {lab_pin.sym} 4520 400 0 1 {name=l284 lab=avdd}
T {vref gate} 4540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 600 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 1 {name=l285 lab=up_ref_b3}
C {lab_pin.sym} 4480 600 0 0 {name=l286 lab=up3}
C {lab_pin.sym} 4520 630 0 1 {name=l287 lab=vm_gate3}
C {lab_pin.sym} 4520 600 0 1 {name=l288 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 400 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 370 0 1 {name=l289 lab=avdd}
C {lab_pin.sym} 4680 400 0 0 {name=l290 lab=up_ref_b3}
C {lab_pin.sym} 4720 430 0 1 {name=l291 lab=up_vss3}
C {lab_pin.sym} 4720 400 0 1 {name=l292 lab=avdd}
T {vss gate, follows vref gate} 4740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 600 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 570 0 1 {name=l293 lab=up_vss3}
C {lab_pin.sym} 4680 600 0 0 {name=l294 lab=up_ref_b3}
C {lab_pin.sym} 4720 630 0 1 {name=l295 lab=avss}
C {lab_pin.sym} 4720 600 0 1 {name=l296 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 400 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 370 0 1 {name=l297 lab=avdd}
C {lab_pin.sym} 4880 400 0 0 {name=l298 lab=dn3}
C {lab_pin.sym} 4920 430 0 1 {name=l299 lab=dn_ref_b3}
C {lab_pin.sym} 4920 400 0 1 {name=l300 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 600 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 570 0 1 {name=l301 lab=dn_ref_b3}
C {lab_pin.sym} 4880 600 0 0 {name=l302 lab=dn3}
C {lab_pin.sym} 4920 630 0 1 {name=l303 lab=vm_gate3}
C {lab_pin.sym} 4920 600 0 1 {name=l304 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 400 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 370 0 1 {name=l305 lab=avdd}
C {lab_pin.sym} 5080 400 0 0 {name=l306 lab=dn_ref_b3}
C {lab_pin.sym} 5120 430 0 1 {name=l307 lab=dn_vss3}
C {lab_pin.sym} 5120 400 0 1 {name=l308 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 600 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 570 0 1 {name=l309 lab=dn_vss3}
C {lab_pin.sym} 5080 600 0 0 {name=l310 lab=dn_ref_b3}
C {lab_pin.sym} 5120 630 0 1 {name=l311 lab=avss}
C {lab_pin.sym} 5120 600 0 1 {name=l312 lab=avss}
T {bit 2: drives legs sized for tau 1.2 ns} 5400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=M79 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l313 lab=vm_gate2}
C {lab_pin.sym} 5380 0 0 0 {name=l314 lab=up2}
C {lab_pin.sym} 5420 30 0 1 {name=l315 lab=avss}
C {lab_pin.sym} 5420 0 0 1 {name=l316 lab=avss}
T {ratioed 6:1 over the stack} 5440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=M80 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l317 lab=vm_gate2}
C {lab_pin.sym} 5580 0 0 0 {name=l318 lab=dn2}
C {lab_pin.sym} 5620 30 0 1 {name=l319 lab=avss}
C {lab_pin.sym} 5620 0 0 1 {name=l320 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 200 0 0 {name=M81 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l321 lab=avdd}
C {lab_pin.sym} 5380 200 0 0 {name=l322 lab=up_vss2}
C {lab_pin.sym} 5420 230 0 1 {name=l323 lab=vm_stack2_0}
C {lab_pin.sym} 5420 200 0 1 {name=l324 lab=avdd}
T {vm gate rise in 0.5 ns} 5440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 200 0 0 {name=M82 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l325 lab=vm_stack2_0}
C {lab_pin.sym} 5580 200 0 0 {name=l326 lab=dn_vss2}
C {lab_pin.sym} 5620 230 0 1 {name=l327 lab=vm_gate2}
C {lab_pin.sym} 5620 200 0 1 {name=l328 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 400 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l329 lab=avdd}
C {lab_pin.sym} 5380 400 0 0 {name=l330 lab=up2}
C {lab_pin.sym} 5420 430 0 1 {name=l331 lab=up_ref_b2}
C {lab_pin.sym} 5420 400 0 1 {name=l332 lab=avdd}
T {vref gate} 5440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 600 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 570 0 1 {name=l333 lab=up_ref_b2}
C {lab_pin.sym} 5380 600 0 0 {name=l334 lab=up2}
C {lab_pin.sym} 5420 630 0 1 {name=l335 lab=vm_gate2}
C {lab_pin.sym} 5420 600 0 1 {name=l336 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 400 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l337 lab=avdd}
C {lab_pin.sym} 5580 400 0 0 {name=l338 lab=up_ref_b2}
C {lab_pin.sym} 5620 430 0 1 {name=l339 lab=up_vss2}
C {lab_pin.sym} 5620 400 0 1 {name=l340 lab=avdd}
T {vss gate, follows vref gate} 5640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 600 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l341 lab=up_vss2}
C {lab_pin.sym} 5580 600 0 0 {name=l342 lab=up_ref_b2}
C {lab_pin.sym} 5620 630 0 1 {name=l343 lab=avss}
C {lab_pin.sym} 5620 600 0 1 {name=l344 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 400 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 370 0 1 {name=l345 lab=avdd}
C {lab_pin.sym} 5780 400 0 0 {name=l346 lab=dn2}
C {lab_pin.sym} 5820 430 0 1 {name=l347 lab=dn_ref_b2}
C {lab_pin.sym} 5820 400 0 1 {name=l348 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 600 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 570 0 1 {name=l349 lab=dn_ref_b2}
C {lab_pin.sym} 5780 600 0 0 {name=l350 lab=dn2}
C {lab_pin.sym} 5820 630 0 1 {name=l351 lab=vm_gate2}
C {lab_pin.sym} 5820 600 0 1 {name=l352 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 400 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 370 0 1 {name=l353 lab=avdd}
C {lab_pin.sym} 5980 400 0 0 {name=l354 lab=dn_ref_b2}
C {lab_pin.sym} 6020 430 0 1 {name=l355 lab=dn_vss2}
C {lab_pin.sym} 6020 400 0 1 {name=l356 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 600 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 570 0 1 {name=l357 lab=dn_vss2}
C {lab_pin.sym} 5980 600 0 0 {name=l358 lab=dn_ref_b2}
C {lab_pin.sym} 6020 630 0 1 {name=l359 lab=avss}
C {lab_pin.sym} 6020 600 0 1 {name=l360 lab=avss}
T {bit 1: drives legs sized for tau 1.2 ns} 6300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 0 0 0 {name=M91 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l361 lab=vm_gate1}
C {lab_pin.sym} 6280 0 0 0 {name=l362 lab=up1}
C {lab_pin.sym} 6320 30 0 1 {name=l363 lab=avss}
C {lab_pin.sym} 6320 0 0 1 {name=l364 lab=avss}
T {ratioed 6:1 over the stack} 6340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 0 0 0 {name=M92 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 -30 0 1 {name=l365 lab=vm_gate1}
C {lab_pin.sym} 6480 0 0 0 {name=l366 lab=dn1}
C {lab_pin.sym} 6520 30 0 1 {name=l367 lab=avss}
C {lab_pin.sym} 6520 0 0 1 {name=l368 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 200 0 0 {name=M93 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 170 0 1 {name=l369 lab=avdd}
C {lab_pin.sym} 6280 200 0 0 {name=l370 lab=up_vss1}
C {lab_pin.sym} 6320 230 0 1 {name=l371 lab=vm_stack1_0}
C {lab_pin.sym} 6320 200 0 1 {name=l372 lab=avdd}
T {vm gate rise in 0.5 ns} 6340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 200 0 0 {name=M94 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6520 170 0 1 {name=l373 lab=vm_stack1_0}
C {lab_pin.sym} 6480 200 0 0 {name=l374 lab=dn_vss1}
C {lab_pin.sym} 6520 230 0 1 {name=l375 lab=vm_gate1}
C {lab_pin.sym} 6520 200 0 1 {name=l376 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 400 0 0 {name=M95 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 370 0 1 {name=l377 lab=avdd}
C {lab_pin.sym} 6280 400 0 0 {name=l378 lab=up1}
C {lab_pin.sym} 6320 430 0 1 {name=l379 lab=up_ref_b1}
C {lab_pin.sym} 6320 400 0 1 {name=l380 lab=avdd}
T {vref gate} 6340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 600 0 0 {name=M96 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 570 0 1 {name=l381 lab=up_ref_b1}
C {lab_pin.sym} 6280 600 0 0 {name=l382 lab=up1}
C {lab_pin.sym} 6320 630 0 1 {name=l383 lab=vm_gate1}
C {lab_pin.sym} 6320 600 0 1 {name=l384 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 400 0 0 {name=M97 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6520 370 0 1 {name=l385 lab=avdd}
C {lab_pin.sym} 6480 400 0 0 {name=l386 lab=up_ref_b1}
C {lab_pin.sym} 6520 430 0 1 {name=l387 lab=up_vss1}
C {lab_pin.sym} 6520 400 0 1 {name=l388 lab=avdd}
T {vss gate, follows vref gate} 6540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 600 0 0 {name=M98 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 570 0 1 {name=l389 lab=up_vss1}
C {lab_pin.sym} 6480 600 0 0 {name=l390 lab=up_ref_b1}
C {lab_pin.sym} 6520 630 0 1 {name=l391 lab=avss}
C {lab_pin.sym} 6520 600 0 1 {name=l392 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 400 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 370 0 1 {name=l393 lab=avdd}
C {lab_pin.sym} 6680 400 0 0 {name=l394 lab=dn1}
C {lab_pin.sym} 6720 430 0 1 {name=l395 lab=dn_ref_b1}
C {lab_pin.sym} 6720 400 0 1 {name=l396 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 600 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 570 0 1 {name=l397 lab=dn_ref_b1}
C {lab_pin.sym} 6680 600 0 0 {name=l398 lab=dn1}
C {lab_pin.sym} 6720 630 0 1 {name=l399 lab=vm_gate1}
C {lab_pin.sym} 6720 600 0 1 {name=l400 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 400 0 0 {name=M101 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6920 370 0 1 {name=l401 lab=avdd}
C {lab_pin.sym} 6880 400 0 0 {name=l402 lab=dn_ref_b1}
C {lab_pin.sym} 6920 430 0 1 {name=l403 lab=dn_vss1}
C {lab_pin.sym} 6920 400 0 1 {name=l404 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 600 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 570 0 1 {name=l405 lab=dn_vss1}
C {lab_pin.sym} 6880 600 0 0 {name=l406 lab=dn_ref_b1}
C {lab_pin.sym} 6920 630 0 1 {name=l407 lab=avss}
C {lab_pin.sym} 6920 600 0 1 {name=l408 lab=avss}
T {bit 0: drives legs sized for tau 1.2 ns} 7200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 0 0 0 {name=M103 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l409 lab=vm_gate0}
C {lab_pin.sym} 7180 0 0 0 {name=l410 lab=up0}
C {lab_pin.sym} 7220 30 0 1 {name=l411 lab=avss}
C {lab_pin.sym} 7220 0 0 1 {name=l412 lab=avss}
T {ratioed 6:1 over the stack} 7240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 0 0 0 {name=M104 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -30 0 1 {name=l413 lab=vm_gate0}
C {lab_pin.sym} 7380 0 0 0 {name=l414 lab=dn0}
C {lab_pin.sym} 7420 30 0 1 {name=l415 lab=avss}
C {lab_pin.sym} 7420 0 0 1 {name=l416 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 200 0 0 {name=M105 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 170 0 1 {name=l417 lab=avdd}
C {lab_pin.sym} 7180 200 0 0 {name=l418 lab=up_vss0}
C {lab_pin.sym} 7220 230 0 1 {name=l419 lab=vm_stack0_0}
C {lab_pin.sym} 7220 200 0 1 {name=l420 lab=avdd}
T {vm gate rise in 0.5 ns} 7240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 200 0 0 {name=M106 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 170 0 1 {name=l421 lab=vm_stack0_0}
C {lab_pin.sym} 7380 200 0 0 {name=l422 lab=dn_vss0}
C {lab_pin.sym} 7420 230 0 1 {name=l423 lab=vm_gate0}
C {lab_pin.sym} 7420 200 0 1 {name=l424 lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 400 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 370 0 1 {name=l425 lab=avdd}
C {lab_pin.sym} 7180 400 0 0 {name=l426 lab=up0}
C {lab_pin.sym} 7220 430 0 1 {name=l427 lab=up_ref_b0}
C {lab_pin.sym} 7220 400 0 1 {name=l428 lab=avdd}
T {vref gate} 7240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 600 0 0 {name=M108 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 570 0 1 {name=l429 lab=up_ref_b0}
C {lab_pin.sym} 7180 600 0 0 {name=l430 lab=up0}
C {lab_pin.sym} 7220 630 0 1 {name=l431 lab=vm_gate0}
C {lab_pin.sym} 7220 600 0 1 {name=l432 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 400 0 0 {name=M109 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 370 0 1 {name=l433 lab=avdd}
C {lab_pin.sym} 7380 400 0 0 {name=l434 lab=up_ref_b0}
C {lab_pin.sym} 7420 430 0 1 {name=l435 lab=up_vss0}
C {lab_pin.sym} 7420 400 0 1 {name=l436 lab=avdd}
T {vss gate, follows vref gate} 7440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 600 0 0 {name=M110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 570 0 1 {name=l437 lab=up_vss0}
C {lab_pin.sym} 7380 600 0 0 {name=l438 lab=up_ref_b0}
C {lab_pin.sym} 7420 630 0 1 {name=l439 lab=avss}
C {lab_pin.sym} 7420 600 0 1 {name=l440 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 400 0 0 {name=M111 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 370 0 1 {name=l441 lab=avdd}
C {lab_pin.sym} 7580 400 0 0 {name=l442 lab=dn0}
C {lab_pin.sym} 7620 430 0 1 {name=l443 lab=dn_ref_b0}
C {lab_pin.sym} 7620 400 0 1 {name=l444 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 600 0 0 {name=M112 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 570 0 1 {name=l445 lab=dn_ref_b0}
C {lab_pin.sym} 7580 600 0 0 {name=l446 lab=dn0}
C {lab_pin.sym} 7620 630 0 1 {name=l447 lab=vm_gate0}
C {lab_pin.sym} 7620 600 0 1 {name=l448 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 400 0 0 {name=M113 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 370 0 1 {name=l449 lab=avdd}
C {lab_pin.sym} 7780 400 0 0 {name=l450 lab=dn_ref_b0}
C {lab_pin.sym} 7820 430 0 1 {name=l451 lab=dn_vss0}
C {lab_pin.sym} 7820 400 0 1 {name=l452 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 600 0 0 {name=M114 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 570 0 1 {name=l453 lab=dn_vss0}
C {lab_pin.sym} 7780 600 0 0 {name=l454 lab=dn_ref_b0}
C {lab_pin.sym} 7820 630 0 1 {name=l455 lab=avss}
C {lab_pin.sym} 7820 600 0 1 {name=l456 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M115 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l457 lab=avdd}
C {lab_pin.sym} -20 1000 0 0 {name=l458 lab=s_in_late}
C {lab_pin.sym} 20 1030 0 1 {name=l459 lab=cs_stack}
C {lab_pin.sym} 20 1000 0 1 {name=l460 lab=avdd}
T {cs vm gate} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M116 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l461 lab=cs_stack}
C {lab_pin.sym} -20 1200 0 0 {name=l462 lab=s_in}
C {lab_pin.sym} 20 1230 0 1 {name=l463 lab=s_in_b}
C {lab_pin.sym} 20 1200 0 1 {name=l464 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M117 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l465 lab=s_in_b}
C {lab_pin.sym} -20 1400 0 0 {name=l466 lab=s_in}
C {lab_pin.sym} 20 1430 0 1 {name=l467 lab=avss}
C {lab_pin.sym} 20 1400 0 1 {name=l468 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M118 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l469 lab=avdd}
C {lab_pin.sym} 280 1000 0 0 {name=l470 lab=s_in}
C {lab_pin.sym} 320 1030 0 1 {name=l471 lab=s_in_late_b}
C {lab_pin.sym} 320 1000 0 1 {name=l472 lab=avdd}
T {long channel, slow rise tracks the bootstrap} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M119 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l473 lab=s_in_late_b}
C {lab_pin.sym} 280 1200 0 0 {name=l474 lab=s_in}
C {lab_pin.sym} 320 1230 0 1 {name=l475 lab=avss}
C {lab_pin.sym} 320 1200 0 1 {name=l476 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=C1 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l477 lab=s_in_late_b}
C {lab_pin.sym} 500 1030 0 1 {name=l478 lab=avss}
T {sets 1.4 ns at fast_hot} 520 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=M120 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l479 lab=avdd}
C {lab_pin.sym} 680 1000 0 0 {name=l480 lab=s_in_late_b}
C {lab_pin.sym} 720 1030 0 1 {name=l481 lab=s_in_late}
C {lab_pin.sym} 720 1000 0 1 {name=l482 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=M121 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l483 lab=s_in_late}
C {lab_pin.sym} 680 1200 0 0 {name=l484 lab=s_in_late_b}
C {lab_pin.sym} 720 1230 0 1 {name=l485 lab=avss}
C {lab_pin.sym} 720 1200 0 1 {name=l486 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M122 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l487 lab=avdd}
C {lab_pin.sym} 980 1000 0 0 {name=l488 lab=pd}
C {lab_pin.sym} 1020 1030 0 1 {name=l489 lab=pd_b}
C {lab_pin.sym} 1020 1000 0 1 {name=l490 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M123 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l491 lab=pd_b}
C {lab_pin.sym} 980 1200 0 0 {name=l492 lab=pd}
C {lab_pin.sym} 1020 1230 0 1 {name=l493 lab=avss}
C {lab_pin.sym} 1020 1200 0 1 {name=l494 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M124 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l495 lab=avdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l496 lab=s_in_late}
C {lab_pin.sym} 1220 1030 0 1 {name=l497 lab=tie_stack}
C {lab_pin.sym} 1220 1000 0 1 {name=l498 lab=avdd}
T {tie waits for s_in_late low} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M125 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l499 lab=tie_stack}
C {lab_pin.sym} 1180 1200 0 0 {name=l500 lab=pd_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l501 lab=tie}
C {lab_pin.sym} 1220 1200 0 1 {name=l502 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M126 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l503 lab=tie}
C {lab_pin.sym} 1380 1000 0 0 {name=l504 lab=s_in}
C {lab_pin.sym} 1420 1030 0 1 {name=l505 lab=avss}
C {lab_pin.sym} 1420 1000 0 1 {name=l506 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M127 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l507 lab=tie}
C {lab_pin.sym} 1380 1200 0 0 {name=l508 lab=pd_b}
C {lab_pin.sym} 1420 1230 0 1 {name=l509 lab=avss}
C {lab_pin.sym} 1420 1200 0 1 {name=l510 lab=avss}
