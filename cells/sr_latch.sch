v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -400 120 -400 {lab=vdda}
N 120 -400 360 -400 {lab=vdda}
N 360 -400 520 -400 {lab=vdda}
N 520 -400 940 -400 {lab=vdda}
N 940 -400 1140 -400 {lab=vdda}
N 1140 -400 1440 -400 {lab=vdda}
N 120 -400 120 -130 {lab=vdda}
N 360 -400 360 -130 {lab=vdda}
N 520 -400 520 -350 {lab=vdda}
N 940 -400 940 -150 {lab=vdda}
N 1140 -400 1140 -250 {lab=vdda}
N 1440 -400 1440 -150 {lab=vdda}
N -40 200 120 200 {lab=vssa}
N 120 200 360 200 {lab=vssa}
N 360 200 520 200 {lab=vssa}
N 520 200 660 200 {lab=vssa}
N 660 200 800 200 {lab=vssa}
N 800 200 940 200 {lab=vssa}
N 940 200 1140 200 {lab=vssa}
N 1140 200 1280 200 {lab=vssa}
N 1280 200 1440 200 {lab=vssa}
N 120 90 120 200 {lab=vssa}
N 360 90 360 200 {lab=vssa}
N 520 90 520 200 {lab=vssa}
N 660 90 660 200 {lab=vssa}
N 800 90 800 200 {lab=vssa}
N 940 90 940 200 {lab=vssa}
N 1140 90 1140 200 {lab=vssa}
N 1280 90 1280 200 {lab=vssa}
N 1440 90 1440 200 {lab=vssa}
N 120 -100 150 -100 {lab=vdda}
N 360 -100 390 -100 {lab=vdda}
N 520 -320 550 -320 {lab=vdda}
N 520 -220 550 -220 {lab=vdda}
N 520 -120 550 -120 {lab=vdda}
N 940 -120 970 -120 {lab=vdda}
N 1140 -220 1170 -220 {lab=vdda}
N 1140 -120 1170 -120 {lab=vdda}
N 1440 -120 1470 -120 {lab=vdda}
N 120 60 150 60 {lab=vssa}
N 360 60 390 60 {lab=vssa}
N 520 60 550 60 {lab=vssa}
N 660 60 690 60 {lab=vssa}
N 800 60 830 60 {lab=vssa}
N 940 60 970 60 {lab=vssa}
N 1140 60 1170 60 {lab=vssa}
N 1280 60 1310 60 {lab=vssa}
N 1440 60 1470 60 {lab=vssa}
N 0 -20 40 -20 {lab=sb}
N 40 -20 40 -100 {lab=sb}
N 40 -100 80 -100 {lab=sb}
N 40 -20 40 60 {lab=sb}
N 40 60 80 60 {lab=sb}
N 120 -70 120 -20 {lab=s}
N 120 -20 120 30 {lab=s}
N 120 -20 170 -20 {lab=s}
N 260 -20 280 -20 {lab=rb}
N 280 -20 280 -100 {lab=rb}
N 280 -100 320 -100 {lab=rb}
N 280 -20 280 60 {lab=rb}
N 280 60 320 60 {lab=rb}
N 360 -70 360 -20 {lab=r}
N 360 -20 360 30 {lab=r}
N 360 -20 410 -20 {lab=r}
N 400 -320 480 -320 {lab=pd}
N 520 -290 520 -270 {lab=m0}
N 520 -270 520 -250 {lab=m0}
N 520 -190 520 -170 {lab=m1}
N 520 -170 520 -150 {lab=m1}
N 520 -90 520 -40 {lab=q}
N 520 -40 520 30 {lab=q}
N 520 -40 660 -40 {lab=q}
N 660 -40 660 30 {lab=q}
N 660 -40 800 -40 {lab=q}
N 800 -40 800 30 {lab=q}
N 800 -40 880 -40 {lab=q}
N 880 -40 880 -120 {lab=q}
N 880 -120 900 -120 {lab=q}
N 880 -40 880 60 {lab=q}
N 880 60 900 60 {lab=q}
N 880 -120 880 -280 {lab=q}
N 880 -280 1060 -280 {lab=q}
N 1060 -280 1060 -120 {lab=q}
N 1060 -120 1100 -120 {lab=q}
N 1060 -120 1060 130 {lab=q}
N 1060 130 1220 130 {lab=q}
N 1220 130 1220 60 {lab=q}
N 1220 60 1240 60 {lab=q}
N 940 -90 940 -40 {lab=dummy}
N 940 -40 940 30 {lab=dummy}
N 1140 -190 1140 -170 {lab=m2}
N 1140 -170 1140 -150 {lab=m2}
N 1140 -90 1140 -40 {lab=qb}
N 1140 -40 1140 30 {lab=qb}
N 1140 -40 1280 -40 {lab=qb}
N 1280 -40 1280 30 {lab=qb}
N 1280 -40 1360 -40 {lab=qb}
N 1360 -40 1360 -120 {lab=qb}
N 1360 -120 1400 -120 {lab=qb}
N 1360 -40 1360 60 {lab=qb}
N 1360 60 1400 60 {lab=qb}
N 1440 -90 1440 -40 {lab=out}
N 1440 -40 1440 30 {lab=out}
N 1440 -40 1520 -40 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverters see the
same load in every state} 0 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR q = (r + qb)'} 480 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR qb = (s + q)'} 1100 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -220 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 60 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver, about
10 fF bridge load} 1380 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -120 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy driver balances
q against qb} 900 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -120 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 0 -20 0 0 {name=p1 lab=sb}
C {ipin.sym} 260 -20 0 0 {name=p2 lab=rb}
C {ipin.sym} 400 -320 0 0 {name=p6 lab=pd}
C {opin.sym} 1520 -40 0 0 {name=p3 lab=out}
C {iopin.sym} -40 -400 0 1 {name=p4 lab=vdda}
C {iopin.sym} -40 200 0 1 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {third NOR input, so q is
held low in power-down} 610 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=MN9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {defined output in power-down, where
the OP would leave the latch metastable} 640 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 170 -20 0 1 {name=l1 lab=s}
C {lab_pin.sym} 410 -20 0 1 {name=l2 lab=r}
C {lab_pin.sym} 480 -220 0 0 {name=l3 lab=r}
C {lab_pin.sym} 480 60 0 0 {name=l4 lab=r}
C {lab_pin.sym} 480 -120 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 620 60 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 760 60 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 1100 -220 0 0 {name=l8 lab=s}
C {lab_pin.sym} 1100 60 0 0 {name=l9 lab=s}
C {lab_pin.sym} 1140 -40 0 1 {name=l10 lab=qb}
C {lab_pin.sym} 520 -40 0 1 {name=l11 lab=q}
C {lab_pin.sym} 520 -270 0 1 {name=l12 lab=m0}
C {lab_pin.sym} 520 -170 0 1 {name=l13 lab=m1}
C {lab_pin.sym} 1140 -170 0 1 {name=l14 lab=m2}
C {lab_pin.sym} 940 -40 0 1 {name=l15 lab=dummy}
C {lab_pin.sym} 150 -100 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 390 -100 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 550 -320 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 550 -220 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 550 -120 0 1 {name=l20 lab=vdda}
C {lab_pin.sym} 970 -120 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1170 -220 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 1170 -120 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1470 -120 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 150 60 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 390 60 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 550 60 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 690 60 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} 830 60 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} 970 60 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 1170 60 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1310 60 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 1470 60 0 1 {name=l33 lab=vssa}
