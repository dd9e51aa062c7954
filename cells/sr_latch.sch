v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverters see the same load in every state} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=s}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=sb}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=r}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=r}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR q = (r + qb)'} 1240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=q}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=r}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=m1}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=r}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=m0}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=q}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=m1}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR qb = (s + q)'} 600 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=s}
C {lab_pin.sym} 660 290 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=q}
C {lab_pin.sym} 980 290 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=s}
C {lab_pin.sym} 1300 230 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=m2}
C {lab_pin.sym} 1620 260 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver, about 10 fF bridge load} -40 570 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=out}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=out}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 340 490 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 340 520 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy driver balances q against qb} 600 570 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 490 0 0 {name=l57 lab=dummy}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=q}
C {lab_pin.sym} 660 550 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 660 520 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l61 lab=dummy}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=q}
C {lab_pin.sym} 980 490 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 980 520 0 0 {name=l64 lab=vdda}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=sb}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rb}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=pd}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l91 lab=m0}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=pd}
C {lab_pin.sym} 20 570 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l94 lab=vdda}
T {third NOR input, so q is held low in power-down} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MN9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l95 lab=q}
C {lab_pin.sym} 300 600 0 0 {name=l96 lab=pd}
C {lab_pin.sym} 340 630 0 0 {name=l97 lab=vssa}
C {lab_pin.sym} 340 600 0 0 {name=l98 lab=vssa}
T {defined output in power-down, where the OP would leave the latch metastable} 360 640 0 0 0.2 0.2 {}
