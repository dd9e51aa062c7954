v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=drv_en}
C {ipin.sym} -360 -160 0 0 {name=p2 lab=pd}
C {opin.sym} 640 0 0 0 {name=p8 lab=en}
C {opin.sym} 640 -140 0 0 {name=p9 lab=en_b}
C {opin.sym} 320 360 0 0 {name=p10 lab=pd_buf}
C {iopin.sym} -360 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -360 40 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mip l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdda}
T {off in power-down, long L} -20 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Min l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vssa}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -20 -60 -40 -60 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N -40 60 -20 60 {}
N -40 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=Ma1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 180 -60 0 0 {name=l7 lab=drv_en}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=Ma2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -90 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 340 -60 0 1 {name=l10 lab=vdda}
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
N 340 0 460 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=Mep l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 520 -60 0 1 {name=l16 lab=vdda}
T {header rail of 22 NORs, off in power-down, long L} 480 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Men l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 520 60 0 1 {name=l18 lab=vssa}
T {clears en before the input switches close} 480 105 0 0 0.2 0.2 {}
N 460 -60 480 -60 {}
N 460 -60 460 0 {}
N 460 0 460 60 {}
N 460 60 480 60 {}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 520 0 640 0 {}
N 460 -60 460 -140 {}
N 460 -140 640 -140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mgp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=Mgn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 220 420 0 1 {name=l22 lab=vssa}
T {off in power-down} 180 465 0 0 0.2 0.2 {}
N 100 160 100 300 {}
N 100 300 180 300 {}
N 100 300 100 420 {}
N 100 420 180 420 {}
N 220 330 220 360 {}
N 220 360 220 390 {}
N 220 360 320 360 {}
