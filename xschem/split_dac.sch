v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vm}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vinp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vinn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vgp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vgn}
C {opin.sym} -400 320 0 0 {name=p9 lab=topp}
C {opin.sym} -400 360 0 0 {name=p10 lab=topn}
C {ipin.sym} -400 400 0 0 {name=p11 lab=s_top}
C {ipin.sym} -400 440 0 0 {name=p12 lab=s_in_b}
C {ipin.sym} -400 480 0 0 {name=p13 lab=tie}
C {ipin.sym} -400 520 0 0 {name=p14 lab=vm_gate8}
C {ipin.sym} -400 560 0 0 {name=p15 lab=vm_gate7}
C {ipin.sym} -400 600 0 0 {name=p16 lab=vm_gate6}
C {ipin.sym} -400 640 0 0 {name=p17 lab=vm_gate5}
C {ipin.sym} -400 680 0 0 {name=p18 lab=vm_gate4}
C {ipin.sym} -400 720 0 0 {name=p19 lab=vm_gate3}
C {ipin.sym} -400 760 0 0 {name=p20 lab=vm_gate2}
C {ipin.sym} -400 800 0 0 {name=p21 lab=vm_gate1}
C {ipin.sym} -400 840 0 0 {name=p22 lab=vm_gate0}
C {ipin.sym} -400 880 0 0 {name=p23 lab=up_ref_b8}
C {ipin.sym} -400 920 0 0 {name=p24 lab=up_ref_b7}
C {ipin.sym} -400 960 0 0 {name=p25 lab=up_ref_b6}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=up_ref_b5}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=up_ref_b4}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=up_ref_b3}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=up_ref_b2}
C {ipin.sym} -400 1160 0 0 {name=p30 lab=up_ref_b1}
C {ipin.sym} -400 1200 0 0 {name=p31 lab=up_ref_b0}
C {ipin.sym} -400 1240 0 0 {name=p32 lab=dn_ref_b8}
C {ipin.sym} -400 1280 0 0 {name=p33 lab=dn_ref_b7}
C {ipin.sym} -400 1320 0 0 {name=p34 lab=dn_ref_b6}
C {ipin.sym} -400 1360 0 0 {name=p35 lab=dn_ref_b5}
C {ipin.sym} -400 1400 0 0 {name=p36 lab=dn_ref_b4}
C {ipin.sym} -400 1440 0 0 {name=p37 lab=dn_ref_b3}
C {ipin.sym} -400 1480 0 0 {name=p38 lab=dn_ref_b2}
C {ipin.sym} -400 1520 0 0 {name=p39 lab=dn_ref_b1}
C {ipin.sym} -400 1560 0 0 {name=p40 lab=dn_ref_b0}
C {ipin.sym} -400 1600 0 0 {name=p41 lab=up_vss8}
C {ipin.sym} -400 1640 0 0 {name=p42 lab=up_vss7}
C {ipin.sym} -400 1680 0 0 {name=p43 lab=up_vss6}
C {ipin.sym} -400 1720 0 0 {name=p44 lab=up_vss5}
C {ipin.sym} -400 1760 0 0 {name=p45 lab=up_vss4}
C {ipin.sym} -400 1800 0 0 {name=p46 lab=up_vss3}
C {ipin.sym} -400 1840 0 0 {name=p47 lab=up_vss2}
C {ipin.sym} -400 1880 0 0 {name=p48 lab=up_vss1}
C {ipin.sym} -400 1920 0 0 {name=p49 lab=up_vss0}
C {ipin.sym} -400 1960 0 0 {name=p50 lab=dn_vss8}
C {ipin.sym} -400 2000 0 0 {name=p51 lab=dn_vss7}
C {ipin.sym} -400 2040 0 0 {name=p52 lab=dn_vss6}
C {ipin.sym} -400 2080 0 0 {name=p53 lab=dn_vss5}
C {ipin.sym} -400 2120 0 0 {name=p54 lab=dn_vss4}
C {ipin.sym} -400 2160 0 0 {name=p55 lab=dn_vss3}
C {ipin.sym} -400 2200 0 0 {name=p56 lab=dn_vss2}
C {ipin.sym} -400 2240 0 0 {name=p57 lab=dn_vss1}
C {ipin.sym} -400 2280 0 0 {name=p58 lab=dn_vss0}
T {typed by split_dac.py, edit the script} 0 -400 0 0 0.4 0.4 {}
T {cu = cap_cmim 10 x 10 um, 151.6 ff at typical} 0 -350 0 0 0.3 0.3 {}
T {b1 drawn 10.7 x 10.71 um, 173.61 ff} 0 -320 0 0 0.3 0.3 {}
T {b2 drawn 10.6 x 10.59 um, 170.08 ff} 0 -290 0 0 0.3 0.3 {}
T {bridges solved on the extracted array for binary weights} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l1 lab=topp}
C {lab_pin.sym} 160 30 0 1 {name=l2 lab=b8p}
T {bit 8, 4 cu} 180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=topp}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=b8p}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=topp}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=b8p}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=topp}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=b8p}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=topp}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=b7p}
T {bit 7, 2 cu} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l11 lab=topp}
C {lab_pin.sym} 960 30 0 1 {name=l12 lab=b7p}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=topp}
C {lab_pin.sym} 1120 30 0 1 {name=l14 lab=b6p}
T {bit 6, 1 cu} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=x1p}
C {lab_pin.sym} 1280 30 0 1 {name=l16 lab=b5p}
T {bit 5, 4 cu} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 lab=x1p}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=b5p}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l19 lab=x1p}
C {lab_pin.sym} 1600 30 0 1 {name=l20 lab=b5p}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 1 {name=l21 lab=x1p}
C {lab_pin.sym} 1760 30 0 1 {name=l22 lab=b5p}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=C12 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l23 lab=x1p}
C {lab_pin.sym} 1920 30 0 1 {name=l24 lab=b4p}
T {bit 4, 2 cu} 1940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C13 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 1 {name=l25 lab=x1p}
C {lab_pin.sym} 2080 30 0 1 {name=l26 lab=b4p}
C {sg13g2_pr/cap_cmim.sym} 2240 0 0 0 {name=C14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l27 lab=x1p}
C {lab_pin.sym} 2240 30 0 1 {name=l28 lab=b3p}
T {bit 3, 1 cu} 2260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C15 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l29 lab=x2p}
C {lab_pin.sym} 2400 30 0 1 {name=l30 lab=b2p}
T {bit 2, 4 cu} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 0 0 0 {name=C16 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l31 lab=x2p}
C {lab_pin.sym} 2560 30 0 1 {name=l32 lab=b2p}
C {sg13g2_pr/cap_cmim.sym} 2720 0 0 0 {name=C17 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l33 lab=x2p}
C {lab_pin.sym} 2720 30 0 1 {name=l34 lab=b2p}
C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=C18 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 1 {name=l35 lab=x2p}
C {lab_pin.sym} 2880 30 0 1 {name=l36 lab=b2p}
C {sg13g2_pr/cap_cmim.sym} 3040 0 0 0 {name=C19 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 1 {name=l37 lab=x2p}
C {lab_pin.sym} 3040 30 0 1 {name=l38 lab=b1p}
T {bit 1, 2 cu} 3060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C20 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l39 lab=x2p}
C {lab_pin.sym} 3200 30 0 1 {name=l40 lab=b1p}
C {sg13g2_pr/cap_cmim.sym} 3360 0 0 0 {name=C21 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 1 {name=l41 lab=x2p}
C {lab_pin.sym} 3360 30 0 1 {name=l42 lab=b0p}
T {bit 0, 1 cu} 3380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 0 0 0 {name=C22 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l43 lab=topp}
C {lab_pin.sym} 3520 30 0 1 {name=l44 lab=bsp}
T {cs, samples the input} 3540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3680 0 0 0 {name=C23 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3680 -30 0 1 {name=l45 lab=x2p}
C {lab_pin.sym} 3680 30 0 1 {name=l46 lab=avss}
T {dummy, fills x2 to 8 cu} 3700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3840 0 0 0 {name=C24 model=cap_cmim w=10.7e-6 l=10.71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 -30 0 1 {name=l47 lab=x1p}
C {lab_pin.sym} 3840 30 0 1 {name=l48 lab=topp}
T {b1 173.61 ff, top plate on x1} 3860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=C25 model=cap_cmim w=10.6e-6 l=10.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 1 {name=l49 lab=x1p}
C {lab_pin.sym} 4000 30 0 1 {name=l50 lab=x2p}
T {b2 170.08 ff, top plate on x1} 4020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 500 0 0 {name=C26 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 470 0 1 {name=l51 lab=topn}
C {lab_pin.sym} 160 530 0 1 {name=l52 lab=b8n}
T {bit 8, 4 cu} 180 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 500 0 0 {name=C27 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=topn}
C {lab_pin.sym} 320 530 0 1 {name=l54 lab=b8n}
C {sg13g2_pr/cap_cmim.sym} 480 500 0 0 {name=C28 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 470 0 1 {name=l55 lab=topn}
C {lab_pin.sym} 480 530 0 1 {name=l56 lab=b8n}
C {sg13g2_pr/cap_cmim.sym} 640 500 0 0 {name=C29 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l57 lab=topn}
C {lab_pin.sym} 640 530 0 1 {name=l58 lab=b8n}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C30 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l59 lab=topn}
C {lab_pin.sym} 800 530 0 1 {name=l60 lab=b7n}
T {bit 7, 2 cu} 820 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 500 0 0 {name=C31 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l61 lab=topn}
C {lab_pin.sym} 960 530 0 1 {name=l62 lab=b7n}
C {sg13g2_pr/cap_cmim.sym} 1120 500 0 0 {name=C32 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l63 lab=topn}
C {lab_pin.sym} 1120 530 0 1 {name=l64 lab=b6n}
T {bit 6, 1 cu} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 500 0 0 {name=C33 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l65 lab=x1n}
C {lab_pin.sym} 1280 530 0 1 {name=l66 lab=b5n}
T {bit 5, 4 cu} 1300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 500 0 0 {name=C34 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 470 0 1 {name=l67 lab=x1n}
C {lab_pin.sym} 1440 530 0 1 {name=l68 lab=b5n}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=C35 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l69 lab=x1n}
C {lab_pin.sym} 1600 530 0 1 {name=l70 lab=b5n}
C {sg13g2_pr/cap_cmim.sym} 1760 500 0 0 {name=C36 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 470 0 1 {name=l71 lab=x1n}
C {lab_pin.sym} 1760 530 0 1 {name=l72 lab=b5n}
C {sg13g2_pr/cap_cmim.sym} 1920 500 0 0 {name=C37 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l73 lab=x1n}
C {lab_pin.sym} 1920 530 0 1 {name=l74 lab=b4n}
T {bit 4, 2 cu} 1940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 500 0 0 {name=C38 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 470 0 1 {name=l75 lab=x1n}
C {lab_pin.sym} 2080 530 0 1 {name=l76 lab=b4n}
C {sg13g2_pr/cap_cmim.sym} 2240 500 0 0 {name=C39 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 470 0 1 {name=l77 lab=x1n}
C {lab_pin.sym} 2240 530 0 1 {name=l78 lab=b3n}
T {bit 3, 1 cu} 2260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=C40 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 1 {name=l79 lab=x2n}
C {lab_pin.sym} 2400 530 0 1 {name=l80 lab=b2n}
T {bit 2, 4 cu} 2420 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 500 0 0 {name=C41 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 470 0 1 {name=l81 lab=x2n}
C {lab_pin.sym} 2560 530 0 1 {name=l82 lab=b2n}
C {sg13g2_pr/cap_cmim.sym} 2720 500 0 0 {name=C42 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l83 lab=x2n}
C {lab_pin.sym} 2720 530 0 1 {name=l84 lab=b2n}
C {sg13g2_pr/cap_cmim.sym} 2880 500 0 0 {name=C43 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 470 0 1 {name=l85 lab=x2n}
C {lab_pin.sym} 2880 530 0 1 {name=l86 lab=b2n}
C {sg13g2_pr/cap_cmim.sym} 3040 500 0 0 {name=C44 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3040 470 0 1 {name=l87 lab=x2n}
C {lab_pin.sym} 3040 530 0 1 {name=l88 lab=b1n}
T {bit 1, 2 cu} 3060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 500 0 0 {name=C45 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 470 0 1 {name=l89 lab=x2n}
C {lab_pin.sym} 3200 530 0 1 {name=l90 lab=b1n}
C {sg13g2_pr/cap_cmim.sym} 3360 500 0 0 {name=C46 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 470 0 1 {name=l91 lab=x2n}
C {lab_pin.sym} 3360 530 0 1 {name=l92 lab=b0n}
T {bit 0, 1 cu} 3380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 500 0 0 {name=C47 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 470 0 1 {name=l93 lab=topn}
C {lab_pin.sym} 3520 530 0 1 {name=l94 lab=bsn}
T {cs, samples the input} 3540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3680 500 0 0 {name=C48 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3680 470 0 1 {name=l95 lab=x2n}
C {lab_pin.sym} 3680 530 0 1 {name=l96 lab=avss}
T {dummy, fills x2 to 8 cu} 3700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3840 500 0 0 {name=C49 model=cap_cmim w=10.7e-6 l=10.71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 470 0 1 {name=l97 lab=x1n}
C {lab_pin.sym} 3840 530 0 1 {name=l98 lab=topn}
T {b1 173.61 ff, top plate on x1} 3860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 500 0 0 {name=C50 model=cap_cmim w=10.6e-6 l=10.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 470 0 1 {name=l99 lab=x1n}
C {lab_pin.sym} 4000 530 0 1 {name=l100 lab=x2n}
T {b2 170.08 ff, top plate on x1} 4020 540 0 0 0.2 0.2 {}
T {bit 8: 4 cu on top, legs sized for tau 0.55 ns at slow_cold} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M1 l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l101 lab=vref}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=up_ref_b8}
C {lab_pin.sym} 20 1230 0 1 {name=l103 lab=b8p}
C {lab_pin.sym} 20 1200 0 1 {name=l104 lab=avdd}
T {vref leg} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l105 lab=b8p}
C {lab_pin.sym} 180 1200 0 0 {name=l106 lab=dn_vss8}
C {lab_pin.sym} 220 1230 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 220 1200 0 1 {name=l108 lab=avss}
T {vss leg} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M3 l=0.5u w=8.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l109 lab=b8p}
C {lab_pin.sym} 380 1200 0 0 {name=l110 lab=vm_gate8}
C {lab_pin.sym} 420 1230 0 1 {name=l111 lab=vm}
C {lab_pin.sym} 420 1200 0 1 {name=l112 lab=avss}
T {vm leg, long channel for vth} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l113 lab=b8p}
C {lab_pin.sym} 580 1200 0 0 {name=l114 lab=vgp}
C {lab_pin.sym} 620 1230 0 1 {name=l115 lab=vinp}
C {lab_pin.sym} 620 1200 0 1 {name=l116 lab=avss}
T {input leg, 1 ns track tau} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M5 l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l117 lab=vref}
C {lab_pin.sym} -20 1400 0 0 {name=l118 lab=dn_ref_b8}
C {lab_pin.sym} 20 1430 0 1 {name=l119 lab=b8n}
C {lab_pin.sym} 20 1400 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l121 lab=b8n}
C {lab_pin.sym} 180 1400 0 0 {name=l122 lab=up_vss8}
C {lab_pin.sym} 220 1430 0 1 {name=l123 lab=avss}
C {lab_pin.sym} 220 1400 0 1 {name=l124 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M7 l=0.5u w=8.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l125 lab=b8n}
C {lab_pin.sym} 380 1400 0 0 {name=l126 lab=vm_gate8}
C {lab_pin.sym} 420 1430 0 1 {name=l127 lab=vm}
C {lab_pin.sym} 420 1400 0 1 {name=l128 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M8 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l129 lab=b8n}
C {lab_pin.sym} 580 1400 0 0 {name=l130 lab=vgn}
C {lab_pin.sym} 620 1430 0 1 {name=l131 lab=vinn}
C {lab_pin.sym} 620 1400 0 1 {name=l132 lab=avss}
T {bit 7: 2 cu on top, legs sized for tau 0.55 ns at slow_cold} 900 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M9 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l133 lab=vref}
C {lab_pin.sym} 880 1200 0 0 {name=l134 lab=up_ref_b7}
C {lab_pin.sym} 920 1230 0 1 {name=l135 lab=b7p}
C {lab_pin.sym} 920 1200 0 1 {name=l136 lab=avdd}
T {vref leg} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l137 lab=b7p}
C {lab_pin.sym} 1080 1200 0 0 {name=l138 lab=dn_vss7}
C {lab_pin.sym} 1120 1230 0 1 {name=l139 lab=avss}
C {lab_pin.sym} 1120 1200 0 1 {name=l140 lab=avss}
T {vss leg} 1140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=M11 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l141 lab=b7p}
C {lab_pin.sym} 1280 1200 0 0 {name=l142 lab=vm_gate7}
C {lab_pin.sym} 1320 1230 0 1 {name=l143 lab=vm}
C {lab_pin.sym} 1320 1200 0 1 {name=l144 lab=avss}
T {vm leg, long channel for vth} 1340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l145 lab=b7p}
C {lab_pin.sym} 1480 1200 0 0 {name=l146 lab=vgp}
C {lab_pin.sym} 1520 1230 0 1 {name=l147 lab=vinp}
C {lab_pin.sym} 1520 1200 0 1 {name=l148 lab=avss}
T {input leg, 1 ns track tau} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=M13 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l149 lab=vref}
C {lab_pin.sym} 880 1400 0 0 {name=l150 lab=dn_ref_b7}
C {lab_pin.sym} 920 1430 0 1 {name=l151 lab=b7n}
C {lab_pin.sym} 920 1400 0 1 {name=l152 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l153 lab=b7n}
C {lab_pin.sym} 1080 1400 0 0 {name=l154 lab=up_vss7}
C {lab_pin.sym} 1120 1430 0 1 {name=l155 lab=avss}
C {lab_pin.sym} 1120 1400 0 1 {name=l156 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=M15 l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l157 lab=b7n}
C {lab_pin.sym} 1280 1400 0 0 {name=l158 lab=vm_gate7}
C {lab_pin.sym} 1320 1430 0 1 {name=l159 lab=vm}
C {lab_pin.sym} 1320 1400 0 1 {name=l160 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l161 lab=b7n}
C {lab_pin.sym} 1480 1400 0 0 {name=l162 lab=vgn}
C {lab_pin.sym} 1520 1430 0 1 {name=l163 lab=vinn}
C {lab_pin.sym} 1520 1400 0 1 {name=l164 lab=avss}
T {bit 6: 1 cu on top, legs sized for tau 0.55 ns at slow_cold} 1800 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M17 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l165 lab=vref}
C {lab_pin.sym} 1780 1200 0 0 {name=l166 lab=up_ref_b6}
C {lab_pin.sym} 1820 1230 0 1 {name=l167 lab=b6p}
C {lab_pin.sym} 1820 1200 0 1 {name=l168 lab=avdd}
T {vref leg} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l169 lab=b6p}
C {lab_pin.sym} 1980 1200 0 0 {name=l170 lab=dn_vss6}
C {lab_pin.sym} 2020 1230 0 1 {name=l171 lab=avss}
C {lab_pin.sym} 2020 1200 0 1 {name=l172 lab=avss}
T {vss leg} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=M19 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l173 lab=b6p}
C {lab_pin.sym} 2180 1200 0 0 {name=l174 lab=vm_gate6}
C {lab_pin.sym} 2220 1230 0 1 {name=l175 lab=vm}
C {lab_pin.sym} 2220 1200 0 1 {name=l176 lab=avss}
T {vm leg, long channel for vth} 2240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l177 lab=b6p}
C {lab_pin.sym} 2380 1200 0 0 {name=l178 lab=vgp}
C {lab_pin.sym} 2420 1230 0 1 {name=l179 lab=vinp}
C {lab_pin.sym} 2420 1200 0 1 {name=l180 lab=avss}
T {input leg, 1 ns track tau} 2440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M21 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l181 lab=vref}
C {lab_pin.sym} 1780 1400 0 0 {name=l182 lab=dn_ref_b6}
C {lab_pin.sym} 1820 1430 0 1 {name=l183 lab=b6n}
C {lab_pin.sym} 1820 1400 0 1 {name=l184 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l185 lab=b6n}
C {lab_pin.sym} 1980 1400 0 0 {name=l186 lab=up_vss6}
C {lab_pin.sym} 2020 1430 0 1 {name=l187 lab=avss}
C {lab_pin.sym} 2020 1400 0 1 {name=l188 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=M23 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l189 lab=b6n}
C {lab_pin.sym} 2180 1400 0 0 {name=l190 lab=vm_gate6}
C {lab_pin.sym} 2220 1430 0 1 {name=l191 lab=vm}
C {lab_pin.sym} 2220 1400 0 1 {name=l192 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l193 lab=b6n}
C {lab_pin.sym} 2380 1400 0 0 {name=l194 lab=vgn}
C {lab_pin.sym} 2420 1430 0 1 {name=l195 lab=vinn}
C {lab_pin.sym} 2420 1400 0 1 {name=l196 lab=avss}
T {bit 5: 4 cu on x1, legs sized for tau 0.8 ns at slow_cold} 2700 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=M25 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l197 lab=vref}
C {lab_pin.sym} 2680 1200 0 0 {name=l198 lab=up_ref_b5}
C {lab_pin.sym} 2720 1230 0 1 {name=l199 lab=b5p}
C {lab_pin.sym} 2720 1200 0 1 {name=l200 lab=avdd}
T {vref leg} 2740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1200 0 0 {name=M26 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1170 0 1 {name=l201 lab=b5p}
C {lab_pin.sym} 2880 1200 0 0 {name=l202 lab=dn_vss5}
C {lab_pin.sym} 2920 1230 0 1 {name=l203 lab=avss}
C {lab_pin.sym} 2920 1200 0 1 {name=l204 lab=avss}
T {vss leg} 2940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1200 0 0 {name=M27 l=0.5u w=6.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 1 {name=l205 lab=b5p}
C {lab_pin.sym} 3080 1200 0 0 {name=l206 lab=vm_gate5}
C {lab_pin.sym} 3120 1230 0 1 {name=l207 lab=vm}
C {lab_pin.sym} 3120 1200 0 1 {name=l208 lab=avss}
T {vm leg, long channel for vth} 3140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=M28 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 1 {name=l209 lab=vref}
C {lab_pin.sym} 2680 1400 0 0 {name=l210 lab=dn_ref_b5}
C {lab_pin.sym} 2720 1430 0 1 {name=l211 lab=b5n}
C {lab_pin.sym} 2720 1400 0 1 {name=l212 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1400 0 0 {name=M29 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1370 0 1 {name=l213 lab=b5n}
C {lab_pin.sym} 2880 1400 0 0 {name=l214 lab=up_vss5}
C {lab_pin.sym} 2920 1430 0 1 {name=l215 lab=avss}
C {lab_pin.sym} 2920 1400 0 1 {name=l216 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1400 0 0 {name=M30 l=0.5u w=6.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1370 0 1 {name=l217 lab=b5n}
C {lab_pin.sym} 3080 1400 0 0 {name=l218 lab=vm_gate5}
C {lab_pin.sym} 3120 1430 0 1 {name=l219 lab=vm}
C {lab_pin.sym} 3120 1400 0 1 {name=l220 lab=avss}
T {bit 4: 2 cu on x1, legs sized for tau 0.8 ns at slow_cold} 3600 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l221 lab=vref}
C {lab_pin.sym} 3580 1200 0 0 {name=l222 lab=up_ref_b4}
C {lab_pin.sym} 3620 1230 0 1 {name=l223 lab=b4p}
C {lab_pin.sym} 3620 1200 0 1 {name=l224 lab=avdd}
T {vref leg} 3640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1200 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 1 {name=l225 lab=b4p}
C {lab_pin.sym} 3780 1200 0 0 {name=l226 lab=dn_vss4}
C {lab_pin.sym} 3820 1230 0 1 {name=l227 lab=avss}
C {lab_pin.sym} 3820 1200 0 1 {name=l228 lab=avss}
T {vss leg} 3840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=M33 l=0.5u w=3.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l229 lab=b4p}
C {lab_pin.sym} 3980 1200 0 0 {name=l230 lab=vm_gate4}
C {lab_pin.sym} 4020 1230 0 1 {name=l231 lab=vm}
C {lab_pin.sym} 4020 1200 0 1 {name=l232 lab=avss}
T {vm leg, long channel for vth} 4040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1400 0 0 {name=M34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l233 lab=vref}
C {lab_pin.sym} 3580 1400 0 0 {name=l234 lab=dn_ref_b4}
C {lab_pin.sym} 3620 1430 0 1 {name=l235 lab=b4n}
C {lab_pin.sym} 3620 1400 0 1 {name=l236 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1400 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1370 0 1 {name=l237 lab=b4n}
C {lab_pin.sym} 3780 1400 0 0 {name=l238 lab=up_vss4}
C {lab_pin.sym} 3820 1430 0 1 {name=l239 lab=avss}
C {lab_pin.sym} 3820 1400 0 1 {name=l240 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1400 0 0 {name=M36 l=0.5u w=3.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1370 0 1 {name=l241 lab=b4n}
C {lab_pin.sym} 3980 1400 0 0 {name=l242 lab=vm_gate4}
C {lab_pin.sym} 4020 1430 0 1 {name=l243 lab=vm}
C {lab_pin.sym} 4020 1400 0 1 {name=l244 lab=avss}
T {bit 3: 1 cu on x1, legs sized for tau 0.8 ns at slow_cold} 4500 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1200 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 1 {name=l245 lab=vref}
C {lab_pin.sym} 4480 1200 0 0 {name=l246 lab=up_ref_b3}
C {lab_pin.sym} 4520 1230 0 1 {name=l247 lab=b3p}
C {lab_pin.sym} 4520 1200 0 1 {name=l248 lab=avdd}
T {vref leg} 4540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1200 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1170 0 1 {name=l249 lab=b3p}
C {lab_pin.sym} 4680 1200 0 0 {name=l250 lab=dn_vss3}
C {lab_pin.sym} 4720 1230 0 1 {name=l251 lab=avss}
C {lab_pin.sym} 4720 1200 0 1 {name=l252 lab=avss}
T {vss leg} 4740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1200 0 0 {name=M39 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1170 0 1 {name=l253 lab=b3p}
C {lab_pin.sym} 4880 1200 0 0 {name=l254 lab=vm_gate3}
C {lab_pin.sym} 4920 1230 0 1 {name=l255 lab=vm}
C {lab_pin.sym} 4920 1200 0 1 {name=l256 lab=avss}
T {vm leg, long channel for vth} 4940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1400 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1370 0 1 {name=l257 lab=vref}
C {lab_pin.sym} 4480 1400 0 0 {name=l258 lab=dn_ref_b3}
C {lab_pin.sym} 4520 1430 0 1 {name=l259 lab=b3n}
C {lab_pin.sym} 4520 1400 0 1 {name=l260 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1400 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1370 0 1 {name=l261 lab=b3n}
C {lab_pin.sym} 4680 1400 0 0 {name=l262 lab=up_vss3}
C {lab_pin.sym} 4720 1430 0 1 {name=l263 lab=avss}
C {lab_pin.sym} 4720 1400 0 1 {name=l264 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1400 0 0 {name=M42 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1370 0 1 {name=l265 lab=b3n}
C {lab_pin.sym} 4880 1400 0 0 {name=l266 lab=vm_gate3}
C {lab_pin.sym} 4920 1430 0 1 {name=l267 lab=vm}
C {lab_pin.sym} 4920 1400 0 1 {name=l268 lab=avss}
T {bit 2: 4 cu on x2, legs sized for tau 1.2 ns at slow_cold} 5400 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1200 0 0 {name=M43 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1170 0 1 {name=l269 lab=vref}
C {lab_pin.sym} 5380 1200 0 0 {name=l270 lab=up_ref_b2}
C {lab_pin.sym} 5420 1230 0 1 {name=l271 lab=b2p}
C {lab_pin.sym} 5420 1200 0 1 {name=l272 lab=avdd}
T {vref leg} 5440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1200 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1170 0 1 {name=l273 lab=b2p}
C {lab_pin.sym} 5580 1200 0 0 {name=l274 lab=dn_vss2}
C {lab_pin.sym} 5620 1230 0 1 {name=l275 lab=avss}
C {lab_pin.sym} 5620 1200 0 1 {name=l276 lab=avss}
T {vss leg} 5640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 1200 0 0 {name=M45 l=0.5u w=4.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 1170 0 1 {name=l277 lab=b2p}
C {lab_pin.sym} 5780 1200 0 0 {name=l278 lab=vm_gate2}
C {lab_pin.sym} 5820 1230 0 1 {name=l279 lab=vm}
C {lab_pin.sym} 5820 1200 0 1 {name=l280 lab=avss}
T {vm leg, long channel for vth} 5840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1400 0 0 {name=M46 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1370 0 1 {name=l281 lab=vref}
C {lab_pin.sym} 5380 1400 0 0 {name=l282 lab=dn_ref_b2}
C {lab_pin.sym} 5420 1430 0 1 {name=l283 lab=b2n}
C {lab_pin.sym} 5420 1400 0 1 {name=l284 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1400 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1370 0 1 {name=l285 lab=b2n}
C {lab_pin.sym} 5580 1400 0 0 {name=l286 lab=up_vss2}
C {lab_pin.sym} 5620 1430 0 1 {name=l287 lab=avss}
C {lab_pin.sym} 5620 1400 0 1 {name=l288 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 1400 0 0 {name=M48 l=0.5u w=4.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 1370 0 1 {name=l289 lab=b2n}
C {lab_pin.sym} 5780 1400 0 0 {name=l290 lab=vm_gate2}
C {lab_pin.sym} 5820 1430 0 1 {name=l291 lab=vm}
C {lab_pin.sym} 5820 1400 0 1 {name=l292 lab=avss}
T {bit 1: 2 cu on x2, legs sized for tau 1.2 ns at slow_cold} 6300 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1200 0 0 {name=M49 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 1170 0 1 {name=l293 lab=vref}
C {lab_pin.sym} 6280 1200 0 0 {name=l294 lab=up_ref_b1}
C {lab_pin.sym} 6320 1230 0 1 {name=l295 lab=b1p}
C {lab_pin.sym} 6320 1200 0 1 {name=l296 lab=avdd}
T {vref leg} 6340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 1200 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 1170 0 1 {name=l297 lab=b1p}
C {lab_pin.sym} 6480 1200 0 0 {name=l298 lab=dn_vss1}
C {lab_pin.sym} 6520 1230 0 1 {name=l299 lab=avss}
C {lab_pin.sym} 6520 1200 0 1 {name=l300 lab=avss}
T {vss leg} 6540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 1200 0 0 {name=M51 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 1170 0 1 {name=l301 lab=b1p}
C {lab_pin.sym} 6680 1200 0 0 {name=l302 lab=vm_gate1}
C {lab_pin.sym} 6720 1230 0 1 {name=l303 lab=vm}
C {lab_pin.sym} 6720 1200 0 1 {name=l304 lab=avss}
T {vm leg, long channel for vth} 6740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1400 0 0 {name=M52 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 1370 0 1 {name=l305 lab=vref}
C {lab_pin.sym} 6280 1400 0 0 {name=l306 lab=dn_ref_b1}
C {lab_pin.sym} 6320 1430 0 1 {name=l307 lab=b1n}
C {lab_pin.sym} 6320 1400 0 1 {name=l308 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 1400 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 1370 0 1 {name=l309 lab=b1n}
C {lab_pin.sym} 6480 1400 0 0 {name=l310 lab=up_vss1}
C {lab_pin.sym} 6520 1430 0 1 {name=l311 lab=avss}
C {lab_pin.sym} 6520 1400 0 1 {name=l312 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 1400 0 0 {name=M54 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 1370 0 1 {name=l313 lab=b1n}
C {lab_pin.sym} 6680 1400 0 0 {name=l314 lab=vm_gate1}
C {lab_pin.sym} 6720 1430 0 1 {name=l315 lab=vm}
C {lab_pin.sym} 6720 1400 0 1 {name=l316 lab=avss}
T {bit 0: 1 cu on x2, legs sized for tau 1.2 ns at slow_cold} 7200 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1200 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1170 0 1 {name=l317 lab=vref}
C {lab_pin.sym} 7180 1200 0 0 {name=l318 lab=up_ref_b0}
C {lab_pin.sym} 7220 1230 0 1 {name=l319 lab=b0p}
C {lab_pin.sym} 7220 1200 0 1 {name=l320 lab=avdd}
T {vref leg} 7240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 1200 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 1170 0 1 {name=l321 lab=b0p}
C {lab_pin.sym} 7380 1200 0 0 {name=l322 lab=dn_vss0}
C {lab_pin.sym} 7420 1230 0 1 {name=l323 lab=avss}
C {lab_pin.sym} 7420 1200 0 1 {name=l324 lab=avss}
T {vss leg} 7440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1200 0 0 {name=M57 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 1170 0 1 {name=l325 lab=b0p}
C {lab_pin.sym} 7580 1200 0 0 {name=l326 lab=vm_gate0}
C {lab_pin.sym} 7620 1230 0 1 {name=l327 lab=vm}
C {lab_pin.sym} 7620 1200 0 1 {name=l328 lab=avss}
T {vm leg, long channel for vth} 7640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1400 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1370 0 1 {name=l329 lab=vref}
C {lab_pin.sym} 7180 1400 0 0 {name=l330 lab=dn_ref_b0}
C {lab_pin.sym} 7220 1430 0 1 {name=l331 lab=b0n}
C {lab_pin.sym} 7220 1400 0 1 {name=l332 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 1400 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 1370 0 1 {name=l333 lab=b0n}
C {lab_pin.sym} 7380 1400 0 0 {name=l334 lab=up_vss0}
C {lab_pin.sym} 7420 1430 0 1 {name=l335 lab=avss}
C {lab_pin.sym} 7420 1400 0 1 {name=l336 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1400 0 0 {name=M60 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 1370 0 1 {name=l337 lab=b0n}
C {lab_pin.sym} 7580 1400 0 0 {name=l338 lab=vm_gate0}
C {lab_pin.sym} 7620 1430 0 1 {name=l339 lab=vm}
C {lab_pin.sym} 7620 1400 0 1 {name=l340 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l341 lab=bsp}
C {lab_pin.sym} -20 1800 0 0 {name=l342 lab=vgp}
C {lab_pin.sym} 20 1830 0 1 {name=l343 lab=vinp}
C {lab_pin.sym} 20 1800 0 1 {name=l344 lab=avss}
T {cs input leg} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=M62 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l345 lab=bsp}
C {lab_pin.sym} 180 1800 0 0 {name=l346 lab=s_in_b}
C {lab_pin.sym} 220 1830 0 1 {name=l347 lab=vm}
C {lab_pin.sym} 220 1800 0 1 {name=l348 lab=avss}
T {cs vm leg} 240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l349 lab=bsn}
C {lab_pin.sym} -20 2000 0 0 {name=l350 lab=vgn}
C {lab_pin.sym} 20 2030 0 1 {name=l351 lab=vinn}
C {lab_pin.sym} 20 2000 0 1 {name=l352 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=M64 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l353 lab=bsn}
C {lab_pin.sym} 180 2000 0 0 {name=l354 lab=s_in_b}
C {lab_pin.sym} 220 2030 0 1 {name=l355 lab=vm}
C {lab_pin.sym} 220 2000 0 1 {name=l356 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=M65 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l357 lab=topp}
C {lab_pin.sym} 480 1800 0 0 {name=l358 lab=s_top}
C {lab_pin.sym} 520 1830 0 1 {name=l359 lab=vm}
C {lab_pin.sym} 520 1800 0 1 {name=l360 lab=avss}
T {t tracks vm in 3 clocks at slow_cold, no wider for low leakage} 540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=M66 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l361 lab=x1p}
C {lab_pin.sym} 680 1800 0 0 {name=l362 lab=s_top}
C {lab_pin.sym} 720 1830 0 1 {name=l363 lab=vm}
C {lab_pin.sym} 720 1800 0 1 {name=l364 lab=avss}
T {x error counts 1/8} 740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M67 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l365 lab=x2p}
C {lab_pin.sym} 880 1800 0 0 {name=l366 lab=s_top}
C {lab_pin.sym} 920 1830 0 1 {name=l367 lab=vm}
C {lab_pin.sym} 920 1800 0 1 {name=l368 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=M68 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l369 lab=topn}
C {lab_pin.sym} 480 2000 0 0 {name=l370 lab=s_top}
C {lab_pin.sym} 520 2030 0 1 {name=l371 lab=vm}
C {lab_pin.sym} 520 2000 0 1 {name=l372 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=M69 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l373 lab=x1n}
C {lab_pin.sym} 680 2000 0 0 {name=l374 lab=s_top}
C {lab_pin.sym} 720 2030 0 1 {name=l375 lab=vm}
C {lab_pin.sym} 720 2000 0 1 {name=l376 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=M70 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l377 lab=x2n}
C {lab_pin.sym} 880 2000 0 0 {name=l378 lab=s_top}
C {lab_pin.sym} 920 2030 0 1 {name=l379 lab=vm}
C {lab_pin.sym} 920 2000 0 1 {name=l380 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l381 lab=vm}
C {lab_pin.sym} 1180 1800 0 0 {name=l382 lab=tie}
C {lab_pin.sym} 1220 1830 0 1 {name=l383 lab=avss}
C {lab_pin.sym} 1220 1800 0 1 {name=l384 lab=avss}
T {ties every plate through its vm leg} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l385 lab=topp}
C {lab_pin.sym} 1380 1800 0 0 {name=l386 lab=tie}
C {lab_pin.sym} 1420 1830 0 1 {name=l387 lab=avss}
C {lab_pin.sym} 1420 1800 0 1 {name=l388 lab=avss}
T {top ties} 1440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M73 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l389 lab=x1p}
C {lab_pin.sym} 1580 1800 0 0 {name=l390 lab=tie}
C {lab_pin.sym} 1620 1830 0 1 {name=l391 lab=avss}
C {lab_pin.sym} 1620 1800 0 1 {name=l392 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l393 lab=x2p}
C {lab_pin.sym} 1780 1800 0 0 {name=l394 lab=tie}
C {lab_pin.sym} 1820 1830 0 1 {name=l395 lab=avss}
C {lab_pin.sym} 1820 1800 0 1 {name=l396 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M75 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l397 lab=vm}
C {lab_pin.sym} 1180 2000 0 0 {name=l398 lab=tie}
C {lab_pin.sym} 1220 2030 0 1 {name=l399 lab=avss}
C {lab_pin.sym} 1220 2000 0 1 {name=l400 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l401 lab=topn}
C {lab_pin.sym} 1380 2000 0 0 {name=l402 lab=tie}
C {lab_pin.sym} 1420 2030 0 1 {name=l403 lab=avss}
C {lab_pin.sym} 1420 2000 0 1 {name=l404 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l405 lab=x1n}
C {lab_pin.sym} 1580 2000 0 0 {name=l406 lab=tie}
C {lab_pin.sym} 1620 2030 0 1 {name=l407 lab=avss}
C {lab_pin.sym} 1620 2000 0 1 {name=l408 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=M78 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l409 lab=x2n}
C {lab_pin.sym} 1780 2000 0 0 {name=l410 lab=tie}
C {lab_pin.sym} 1820 2030 0 1 {name=l411 lab=avss}
C {lab_pin.sym} 1820 2000 0 1 {name=l412 lab=avss}
