v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input buffer} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t4b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=t4}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=t4b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=t4}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN4b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=t4i}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=t4b}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=t4i}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=t4b}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=t3b}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=t3}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=t3b}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=t3}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=t3i}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=t3b}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MP3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=t3i}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=t3b}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=t2b}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=t2}
C {lab_pin.sym} 660 290 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MP2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=t2b}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 980 230 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=t2i}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=t2b}
C {lab_pin.sym} 1300 290 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MP2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=t2i}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=t2b}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=t1b}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=t1}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=t1b}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=t1}
C {lab_pin.sym} 340 490 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l57 lab=t1i}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=t1b}
C {lab_pin.sym} 660 550 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l61 lab=t1i}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=t1b}
C {lab_pin.sym} 980 490 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MN0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l65 lab=t0b}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=t0}
C {lab_pin.sym} 1300 550 0 0 {name=l67 lab=vssa}
C {lab_pin.sym} 1300 520 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MP0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l69 lab=t0b}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=t0}
C {lab_pin.sym} 1620 490 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 1620 520 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=t0i}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=t0b}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=vssa}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MP0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l77 lab=t0i}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=t0b}
C {lab_pin.sym} 340 750 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 340 780 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MNpd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l81 lab=pdb}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 660 810 0 0 {name=l83 lab=vssa}
C {lab_pin.sym} 660 780 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=MPpd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l85 lab=pdb}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 980 750 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 980 780 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=R1 w=0.5u l=1040u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {540k, unit current from vref across rppd} 1240 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 750 0 0 {name=l89 lab=vref}
C {lab_pin.sym} 1280 810 0 0 {name=l90 lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the reference in power-down} 1560 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 750 0 0 {name=l91 lab=x}
C {lab_pin.sym} 1580 780 0 0 {name=l92 lab=pdb}
C {lab_pin.sym} 1620 810 0 0 {name=l93 lab=r}
C {lab_pin.sym} 1620 780 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MD l=2u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
T {diode, nine units, weak inversion keeps Vx low} -40 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1010 0 0 {name=l95 lab=x}
C {lab_pin.sym} -20 1040 0 0 {name=l96 lab=x}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=vssa}
C {lab_pin.sym} 20 1040 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=MUB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit feeds the cascode bias} 280 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1010 0 0 {name=l99 lab=pb}
C {lab_pin.sym} 300 1040 0 0 {name=l100 lab=x}
C {lab_pin.sym} 340 1070 0 0 {name=l101 lab=vssa}
C {lab_pin.sym} 340 1040 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=MPB1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l103 lab=pb}
C {lab_pin.sym} 620 1040 0 0 {name=l104 lab=pb}
C {lab_pin.sym} 660 1010 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 660 1040 0 0 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=MPB2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l107 lab=y}
C {lab_pin.sym} 940 1040 0 0 {name=l108 lab=pb}
C {lab_pin.sym} 980 1010 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 980 1040 0 0 {name=l110 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=MKB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias, y = Vx + Vgs at unit density} 1240 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1010 0 0 {name=l111 lab=y}
C {lab_pin.sym} 1260 1040 0 0 {name=l112 lab=y}
C {lab_pin.sym} 1300 1070 0 0 {name=l113 lab=z}
C {lab_pin.sym} 1300 1040 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MDB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the diode, z sits at Vx} 1560 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1010 0 0 {name=l115 lab=z}
C {lab_pin.sym} 1580 1040 0 0 {name=l116 lab=z}
C {lab_pin.sym} 1620 1070 0 0 {name=l117 lab=vssa}
C {lab_pin.sym} 1620 1040 0 0 {name=l118 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MU0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, 1 units} -40 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1270 0 0 {name=l119 lab=u0}
C {lab_pin.sym} -20 1300 0 0 {name=l120 lab=x}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=vssa}
C {lab_pin.sym} 20 1300 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MK0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode holds the mirror drain at Vx, DIBL cost 10 to 40 percent without it} 280 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1270 0 0 {name=l123 lab=k0}
C {lab_pin.sym} 300 1300 0 0 {name=l124 lab=y}
C {lab_pin.sym} 340 1330 0 0 {name=l125 lab=u0}
C {lab_pin.sym} 340 1300 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {path to outp when t4 and the bit are high} 600 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1270 0 0 {name=l127 lab=a0}
C {lab_pin.sym} 620 1300 0 0 {name=l128 lab=t0i}
C {lab_pin.sym} 660 1330 0 0 {name=l129 lab=k0}
C {lab_pin.sym} 660 1300 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l131 lab=outp}
C {lab_pin.sym} 940 1300 0 0 {name=l132 lab=t4i}
C {lab_pin.sym} 980 1330 0 0 {name=l133 lab=a0}
C {lab_pin.sym} 980 1300 0 0 {name=l134 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {path to outn when t4 and the bit are low} 1240 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1270 0 0 {name=l135 lab=c0}
C {lab_pin.sym} 1260 1300 0 0 {name=l136 lab=t0b}
C {lab_pin.sym} 1300 1330 0 0 {name=l137 lab=k0}
C {lab_pin.sym} 1300 1300 0 0 {name=l138 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=ME0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 1580 1300 0 0 {name=l140 lab=t4b}
C {lab_pin.sym} 1620 1330 0 0 {name=l141 lab=c0}
C {lab_pin.sym} 1620 1300 0 0 {name=l142 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MU1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l143 lab=u1}
C {lab_pin.sym} -20 1560 0 0 {name=l144 lab=x}
C {lab_pin.sym} 20 1590 0 0 {name=l145 lab=vssa}
C {lab_pin.sym} 20 1560 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MK1 l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l147 lab=k1}
C {lab_pin.sym} 300 1560 0 0 {name=l148 lab=y}
C {lab_pin.sym} 340 1590 0 0 {name=l149 lab=u1}
C {lab_pin.sym} 340 1560 0 0 {name=l150 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 0 {name=l151 lab=a1}
C {lab_pin.sym} 620 1560 0 0 {name=l152 lab=t1i}
C {lab_pin.sym} 660 1590 0 0 {name=l153 lab=k1}
C {lab_pin.sym} 660 1560 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 940 1560 0 0 {name=l156 lab=t4i}
C {lab_pin.sym} 980 1590 0 0 {name=l157 lab=a1}
C {lab_pin.sym} 980 1560 0 0 {name=l158 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1560 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l159 lab=c1}
C {lab_pin.sym} 1260 1560 0 0 {name=l160 lab=t1b}
C {lab_pin.sym} 1300 1590 0 0 {name=l161 lab=k1}
C {lab_pin.sym} 1300 1560 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 1580 1560 0 0 {name=l164 lab=t4b}
C {lab_pin.sym} 1620 1590 0 0 {name=l165 lab=c1}
C {lab_pin.sym} 1620 1560 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MU2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l167 lab=u2}
C {lab_pin.sym} -20 1820 0 0 {name=l168 lab=x}
C {lab_pin.sym} 20 1850 0 0 {name=l169 lab=vssa}
C {lab_pin.sym} 20 1820 0 0 {name=l170 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=MK2 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 0 {name=l171 lab=k2}
C {lab_pin.sym} 300 1820 0 0 {name=l172 lab=y}
C {lab_pin.sym} 340 1850 0 0 {name=l173 lab=u2}
C {lab_pin.sym} 340 1820 0 0 {name=l174 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1820 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 0 {name=l175 lab=a2}
C {lab_pin.sym} 620 1820 0 0 {name=l176 lab=t2i}
C {lab_pin.sym} 660 1850 0 0 {name=l177 lab=k2}
C {lab_pin.sym} 660 1820 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1820 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 0 {name=l179 lab=outp}
C {lab_pin.sym} 940 1820 0 0 {name=l180 lab=t4i}
C {lab_pin.sym} 980 1850 0 0 {name=l181 lab=a2}
C {lab_pin.sym} 980 1820 0 0 {name=l182 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1820 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l183 lab=c2}
C {lab_pin.sym} 1260 1820 0 0 {name=l184 lab=t2b}
C {lab_pin.sym} 1300 1850 0 0 {name=l185 lab=k2}
C {lab_pin.sym} 1300 1820 0 0 {name=l186 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=ME2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l187 lab=outn}
C {lab_pin.sym} 1580 1820 0 0 {name=l188 lab=t4b}
C {lab_pin.sym} 1620 1850 0 0 {name=l189 lab=c2}
C {lab_pin.sym} 1620 1820 0 0 {name=l190 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MU3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l191 lab=u3}
C {lab_pin.sym} -20 2080 0 0 {name=l192 lab=x}
C {lab_pin.sym} 20 2110 0 0 {name=l193 lab=vssa}
C {lab_pin.sym} 20 2080 0 0 {name=l194 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2080 0 0 {name=MK3 l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 0 {name=l195 lab=k3}
C {lab_pin.sym} 300 2080 0 0 {name=l196 lab=y}
C {lab_pin.sym} 340 2110 0 0 {name=l197 lab=u3}
C {lab_pin.sym} 340 2080 0 0 {name=l198 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2080 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 0 {name=l199 lab=a3}
C {lab_pin.sym} 620 2080 0 0 {name=l200 lab=t3i}
C {lab_pin.sym} 660 2110 0 0 {name=l201 lab=k3}
C {lab_pin.sym} 660 2080 0 0 {name=l202 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2080 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l203 lab=outp}
C {lab_pin.sym} 940 2080 0 0 {name=l204 lab=t4i}
C {lab_pin.sym} 980 2110 0 0 {name=l205 lab=a3}
C {lab_pin.sym} 980 2080 0 0 {name=l206 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2080 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 0 {name=l207 lab=c3}
C {lab_pin.sym} 1260 2080 0 0 {name=l208 lab=t3b}
C {lab_pin.sym} 1300 2110 0 0 {name=l209 lab=k3}
C {lab_pin.sym} 1300 2080 0 0 {name=l210 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=ME3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l211 lab=outn}
C {lab_pin.sym} 1580 2080 0 0 {name=l212 lab=t4b}
C {lab_pin.sym} 1620 2110 0 0 {name=l213 lab=c3}
C {lab_pin.sym} 1620 2080 0 0 {name=l214 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MUX l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra unit, 16 - m below code 16} -40 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2310 0 0 {name=l215 lab=ux}
C {lab_pin.sym} -20 2340 0 0 {name=l216 lab=x}
C {lab_pin.sym} 20 2370 0 0 {name=l217 lab=vssa}
C {lab_pin.sym} 20 2340 0 0 {name=l218 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2340 0 0 {name=MKX l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 0 {name=l219 lab=kx}
C {lab_pin.sym} 300 2340 0 0 {name=l220 lab=y}
C {lab_pin.sym} 340 2370 0 0 {name=l221 lab=ux}
C {lab_pin.sym} 340 2340 0 0 {name=l222 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=MEX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l223 lab=outn}
C {lab_pin.sym} 620 2340 0 0 {name=l224 lab=t4b}
C {lab_pin.sym} 660 2370 0 0 {name=l225 lab=kx}
C {lab_pin.sym} 660 2340 0 0 {name=l226 lab=vssa}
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
