v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide pair in weak inversion, low Vgs keeps the tail saturated at 0.60 V CM} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 280 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four nbias reference units, 20 uA} 600 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=1u l=138u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {36k, 10 uA gives 0.36 V drop and gain near 9} 920 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=load}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=outn}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2 w=1u l=138u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {matches R1} 1240 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=load}
C {lab_pin.sym} 1280 30 0 0 {name=l16 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {band limit, tau near 1.6 ns keeps noise under 200 uV at fast_hot} 1560 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {matches C1} -40 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 0 290 0 0 {name=l20 lab=vssa}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -100 0 0 {name=p8 lab=pd}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load header, off in power-down: the pair and tail leaked 90 nA at fast_hot with 1.32 V across them; 5 mV drop at 20 uA} 280 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 230 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 340 290 0 0 {name=l23 lab=load}
C {lab_pin.sym} 340 260 0 0 {name=l24 lab=vdda}
