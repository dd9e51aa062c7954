v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -400 -100 -400 {lab=vdda}
N -100 -400 60 -400 {lab=vdda}
N 60 -400 200 -400 {lab=vdda}
N 200 -400 520 -400 {lab=vdda}
N 520 -400 660 -400 {lab=vdda}
N 660 -400 820 -400 {lab=vdda}
N -100 -400 -100 -190 {lab=vdda}
N 60 -400 60 -330 {lab=vdda}
N 200 -400 200 -330 {lab=vdda}
N 520 -400 520 -330 {lab=vdda}
N 660 -400 660 -330 {lab=vdda}
N 820 -400 820 -190 {lab=vdda}
N 60 -300 90 -300 {lab=vdda}
N 200 -300 170 -300 {lab=vdda}
N 520 -300 550 -300 {lab=vdda}
N 660 -300 630 -300 {lab=vdda}
N -100 -160 -70 -160 {lab=vdda}
N 820 -160 790 -160 {lab=vdda}
N 60 -270 60 -230 {lab=sb}
N 0 -230 60 -230 {lab=sb}
N 60 -230 200 -230 {lab=sb}
N 200 -270 200 -230 {lab=sb}
N 200 -230 200 -210 {lab=sb}
N 200 -210 200 -190 {lab=sb}
N 200 -210 440 -210 {lab=sb}
N 480 -300 440 -300 {lab=sb}
N 440 -300 440 -210 {lab=sb}
N 440 -210 440 -160 {lab=sb}
N 440 -160 480 -160 {lab=sb}
N 660 -270 660 -230 {lab=rb}
N 520 -230 660 -230 {lab=rb}
N 660 -230 720 -230 {lab=rb}
N 520 -270 520 -250 {lab=rb}
N 520 -250 520 -230 {lab=rb}
N 520 -230 520 -190 {lab=rb}
N 280 -250 520 -250 {lab=rb}
N 240 -300 280 -300 {lab=rb}
N 280 -300 280 -250 {lab=rb}
N 280 -250 280 -160 {lab=rb}
N 280 -160 240 -160 {lab=rb}
N 200 -160 170 -160 {lab=vssa}
N 520 -160 550 -160 {lab=vssa}
N -100 -130 -100 -100 {lab=xp}
N -100 -100 200 -100 {lab=xp}
N 200 -130 200 -100 {lab=xp}
N 200 -100 200 -60 {lab=xp}
N 820 -130 820 -100 {lab=xn}
N 520 -100 820 -100 {lab=xn}
N 520 -130 520 -100 {lab=xn}
N 520 -100 520 -60 {lab=xn}
N 100 -30 160 -30 {lab=inp}
N 560 -30 620 -30 {lab=inn}
N 200 -30 230 -30 {lab=vssa}
N 520 -30 490 -30 {lab=vssa}
N 200 0 200 30 {lab=tl}
N 520 0 520 30 {lab=tl}
N 200 30 360 30 {lab=tl}
N 360 30 520 30 {lab=tl}
N 360 30 360 70 {lab=tl}
N 240 100 320 100 {lab=lclk}
N 360 100 390 100 {lab=vssa}
N 360 130 360 200 {lab=vssa}
N -160 200 360 200 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -30 0 0 {name=M1 l=0.15u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, gates at the preamp output CM} 20 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -30 0 1 {name=M2 l=0.15u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 560 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail} 420 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -160 0 1 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled NMOS} 300 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 1 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS} 300 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset of the outputs} -60 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 1 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -160 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset of the internal nodes} -240 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -160 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 100 -30 0 0 {name=p1 lab=inp}
C {ipin.sym} 620 -30 0 1 {name=p2 lab=inn}
C {ipin.sym} 240 100 0 0 {name=p3 lab=lclk}
C {opin.sym} 0 -230 0 1 {name=p4 lab=sb}
C {opin.sym} 720 -230 0 0 {name=p5 lab=rb}
C {iopin.sym} -160 -400 0 1 {name=p6 lab=vdda}
C {iopin.sym} -160 200 0 1 {name=p7 lab=vssa}
C {lab_pin.sym} 20 -300 0 0 {name=l30 lab=lclk}
C {lab_pin.sym} 700 -300 0 1 {name=l34 lab=lclk}
C {lab_pin.sym} -140 -160 0 0 {name=l38 lab=lclk}
C {lab_pin.sym} 860 -160 0 1 {name=l42 lab=lclk}
C {lab_pin.sym} 90 -300 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 170 -300 0 0 {name=l24 lab=vdda}
C {lab_pin.sym} 550 -300 0 1 {name=l28 lab=vdda}
C {lab_pin.sym} 630 -300 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} -70 -160 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 790 -160 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 170 -160 0 0 {name=l16 lab=vssa}
C {lab_pin.sym} 550 -160 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 230 -30 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 490 -30 0 0 {name=l8 lab=vssa}
C {lab_pin.sym} 390 100 0 1 {name=l12 lab=vssa}
C {lab_pin.sym} 200 -100 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 520 -100 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 360 30 0 1 {name=l3 lab=tl}
