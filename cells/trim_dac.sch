v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t4b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=t4}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=t4b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=t4}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=t0b}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=t0}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=t0b}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=t0}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=t1b}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=t1}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=t1b}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=t2b}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=t2}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=t2b}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=t2}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=t3b}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=t3}
C {lab_pin.sym} 660 290 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=t3b}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=t3}
C {lab_pin.sym} 980 230 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MNP0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gp = t4 and bit, L = 0.3 um PMOS for low power-down leakage} 1240 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=gp0}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=t4b}
C {lab_pin.sym} 1300 290 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MNP0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l45 lab=gp0}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=t0b}
C {lab_pin.sym} 1620 290 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPP0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=gp0m}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=t4b}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MPP0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=gp0}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=t0b}
C {lab_pin.sym} 340 490 0 0 {name=l55 lab=gp0m}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MNN0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gn = not t4 and not bit} 600 570 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 490 0 0 {name=l57 lab=gn0}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=t4}
C {lab_pin.sym} 660 550 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l61 lab=gn0}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=t0}
C {lab_pin.sym} 980 550 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPN0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l65 lab=gn0m}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=t4}
C {lab_pin.sym} 1300 490 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1300 520 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MPN0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l69 lab=gn0}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=t0}
C {lab_pin.sym} 1620 490 0 0 {name=l71 lab=gn0m}
C {lab_pin.sym} 1620 520 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MND0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gd = neither, the bit goes to vdda} -40 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=gd0}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=gp0}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=vssa}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MND0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l77 lab=gd0}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=gn0}
C {lab_pin.sym} 340 810 0 0 {name=l79 lab=vssa}
C {lab_pin.sym} 340 780 0 0 {name=l80 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MPD0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l81 lab=gd0m}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=gp0}
C {lab_pin.sym} 660 750 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 660 780 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=MPD0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l85 lab=gd0}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=gn0}
C {lab_pin.sym} 980 750 0 0 {name=l87 lab=gd0m}
C {lab_pin.sym} 980 780 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=MNP1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l89 lab=gp1}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=t4b}
C {lab_pin.sym} 1300 810 0 0 {name=l91 lab=vssa}
C {lab_pin.sym} 1300 780 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MNP1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l93 lab=gp1}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=t1b}
C {lab_pin.sym} 1620 810 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 1620 780 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPP1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=gp1m}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=t4b}
C {lab_pin.sym} 20 1010 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=MPP1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l101 lab=gp1}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=t1b}
C {lab_pin.sym} 340 1010 0 0 {name=l103 lab=gp1m}
C {lab_pin.sym} 340 1040 0 0 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=MNN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l105 lab=gn1}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=t4}
C {lab_pin.sym} 660 1070 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 660 1040 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MNN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l109 lab=gn1}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=t1}
C {lab_pin.sym} 980 1070 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 980 1040 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=MPN1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l113 lab=gn1m}
C {lab_pin.sym} 1260 1040 0 0 {name=l114 lab=t4}
C {lab_pin.sym} 1300 1010 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1300 1040 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MPN1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l117 lab=gn1}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=t1}
C {lab_pin.sym} 1620 1010 0 0 {name=l119 lab=gn1m}
C {lab_pin.sym} 1620 1040 0 0 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MND1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=gd1}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=gp1}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=vssa}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MND1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l125 lab=gd1}
C {lab_pin.sym} 300 1300 0 0 {name=l126 lab=gn1}
C {lab_pin.sym} 340 1330 0 0 {name=l127 lab=vssa}
C {lab_pin.sym} 340 1300 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=MPD1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1330 0 0 {name=l129 lab=gd1m}
C {lab_pin.sym} 620 1300 0 0 {name=l130 lab=gp1}
C {lab_pin.sym} 660 1270 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 660 1300 0 0 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MPD1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l133 lab=gd1}
C {lab_pin.sym} 940 1300 0 0 {name=l134 lab=gn1}
C {lab_pin.sym} 980 1270 0 0 {name=l135 lab=gd1m}
C {lab_pin.sym} 980 1300 0 0 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MNP2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l137 lab=gp2}
C {lab_pin.sym} 1260 1300 0 0 {name=l138 lab=t4b}
C {lab_pin.sym} 1300 1330 0 0 {name=l139 lab=vssa}
C {lab_pin.sym} 1300 1300 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MNP2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l141 lab=gp2}
C {lab_pin.sym} 1580 1300 0 0 {name=l142 lab=t2b}
C {lab_pin.sym} 1620 1330 0 0 {name=l143 lab=vssa}
C {lab_pin.sym} 1620 1300 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPP2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l145 lab=gp2m}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=t4b}
C {lab_pin.sym} 20 1530 0 0 {name=l147 lab=vdda}
C {lab_pin.sym} 20 1560 0 0 {name=l148 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=MPP2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1590 0 0 {name=l149 lab=gp2}
C {lab_pin.sym} 300 1560 0 0 {name=l150 lab=t2b}
C {lab_pin.sym} 340 1530 0 0 {name=l151 lab=gp2m}
C {lab_pin.sym} 340 1560 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MNN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l153 lab=gn2}
C {lab_pin.sym} 620 1560 0 0 {name=l154 lab=t4}
C {lab_pin.sym} 660 1590 0 0 {name=l155 lab=vssa}
C {lab_pin.sym} 660 1560 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=MNN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l157 lab=gn2}
C {lab_pin.sym} 940 1560 0 0 {name=l158 lab=t2}
C {lab_pin.sym} 980 1590 0 0 {name=l159 lab=vssa}
C {lab_pin.sym} 980 1560 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1560 0 0 {name=MPN2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 0 {name=l161 lab=gn2m}
C {lab_pin.sym} 1260 1560 0 0 {name=l162 lab=t4}
C {lab_pin.sym} 1300 1530 0 0 {name=l163 lab=vdda}
C {lab_pin.sym} 1300 1560 0 0 {name=l164 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=MPN2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=l165 lab=gn2}
C {lab_pin.sym} 1580 1560 0 0 {name=l166 lab=t2}
C {lab_pin.sym} 1620 1530 0 0 {name=l167 lab=gn2m}
C {lab_pin.sym} 1620 1560 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MND2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l169 lab=gd2}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=gp2}
C {lab_pin.sym} 20 1850 0 0 {name=l171 lab=vssa}
C {lab_pin.sym} 20 1820 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=MND2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l173 lab=gd2}
C {lab_pin.sym} 300 1820 0 0 {name=l174 lab=gn2}
C {lab_pin.sym} 340 1850 0 0 {name=l175 lab=vssa}
C {lab_pin.sym} 340 1820 0 0 {name=l176 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1820 0 0 {name=MPD2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1850 0 0 {name=l177 lab=gd2m}
C {lab_pin.sym} 620 1820 0 0 {name=l178 lab=gp2}
C {lab_pin.sym} 660 1790 0 0 {name=l179 lab=vdda}
C {lab_pin.sym} 660 1820 0 0 {name=l180 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1820 0 0 {name=MPD2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1850 0 0 {name=l181 lab=gd2}
C {lab_pin.sym} 940 1820 0 0 {name=l182 lab=gn2}
C {lab_pin.sym} 980 1790 0 0 {name=l183 lab=gd2m}
C {lab_pin.sym} 980 1820 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1820 0 0 {name=MNP3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l185 lab=gp3}
C {lab_pin.sym} 1260 1820 0 0 {name=l186 lab=t4b}
C {lab_pin.sym} 1300 1850 0 0 {name=l187 lab=vssa}
C {lab_pin.sym} 1300 1820 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MNP3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l189 lab=gp3}
C {lab_pin.sym} 1580 1820 0 0 {name=l190 lab=t3b}
C {lab_pin.sym} 1620 1850 0 0 {name=l191 lab=vssa}
C {lab_pin.sym} 1620 1820 0 0 {name=l192 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPP3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l193 lab=gp3m}
C {lab_pin.sym} -20 2080 0 0 {name=l194 lab=t4b}
C {lab_pin.sym} 20 2050 0 0 {name=l195 lab=vdda}
C {lab_pin.sym} 20 2080 0 0 {name=l196 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2080 0 0 {name=MPP3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2110 0 0 {name=l197 lab=gp3}
C {lab_pin.sym} 300 2080 0 0 {name=l198 lab=t3b}
C {lab_pin.sym} 340 2050 0 0 {name=l199 lab=gp3m}
C {lab_pin.sym} 340 2080 0 0 {name=l200 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2080 0 0 {name=MNN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 0 {name=l201 lab=gn3}
C {lab_pin.sym} 620 2080 0 0 {name=l202 lab=t4}
C {lab_pin.sym} 660 2110 0 0 {name=l203 lab=vssa}
C {lab_pin.sym} 660 2080 0 0 {name=l204 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2080 0 0 {name=MNN3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l205 lab=gn3}
C {lab_pin.sym} 940 2080 0 0 {name=l206 lab=t3}
C {lab_pin.sym} 980 2110 0 0 {name=l207 lab=vssa}
C {lab_pin.sym} 980 2080 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2080 0 0 {name=MPN3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2110 0 0 {name=l209 lab=gn3m}
C {lab_pin.sym} 1260 2080 0 0 {name=l210 lab=t4}
C {lab_pin.sym} 1300 2050 0 0 {name=l211 lab=vdda}
C {lab_pin.sym} 1300 2080 0 0 {name=l212 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=MPN3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 0 {name=l213 lab=gn3}
C {lab_pin.sym} 1580 2080 0 0 {name=l214 lab=t3}
C {lab_pin.sym} 1620 2050 0 0 {name=l215 lab=gn3m}
C {lab_pin.sym} 1620 2080 0 0 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MND3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l217 lab=gd3}
C {lab_pin.sym} -20 2340 0 0 {name=l218 lab=gp3}
C {lab_pin.sym} 20 2370 0 0 {name=l219 lab=vssa}
C {lab_pin.sym} 20 2340 0 0 {name=l220 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2340 0 0 {name=MND3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l221 lab=gd3}
C {lab_pin.sym} 300 2340 0 0 {name=l222 lab=gn3}
C {lab_pin.sym} 340 2370 0 0 {name=l223 lab=vssa}
C {lab_pin.sym} 340 2340 0 0 {name=l224 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2340 0 0 {name=MPD3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l225 lab=gd3m}
C {lab_pin.sym} 620 2340 0 0 {name=l226 lab=gp3}
C {lab_pin.sym} 660 2310 0 0 {name=l227 lab=vdda}
C {lab_pin.sym} 660 2340 0 0 {name=l228 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2340 0 0 {name=MPD3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l229 lab=gd3}
C {lab_pin.sym} 940 2340 0 0 {name=l230 lab=gn3}
C {lab_pin.sym} 980 2310 0 0 {name=l231 lab=gd3m}
C {lab_pin.sym} 980 2340 0 0 {name=l232 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2340 0 0 {name=MNpd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l233 lab=pdb}
C {lab_pin.sym} 1260 2340 0 0 {name=l234 lab=pd}
C {lab_pin.sym} 1300 2370 0 0 {name=l235 lab=vssa}
C {lab_pin.sym} 1300 2340 0 0 {name=l236 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=MPpd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l237 lab=pdb}
C {lab_pin.sym} 1580 2340 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 1620 2310 0 0 {name=l239 lab=vdda}
C {lab_pin.sym} 1620 2340 0 0 {name=l240 lab=vdda}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R1 w=0.5u l=947u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {unit current from vref across rppd, sets the step} -40 2650 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2570 0 0 {name=l241 lab=vref}
C {lab_pin.sym} 0 2630 0 0 {name=l242 lab=r}
C {sg13g2_pr/rppd.sym} 320 2600 0 0 {name=R2 w=0.5u l=2706u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {takes 0.35 Vx / R1 from the diode, so the step holds over the corners} 280 2650 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2570 0 0 {name=l243 lab=x}
C {lab_pin.sym} 320 2630 0 0 {name=l244 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the reference in power-down} 600 2650 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 2570 0 0 {name=l245 lab=x}
C {lab_pin.sym} 620 2600 0 0 {name=l246 lab=pdb}
C {lab_pin.sym} 660 2630 0 0 {name=l247 lab=r}
C {lab_pin.sym} 660 2600 0 0 {name=l248 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=MD l=2u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
T {diode, nine units, weak inversion keeps Vx low} 920 2650 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 2570 0 0 {name=l249 lab=x}
C {lab_pin.sym} 940 2600 0 0 {name=l250 lab=x}
C {lab_pin.sym} 980 2630 0 0 {name=l251 lab=vssa}
C {lab_pin.sym} 980 2600 0 0 {name=l252 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MUB l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four units feed the cascode bias, so y recovers in a few ns} 1240 2650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 2570 0 0 {name=l253 lab=ub}
C {lab_pin.sym} 1260 2600 0 0 {name=l254 lab=x}
C {lab_pin.sym} 1300 2630 0 0 {name=l255 lab=vssa}
C {lab_pin.sym} 1300 2600 0 0 {name=l256 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MUBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts the off-current of MUB in power-down} 1560 2650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2570 0 0 {name=l257 lab=pb}
C {lab_pin.sym} 1580 2600 0 0 {name=l258 lab=pdb}
C {lab_pin.sym} 1620 2630 0 0 {name=l259 lab=ub}
C {lab_pin.sym} 1620 2600 0 0 {name=l260 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MPB1 l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l261 lab=pb}
C {lab_pin.sym} -20 2860 0 0 {name=l262 lab=pb}
C {lab_pin.sym} 20 2830 0 0 {name=l263 lab=vdda}
C {lab_pin.sym} 20 2860 0 0 {name=l264 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2860 0 0 {name=MPB2 l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2890 0 0 {name=l265 lab=y}
C {lab_pin.sym} 300 2860 0 0 {name=l266 lab=pb}
C {lab_pin.sym} 340 2830 0 0 {name=l267 lab=vdda}
C {lab_pin.sym} 340 2860 0 0 {name=l268 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2860 0 0 {name=MKB l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias, y = Vx + Vgs at unit density} 600 2910 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 2830 0 0 {name=l269 lab=y}
C {lab_pin.sym} 620 2860 0 0 {name=l270 lab=y}
C {lab_pin.sym} 660 2890 0 0 {name=l271 lab=z}
C {lab_pin.sym} 660 2860 0 0 {name=l272 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=MDB l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {replica of the diode, z sits at Vx} 920 2910 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 2830 0 0 {name=l273 lab=z}
C {lab_pin.sym} 940 2860 0 0 {name=l274 lab=z}
C {lab_pin.sym} 980 2890 0 0 {name=l275 lab=vssa}
C {lab_pin.sym} 980 2860 0 0 {name=l276 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2860 0 0 {name=MU0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, 1 unit} 1240 2910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 2830 0 0 {name=l277 lab=u0}
C {lab_pin.sym} 1260 2860 0 0 {name=l278 lab=x}
C {lab_pin.sym} 1300 2890 0 0 {name=l279 lab=vssa}
C {lab_pin.sym} 1300 2860 0 0 {name=l280 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=MK0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode holds the mirror drain at Vx} 1560 2910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2830 0 0 {name=l281 lab=k0}
C {lab_pin.sym} 1580 2860 0 0 {name=l282 lab=y}
C {lab_pin.sym} 1620 2890 0 0 {name=l283 lab=u0}
C {lab_pin.sym} 1620 2860 0 0 {name=l284 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MSP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one switch a side, scaled with the bit, so each output sees a load in proportion to its trim current} -40 3170 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3090 0 0 {name=l285 lab=outp}
C {lab_pin.sym} -20 3120 0 0 {name=l286 lab=gp0}
C {lab_pin.sym} 20 3150 0 0 {name=l287 lab=k0}
C {lab_pin.sym} 20 3120 0 0 {name=l288 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3120 0 0 {name=MSN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 0 {name=l289 lab=outn}
C {lab_pin.sym} 300 3120 0 0 {name=l290 lab=gn0}
C {lab_pin.sym} 340 3150 0 0 {name=l291 lab=k0}
C {lab_pin.sym} 340 3120 0 0 {name=l292 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3120 0 0 {name=MSD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {an idle bit keeps its current in vdda, so its mirror and cascode never collapse} 600 3170 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 3090 0 0 {name=l293 lab=dump}
C {lab_pin.sym} 620 3120 0 0 {name=l294 lab=gd0}
C {lab_pin.sym} 660 3150 0 0 {name=l295 lab=k0}
C {lab_pin.sym} 660 3120 0 0 {name=l296 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3120 0 0 {name=MU1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 units} 920 3170 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 3090 0 0 {name=l297 lab=u1}
C {lab_pin.sym} 940 3120 0 0 {name=l298 lab=x}
C {lab_pin.sym} 980 3150 0 0 {name=l299 lab=vssa}
C {lab_pin.sym} 980 3120 0 0 {name=l300 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3120 0 0 {name=MK1 l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3090 0 0 {name=l301 lab=k1}
C {lab_pin.sym} 1260 3120 0 0 {name=l302 lab=y}
C {lab_pin.sym} 1300 3150 0 0 {name=l303 lab=u1}
C {lab_pin.sym} 1300 3120 0 0 {name=l304 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 0 {name=l305 lab=outp}
C {lab_pin.sym} 1580 3120 0 0 {name=l306 lab=gp1}
C {lab_pin.sym} 1620 3150 0 0 {name=l307 lab=k1}
C {lab_pin.sym} 1620 3120 0 0 {name=l308 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l309 lab=outn}
C {lab_pin.sym} -20 3380 0 0 {name=l310 lab=gn1}
C {lab_pin.sym} 20 3410 0 0 {name=l311 lab=k1}
C {lab_pin.sym} 20 3380 0 0 {name=l312 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3380 0 0 {name=MSD1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3350 0 0 {name=l313 lab=dump}
C {lab_pin.sym} 300 3380 0 0 {name=l314 lab=gd1}
C {lab_pin.sym} 340 3410 0 0 {name=l315 lab=k1}
C {lab_pin.sym} 340 3380 0 0 {name=l316 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3380 0 0 {name=MU2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 units} 600 3430 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 3350 0 0 {name=l317 lab=u2}
C {lab_pin.sym} 620 3380 0 0 {name=l318 lab=x}
C {lab_pin.sym} 660 3410 0 0 {name=l319 lab=vssa}
C {lab_pin.sym} 660 3380 0 0 {name=l320 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3380 0 0 {name=MK2 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3350 0 0 {name=l321 lab=k2}
C {lab_pin.sym} 940 3380 0 0 {name=l322 lab=y}
C {lab_pin.sym} 980 3410 0 0 {name=l323 lab=u2}
C {lab_pin.sym} 980 3380 0 0 {name=l324 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3380 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3350 0 0 {name=l325 lab=outp}
C {lab_pin.sym} 1260 3380 0 0 {name=l326 lab=gp2}
C {lab_pin.sym} 1300 3410 0 0 {name=l327 lab=k2}
C {lab_pin.sym} 1300 3380 0 0 {name=l328 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3380 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 0 {name=l329 lab=outn}
C {lab_pin.sym} 1580 3380 0 0 {name=l330 lab=gn2}
C {lab_pin.sym} 1620 3410 0 0 {name=l331 lab=k2}
C {lab_pin.sym} 1620 3380 0 0 {name=l332 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MSD2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l333 lab=dump}
C {lab_pin.sym} -20 3640 0 0 {name=l334 lab=gd2}
C {lab_pin.sym} 20 3670 0 0 {name=l335 lab=k2}
C {lab_pin.sym} 20 3640 0 0 {name=l336 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3640 0 0 {name=MU3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 units} 280 3690 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 3610 0 0 {name=l337 lab=u3}
C {lab_pin.sym} 300 3640 0 0 {name=l338 lab=x}
C {lab_pin.sym} 340 3670 0 0 {name=l339 lab=vssa}
C {lab_pin.sym} 340 3640 0 0 {name=l340 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3640 0 0 {name=MK3 l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3610 0 0 {name=l341 lab=k3}
C {lab_pin.sym} 620 3640 0 0 {name=l342 lab=y}
C {lab_pin.sym} 660 3670 0 0 {name=l343 lab=u3}
C {lab_pin.sym} 660 3640 0 0 {name=l344 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3640 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3610 0 0 {name=l345 lab=outp}
C {lab_pin.sym} 940 3640 0 0 {name=l346 lab=gp3}
C {lab_pin.sym} 980 3670 0 0 {name=l347 lab=k3}
C {lab_pin.sym} 980 3640 0 0 {name=l348 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3640 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3610 0 0 {name=l349 lab=outn}
C {lab_pin.sym} 1260 3640 0 0 {name=l350 lab=gn3}
C {lab_pin.sym} 1300 3670 0 0 {name=l351 lab=k3}
C {lab_pin.sym} 1300 3640 0 0 {name=l352 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3640 0 0 {name=MSD3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3610 0 0 {name=l353 lab=dump}
C {lab_pin.sym} 1580 3640 0 0 {name=l354 lab=gd3}
C {lab_pin.sym} 1620 3670 0 0 {name=l355 lab=k3}
C {lab_pin.sym} 1620 3640 0 0 {name=l356 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MUX l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra unit, 16 - m below code 16} -40 3950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3870 0 0 {name=l357 lab=ux}
C {lab_pin.sym} -20 3900 0 0 {name=l358 lab=x}
C {lab_pin.sym} 20 3930 0 0 {name=l359 lab=vssa}
C {lab_pin.sym} 20 3900 0 0 {name=l360 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3900 0 0 {name=MKX l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3870 0 0 {name=l361 lab=kx}
C {lab_pin.sym} 300 3900 0 0 {name=l362 lab=y}
C {lab_pin.sym} 340 3930 0 0 {name=l363 lab=ux}
C {lab_pin.sym} 340 3900 0 0 {name=l364 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3900 0 0 {name=MSNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3870 0 0 {name=l365 lab=outn}
C {lab_pin.sym} 620 3900 0 0 {name=l366 lab=t4b}
C {lab_pin.sym} 660 3930 0 0 {name=l367 lab=kx}
C {lab_pin.sym} 660 3900 0 0 {name=l368 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3900 0 0 {name=MSDX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3870 0 0 {name=l369 lab=dump}
C {lab_pin.sym} 940 3900 0 0 {name=l370 lab=t4}
C {lab_pin.sym} 980 3930 0 0 {name=l371 lab=kx}
C {lab_pin.sym} 980 3900 0 0 {name=l372 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3900 0 0 {name=MPH l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the idle path to vdda in power-down} 1240 3950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 3930 0 0 {name=l373 lab=dump}
C {lab_pin.sym} 1260 3900 0 0 {name=l374 lab=pd}
C {lab_pin.sym} 1300 3870 0 0 {name=l375 lab=vdda}
C {lab_pin.sym} 1300 3900 0 0 {name=l376 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3900 0 0 {name=MSPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of MSNX, so outp and outn carry the same off switches} 1560 3950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 3870 0 0 {name=l377 lab=outp}
C {lab_pin.sym} 1580 3900 0 0 {name=l378 lab=vssa}
C {lab_pin.sym} 1620 3930 0 0 {name=l379 lab=vssa}
C {lab_pin.sym} 1620 3900 0 0 {name=l380 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=MPBH l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pb at vdda in power-down, where only leakage would set it, L = 0.3 um leaks little into the replica} -40 4210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4190 0 0 {name=l381 lab=pb}
C {lab_pin.sym} -20 4160 0 0 {name=l382 lab=pdb}
C {lab_pin.sym} 20 4130 0 0 {name=l383 lab=vdda}
C {lab_pin.sym} 20 4160 0 0 {name=l384 lab=vdda}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=t4}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=t3}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=t2}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=t0}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=outp}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=pd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vref}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vssa}
