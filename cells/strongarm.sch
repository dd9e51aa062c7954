v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.15u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, gates at the preamp output CM} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.15u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 280 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=tl}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail} 600 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tl}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=lclk}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled NMOS} 920 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=rb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS} 1560 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=rb}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset of the outputs} 280 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=lclk}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l33 lab=rb}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=lclk}
C {lab_pin.sym} 660 230 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset of the internal nodes} 920 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=lclk}
C {lab_pin.sym} 980 230 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=lclk}
C {lab_pin.sym} 1300 230 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1300 260 0 0 {name=l44 lab=vdda}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=lclk}
C {opin.sym} -400 -180 0 0 {name=p4 lab=sb}
C {opin.sym} -400 -140 0 0 {name=p5 lab=rb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vssa}
