v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -400 320 -400 {lab=vdda}
N 320 -400 360 -400 {lab=vdda}
N 320 -400 320 -350 {lab=vdda}
N 320 -320 360 -320 {lab=vdda}
N 360 -320 360 -400 {lab=vdda}
N 200 -320 280 -320 {lab=pd}
N 320 -290 320 -250 {lab=load}
N 200 -250 320 -250 {lab=load}
N 320 -250 520 -250 {lab=load}
N 200 -250 200 -230 {lab=load}
N 520 -250 520 -230 {lab=load}
N 200 -170 200 -140 {lab=outn}
N 200 -140 200 -110 {lab=outn}
N 0 -140 200 -140 {lab=outn}
N -80 -140 0 -140 {lab=outn}
N 520 -170 520 -140 {lab=outp}
N 520 -140 520 -110 {lab=outp}
N 520 -140 760 -140 {lab=outp}
N 760 -140 840 -140 {lab=outp}
N 60 -80 160 -80 {lab=inp}
N 430 -80 480 -80 {lab=inn}
N 200 -80 240 -80 {lab=vssa}
N 520 -80 560 -80 {lab=vssa}
N 200 -50 200 -30 {lab=tail}
N 520 -50 520 -30 {lab=tail}
N 200 -30 320 -30 {lab=tail}
N 320 -30 520 -30 {lab=tail}
N 320 -30 320 10 {lab=tail}
N 220 40 280 40 {lab=nbias}
N 320 40 360 40 {lab=vssa}
N 360 40 360 140 {lab=vssa}
N 320 70 320 140 {lab=vssa}
N 0 -80 0 140 {lab=vssa}
N 760 -80 760 140 {lab=vssa}
N -60 140 0 140 {lab=vssa}
N 0 140 320 140 {lab=vssa}
N 320 140 360 140 {lab=vssa}
N 360 140 760 140 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -80 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide pair in weak inversion, low Vgs
keeps the tail saturated at 0.60 V CM} 20 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 480 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M3 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four nbias reference units, 20 uA} 380 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1 w=1u l=138u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {36k, 10 uA gives 0.36 V drop
and gain near 9} 30 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=R2 w=1u l=138u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {matches R1} 600 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -110 0 0 {name=C1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {band limit, tau near 1.6 ns keeps
noise under 200 uV at fast_hot} -180 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 760 -110 0 0 {name=C2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {matches C1} 810 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=M4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load header, off in power-down: the pair and tail leaked
90 nA at fast_hot with 1.32 V across them; 5 mV drop at 20 uA} 380 -340 0 0 0.15 0.15 {}
C {ipin.sym} 60 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} 430 -80 0 0 {name=p2 lab=inn}
C {opin.sym} 840 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -80 -140 0 1 {name=p4 lab=outn}
C {ipin.sym} 220 40 0 0 {name=p5 lab=nbias}
C {ipin.sym} 200 -320 0 0 {name=p8 lab=pd}
C {iopin.sym} -60 -400 0 1 {name=p6 lab=vdda}
C {iopin.sym} -60 140 0 1 {name=p7 lab=vssa}
C {lab_pin.sym} 240 -80 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 560 -80 0 1 {name=l8 lab=vssa}
C {lab_pin.sym} 320 -250 0 1 {name=l13 lab=load}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=tail}
