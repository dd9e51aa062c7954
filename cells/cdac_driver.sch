v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=drv_en}
C {iopin.sym} -400 80 0 0 {name=p3 lab=b}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=drv_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {enable input inverter, minimum} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=drv_en}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdda}
T {enable input inverter, minimum} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vssa}
T {NAND stack, gp falls in about 100 ps} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=drv_en}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vssa}
T {NAND stack, off in power-down so kept small} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdda}
T {NAND pull-up, turns Mp off first} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=gp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=drv_en}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdda}
T {NAND pull-up} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=gn}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=d}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vssa}
T {NOR pull-down, turns Mn off first} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vssa}
T {NOR pull-down} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=x2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=d}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdda}
T {NOR stack, L=0.3u cuts off-current 8x, slow rise gives break-before-make} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=x2}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdda}
T {NOR stack, off in power-down} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=Mp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=b}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vref}
T {to vref, 3.7k at ss for 192 units, gate at vdda when off so it stays off for b up to vref} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Mn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vssa}
T {to vssa, 3k at ss, minimum L for the lowest off-current} 1940 350 0 0 0.2 0.2 {}
