v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=smp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=wake}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {opin.sym} -400 120 0 0 {name=p4 lab=smp_top}
C {opin.sym} -400 160 0 0 {name=p5 lab=drv_en}
C {opin.sym} -400 200 0 0 {name=p6 lab=sw_on}
C {opin.sym} -400 240 0 0 {name=p7 lab=sw_off}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPin_smp l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=smp_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=smp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {input inverter} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNin_smp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=smp_n}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=smp}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vssa}
T {minimum length, the least NMOS leakage} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPin_wake l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=wake_n}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=wake}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdda}
T {input inverter} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MNin_wake l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l13 lab=wake_n}
C {lab_pin.sym} 320 150 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} 280 120 0 0 {name=l15 lab=wake}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=vssa}
T {minimum length, the least NMOS leakage} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPin_pd l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=pd_n}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdda}
T {input inverter} 660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MNin_pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l21 lab=pd_n}
C {lab_pin.sym} 620 150 0 0 {name=l22 lab=vssa}
C {lab_pin.sym} 580 120 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 620 120 0 0 {name=l24 lab=vssa}
T {minimum length, the least NMOS leakage} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPAtop1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 920 30 0 0 {name=l26 lab=top_any}
C {lab_pin.sym} 880 0 0 0 {name=l27 lab=smp_n}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vdda}
T {sampling or wake} 960 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MPBtop1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 1070 30 0 0 {name=l30 lab=top_any}
C {lab_pin.sym} 1030 0 0 0 {name=l31 lab=wake_n}
C {lab_pin.sym} 1070 0 0 0 {name=l32 lab=vdda}
T {same size as its partner in this gate} 1110 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNAtop1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l33 lab=top_any}
C {lab_pin.sym} 920 150 0 0 {name=l34 lab=top1_x}
C {lab_pin.sym} 880 120 0 0 {name=l35 lab=smp_n}
C {lab_pin.sym} 920 120 0 0 {name=l36 lab=vssa}
T {same size as its partner in this gate} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 120 0 0 {name=MNBtop1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 90 0 0 {name=l37 lab=top1_x}
C {lab_pin.sym} 1070 150 0 0 {name=l38 lab=vssa}
C {lab_pin.sym} 1030 120 0 0 {name=l39 lab=wake_n}
C {lab_pin.sym} 1070 120 0 0 {name=l40 lab=vssa}
T {same as its partner} 1110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPAtop2 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=top2_p}
C {lab_pin.sym} 1220 30 0 0 {name=l42 lab=smp_top_n}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=top_any}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=vdda}
T {NOR: smp_top is high in power-down too, series PMOS at twice the inverter width} 1260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MPBtop2 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 1370 30 0 0 {name=l46 lab=top2_p}
C {lab_pin.sym} 1330 0 0 0 {name=l47 lab=pd}
C {lab_pin.sym} 1370 0 0 0 {name=l48 lab=vdda}
T {off in power-down, L 0.2 um for leakage} 1410 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MNAtop2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l49 lab=smp_top_n}
C {lab_pin.sym} 1220 150 0 0 {name=l50 lab=vssa}
C {lab_pin.sym} 1180 120 0 0 {name=l51 lab=top_any}
C {lab_pin.sym} 1220 120 0 0 {name=l52 lab=vssa}
T {parallel NMOS, minimum length} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 120 0 0 {name=MNBtop2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 90 0 0 {name=l53 lab=smp_top_n}
C {lab_pin.sym} 1370 150 0 0 {name=l54 lab=vssa}
C {lab_pin.sym} 1330 120 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 1370 120 0 0 {name=l56 lab=vssa}
T {pulls smp_top_n low in power-down} 1410 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPtop l=0.2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1520 30 0 0 {name=l58 lab=smp_top}
C {lab_pin.sym} 1480 0 0 0 {name=l59 lab=smp_top_n}
C {lab_pin.sym} 1520 0 0 0 {name=l60 lab=vdda}
T {drives 100 fF of top switches and wire in 150 ps} 1560 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MNtop l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 0 {name=l61 lab=smp_top}
C {lab_pin.sym} 1520 150 0 0 {name=l62 lab=vssa}
C {lab_pin.sym} 1480 120 0 0 {name=l63 lab=smp_top_n}
C {lab_pin.sym} 1520 120 0 0 {name=l64 lab=vssa}
T {minimum length, the least NMOS leakage} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPAhold l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1820 30 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 1780 0 0 0 {name=l67 lab=wake_n}
C {lab_pin.sym} 1820 0 0 0 {name=l68 lab=vdda}
T {stacked NMOS at twice the inverter width} 1860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=MPBhold l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1970 30 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 1930 0 0 0 {name=l71 lab=pd_n}
C {lab_pin.sym} 1970 0 0 0 {name=l72 lab=vdda}
T {same size as its partner in this gate} 2010 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MNAhold l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l73 lab=hold}
C {lab_pin.sym} 1820 150 0 0 {name=l74 lab=hold_x}
C {lab_pin.sym} 1780 120 0 0 {name=l75 lab=wake_n}
C {lab_pin.sym} 1820 120 0 0 {name=l76 lab=vssa}
T {same size as its partner in this gate} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 120 0 0 {name=MNBhold l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 90 0 0 {name=l77 lab=hold_x}
C {lab_pin.sym} 1970 150 0 0 {name=l78 lab=vssa}
C {lab_pin.sym} 1930 120 0 0 {name=l79 lab=pd_n}
C {lab_pin.sym} 1970 120 0 0 {name=l80 lab=vssa}
T {same as its partner} 2010 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPd1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 2120 30 0 0 {name=l82 lab=d1}
C {lab_pin.sym} 2080 0 0 0 {name=l83 lab=smp_n}
C {lab_pin.sym} 2120 0 0 0 {name=l84 lab=vdda}
T {L 0.2 um PMOS leaks a quarter of minimum length} 2160 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MNd1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 0 {name=l85 lab=d1}
C {lab_pin.sym} 2120 150 0 0 {name=l86 lab=vssa}
C {lab_pin.sym} 2080 120 0 0 {name=l87 lab=smp_n}
C {lab_pin.sym} 2120 120 0 0 {name=l88 lab=vssa}
T {minimum length, the least NMOS leakage} 2160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPd2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 20 330 0 0 {name=l90 lab=d2}
C {lab_pin.sym} -20 300 0 0 {name=l91 lab=d1}
C {lab_pin.sym} 20 300 0 0 {name=l92 lab=vdda}
T {long PMOS, slow rise sets the top-to-input gap} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNd2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l93 lab=d2}
C {lab_pin.sym} 20 450 0 0 {name=l94 lab=vssa}
C {lab_pin.sym} -20 420 0 0 {name=l95 lab=d1}
C {lab_pin.sym} 20 420 0 0 {name=l96 lab=vssa}
T {minimum length, the least NMOS leakage} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPd3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 320 330 0 0 {name=l98 lab=d3}
C {lab_pin.sym} 280 300 0 0 {name=l99 lab=d2}
C {lab_pin.sym} 320 300 0 0 {name=l100 lab=vdda}
T {L 0.2 um PMOS leaks a quarter of minimum length} 360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MNd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l101 lab=d3}
C {lab_pin.sym} 320 450 0 0 {name=l102 lab=vssa}
C {lab_pin.sym} 280 420 0 0 {name=l103 lab=d2}
C {lab_pin.sym} 320 420 0 0 {name=l104 lab=vssa}
T {minimum length, the least NMOS leakage} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPd4 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 620 330 0 0 {name=l106 lab=smp_late_n}
C {lab_pin.sym} 580 300 0 0 {name=l107 lab=d3}
C {lab_pin.sym} 620 300 0 0 {name=l108 lab=vdda}
T {second slow rise} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MNd4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l109 lab=smp_late_n}
C {lab_pin.sym} 620 450 0 0 {name=l110 lab=vssa}
C {lab_pin.sym} 580 420 0 0 {name=l111 lab=d3}
C {lab_pin.sym} 620 420 0 0 {name=l112 lab=vssa}
T {minimum length, the least NMOS leakage} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPAon l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 920 330 0 0 {name=l114 lab=on_x1}
C {lab_pin.sym} 880 300 0 0 {name=l115 lab=smp_late_n}
C {lab_pin.sym} 920 300 0 0 {name=l116 lab=vdda}
T {switches close only once drv_en is low} 960 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 300 0 0 {name=MPBon l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 270 0 0 {name=l117 lab=on_x1}
C {lab_pin.sym} 1070 330 0 0 {name=l118 lab=on_x2}
C {lab_pin.sym} 1030 300 0 0 {name=l119 lab=hold}
C {lab_pin.sym} 1070 300 0 0 {name=l120 lab=vdda}
T {same size as its partner in this gate} 1110 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPCon l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l121 lab=on_x2}
C {lab_pin.sym} 1220 330 0 0 {name=l122 lab=sw_on}
C {lab_pin.sym} 1180 300 0 0 {name=l123 lab=drv_en}
C {lab_pin.sym} 1220 300 0 0 {name=l124 lab=vdda}
T {same size as its partner in this gate} 1260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=MNAon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l125 lab=sw_on}
C {lab_pin.sym} 920 450 0 0 {name=l126 lab=vssa}
C {lab_pin.sym} 880 420 0 0 {name=l127 lab=smp_late_n}
C {lab_pin.sym} 920 420 0 0 {name=l128 lab=vssa}
T {same size as its partner in this gate} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 420 0 0 {name=MNBon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 390 0 0 {name=l129 lab=sw_on}
C {lab_pin.sym} 1070 450 0 0 {name=l130 lab=vssa}
C {lab_pin.sym} 1030 420 0 0 {name=l131 lab=hold}
C {lab_pin.sym} 1070 420 0 0 {name=l132 lab=vssa}
T {same size as its partner in this gate} 1110 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MNCon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l133 lab=sw_on}
C {lab_pin.sym} 1220 450 0 0 {name=l134 lab=vssa}
C {lab_pin.sym} 1180 420 0 0 {name=l135 lab=drv_en}
C {lab_pin.sym} 1220 420 0 0 {name=l136 lab=vssa}
T {three PMOS in series at 1.2 um, NMOS as an inverter} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPoff l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 1520 330 0 0 {name=l138 lab=sw_off}
C {lab_pin.sym} 1480 300 0 0 {name=l139 lab=sw_on}
C {lab_pin.sym} 1520 300 0 0 {name=l140 lab=vdda}
T {drives both gate discharge paths} 1560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MNoff l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l141 lab=sw_off}
C {lab_pin.sym} 1520 450 0 0 {name=l142 lab=vssa}
C {lab_pin.sym} 1480 420 0 0 {name=l143 lab=sw_on}
C {lab_pin.sym} 1520 420 0 0 {name=l144 lab=vssa}
T {minimum length, the least NMOS leakage} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MPe1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 1820 330 0 0 {name=l146 lab=e1}
C {lab_pin.sym} 1780 300 0 0 {name=l147 lab=sw_off}
C {lab_pin.sym} 1820 300 0 0 {name=l148 lab=vdda}
T {L 0.2 um PMOS leaks a quarter of minimum length} 1860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=MNe1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l149 lab=e1}
C {lab_pin.sym} 1820 450 0 0 {name=l150 lab=vssa}
C {lab_pin.sym} 1780 420 0 0 {name=l151 lab=sw_off}
C {lab_pin.sym} 1820 420 0 0 {name=l152 lab=vssa}
T {minimum length, the least NMOS leakage} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPe2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} 2120 330 0 0 {name=l154 lab=e2}
C {lab_pin.sym} 2080 300 0 0 {name=l155 lab=e1}
C {lab_pin.sym} 2120 300 0 0 {name=l156 lab=vdda}
T {long PMOS, slow rise sets the input-to-driver gap} 2160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MNe2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l157 lab=e2}
C {lab_pin.sym} 2120 450 0 0 {name=l158 lab=vssa}
C {lab_pin.sym} 2080 420 0 0 {name=l159 lab=e1}
C {lab_pin.sym} 2120 420 0 0 {name=l160 lab=vssa}
T {minimum length, the least NMOS leakage} 2160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPe3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l161 lab=vdda}
C {lab_pin.sym} 20 630 0 0 {name=l162 lab=e3}
C {lab_pin.sym} -20 600 0 0 {name=l163 lab=e2}
C {lab_pin.sym} 20 600 0 0 {name=l164 lab=vdda}
T {L 0.2 um PMOS leaks a quarter of minimum length} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNe3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l165 lab=e3}
C {lab_pin.sym} 20 750 0 0 {name=l166 lab=vssa}
C {lab_pin.sym} -20 720 0 0 {name=l167 lab=e2}
C {lab_pin.sym} 20 720 0 0 {name=l168 lab=vssa}
T {minimum length, the least NMOS leakage} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPe4 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 320 630 0 0 {name=l170 lab=off_late}
C {lab_pin.sym} 280 600 0 0 {name=l171 lab=e3}
C {lab_pin.sym} 320 600 0 0 {name=l172 lab=vdda}
T {second slow rise} 360 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MNe4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l173 lab=off_late}
C {lab_pin.sym} 320 750 0 0 {name=l174 lab=vssa}
C {lab_pin.sym} 280 720 0 0 {name=l175 lab=e3}
C {lab_pin.sym} 320 720 0 0 {name=l176 lab=vssa}
T {minimum length, the least NMOS leakage} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPAdrv1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 620 630 0 0 {name=l178 lab=drv_hold_n}
C {lab_pin.sym} 580 600 0 0 {name=l179 lab=smp_n}
C {lab_pin.sym} 620 600 0 0 {name=l180 lab=vdda}
T {stacked NMOS at twice the inverter width} 660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MPBdrv1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 770 630 0 0 {name=l182 lab=drv_hold_n}
C {lab_pin.sym} 730 600 0 0 {name=l183 lab=off_late}
C {lab_pin.sym} 770 600 0 0 {name=l184 lab=vdda}
T {same size as its partner in this gate} 810 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MNAdrv1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l185 lab=drv_hold_n}
C {lab_pin.sym} 620 750 0 0 {name=l186 lab=drv1_x}
C {lab_pin.sym} 580 720 0 0 {name=l187 lab=smp_n}
C {lab_pin.sym} 620 720 0 0 {name=l188 lab=vssa}
T {same size as its partner in this gate} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 720 0 0 {name=MNBdrv1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 690 0 0 {name=l189 lab=drv1_x}
C {lab_pin.sym} 770 750 0 0 {name=l190 lab=vssa}
C {lab_pin.sym} 730 720 0 0 {name=l191 lab=off_late}
C {lab_pin.sym} 770 720 0 0 {name=l192 lab=vssa}
T {same as its partner} 810 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPAdrv2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 920 630 0 0 {name=l194 lab=drv_any}
C {lab_pin.sym} 880 600 0 0 {name=l195 lab=drv_hold_n}
C {lab_pin.sym} 920 600 0 0 {name=l196 lab=vdda}
T {stacked NMOS at twice the inverter width} 960 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 600 0 0 {name=MPBdrv2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 570 0 0 {name=l197 lab=vdda}
C {lab_pin.sym} 1070 630 0 0 {name=l198 lab=drv_any}
C {lab_pin.sym} 1030 600 0 0 {name=l199 lab=wake_n}
C {lab_pin.sym} 1070 600 0 0 {name=l200 lab=vdda}
T {same size as its partner in this gate} 1110 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=MNAdrv2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l201 lab=drv_any}
C {lab_pin.sym} 920 750 0 0 {name=l202 lab=drv2_x}
C {lab_pin.sym} 880 720 0 0 {name=l203 lab=drv_hold_n}
C {lab_pin.sym} 920 720 0 0 {name=l204 lab=vssa}
T {same size as its partner in this gate} 960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 720 0 0 {name=MNBdrv2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 690 0 0 {name=l205 lab=drv2_x}
C {lab_pin.sym} 1070 750 0 0 {name=l206 lab=vssa}
C {lab_pin.sym} 1030 720 0 0 {name=l207 lab=wake_n}
C {lab_pin.sym} 1070 720 0 0 {name=l208 lab=vssa}
T {same as its partner} 1110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPAdrv3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l209 lab=vdda}
C {lab_pin.sym} 1220 630 0 0 {name=l210 lab=drv_en_n}
C {lab_pin.sym} 1180 600 0 0 {name=l211 lab=drv_any}
C {lab_pin.sym} 1220 600 0 0 {name=l212 lab=vdda}
T {stacked NMOS at twice the inverter width} 1260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 600 0 0 {name=MPBdrv3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 570 0 0 {name=l213 lab=vdda}
C {lab_pin.sym} 1370 630 0 0 {name=l214 lab=drv_en_n}
C {lab_pin.sym} 1330 600 0 0 {name=l215 lab=pd_n}
C {lab_pin.sym} 1370 600 0 0 {name=l216 lab=vdda}
T {same size as its partner in this gate} 1410 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MNAdrv3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l217 lab=drv_en_n}
C {lab_pin.sym} 1220 750 0 0 {name=l218 lab=drv3_x}
C {lab_pin.sym} 1180 720 0 0 {name=l219 lab=drv_any}
C {lab_pin.sym} 1220 720 0 0 {name=l220 lab=vssa}
T {same size as its partner in this gate} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 720 0 0 {name=MNBdrv3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 690 0 0 {name=l221 lab=drv3_x}
C {lab_pin.sym} 1370 750 0 0 {name=l222 lab=vssa}
C {lab_pin.sym} 1330 720 0 0 {name=l223 lab=pd_n}
C {lab_pin.sym} 1370 720 0 0 {name=l224 lab=vssa}
T {same as its partner} 1410 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPdrv l=0.2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l225 lab=vdda}
C {lab_pin.sym} 1520 630 0 0 {name=l226 lab=drv_en}
C {lab_pin.sym} 1480 600 0 0 {name=l227 lab=drv_en_n}
C {lab_pin.sym} 1520 600 0 0 {name=l228 lab=vdda}
T {drives 100 fF of driver enables and wire} 1560 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=MNdrv l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l229 lab=drv_en}
C {lab_pin.sym} 1520 750 0 0 {name=l230 lab=vssa}
C {lab_pin.sym} 1480 720 0 0 {name=l231 lab=drv_en_n}
C {lab_pin.sym} 1520 720 0 0 {name=l232 lab=vssa}
T {minimum length, the least NMOS leakage} 1560 740 0 0 0.2 0.2 {}
