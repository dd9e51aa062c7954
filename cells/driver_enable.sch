v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=drv_en}
C {ipin.sym} -360 -160 0 0 {name=p2 lab=pd}
C {opin.sym} 1040 0 0 0 {name=p9 lab=en}
C {opin.sym} 440 0 0 0 {name=p8 lab=en_b}
C {opin.sym} 320 360 0 0 {name=p10 lab=pd_buf}
C {iopin.sym} -360 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -360 40 0 0 {name=p7 lab=vssa}
T {Driver enable: en rises only after en_b has fallen, and falls straight from drv_en} -360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mip l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdda}
T {off in power-down, long L} -20 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Min l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vssa}
T {minimum, drives two gates} -20 105 0 0 0.2 0.2 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -20 -60 -40 -60 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N -40 60 -20 60 {}
N -40 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=Ma1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 180 -60 0 0 {name=l7 lab=drv_en}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdda}
T {raises en_b quickly when drv_en falls} 180 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=Ma2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -90 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 340 -60 0 1 {name=l10 lab=vdda}
T {holds en_b high in power-down only} 300 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=Ma3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l11 lab=drv_en}
C {lab_pin.sym} 220 60 0 1 {name=l12 lab=vssa}
T {footer rail of 40 NANDs, stacked for leakage} 180 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Ma4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l13 lab=vssa}
C {lab_pin.sym} 220 160 0 1 {name=l14 lab=vssa}
T {off in power-down} 180 205 0 0 0.2 0.2 {}
N 20 0 100 0 {}
N 100 0 100 160 {}
N 100 160 180 160 {}
N 100 0 100 -100 {}
N 100 -100 280 -100 {}
N 280 -100 280 -60 {}
N 280 -60 300 -60 {}
N 220 90 220 130 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 340 -30 340 0 {}
N 220 0 340 0 {}
N 340 0 440 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -260 0 0 {name=Mdp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 480 -260 0 0 {name=l16 lab=drv_en}
C {lab_pin.sym} 520 -260 0 1 {name=l17 lab=vdda}
T {drives 6u of NOR gate when drv_en falls} 480 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=Mdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -140 0 0 {name=l18 lab=drv_en}
C {lab_pin.sym} 520 -110 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 520 -140 0 1 {name=l20 lab=vssa}
T {off in power-down} 480 -95 0 0 0.2 0.2 {}
N 520 -230 520 -200 {}
N 520 -200 520 -170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=Mep1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 720 -160 0 1 {name=l22 lab=vdda}
T {header rail, the stack leaks little in power-down} 680 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=Mep2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -60 0 0 {name=l23 lab=en_b}
C {lab_pin.sym} 720 -60 0 1 {name=l24 lab=vdda}
T {in series with Mep1, as wide} 680 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Men1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 720 60 0 1 {name=l26 lab=vssa}
T {clears en one light gate after drv_en falls} 680 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=Men2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l27 lab=en_b}
C {lab_pin.sym} 920 90 0 1 {name=l28 lab=vssa}
C {lab_pin.sym} 920 60 0 1 {name=l29 lab=vssa}
T {holds en low in power-down} 880 105 0 0 0.2 0.2 {}
N 720 -130 720 -90 {}
N 720 -30 720 0 {}
N 720 0 720 30 {}
N 720 0 920 0 {}
N 920 0 1040 0 {}
N 920 0 920 30 {}
N 520 -200 640 -200 {}
N 640 -200 640 -160 {}
N 640 -160 680 -160 {}
N 640 -160 640 60 {}
N 640 60 680 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mgp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 220 300 0 1 {name=l31 lab=vdda}
T {drives 22 clamp gates and 18 pass gates} 180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=Mgn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 220 420 0 1 {name=l33 lab=vssa}
T {off in power-down} 180 465 0 0 0.2 0.2 {}
N 100 160 100 300 {}
N 100 300 180 300 {}
N 100 300 100 420 {}
N 100 420 180 420 {}
N 220 330 220 360 {}
N 220 360 220 390 {}
N 220 360 320 360 {}
