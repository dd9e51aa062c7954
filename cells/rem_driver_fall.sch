v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=c}
C {ipin.sym} -360 -160 0 0 {name=p2 lab=en}
C {ipin.sym} -360 -120 0 0 {name=p3 lab=en_b}
C {ipin.sym} -360 -80 0 0 {name=p4 lab=pd_buf}
C {iopin.sym} 560 10 0 0 {name=p8 lab=r}
C {iopin.sym} -360 -40 0 0 {name=p5 lab=vref}
C {iopin.sym} -360 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -360 40 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=c}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vssa}
T {passes the code once en is high, minimum L for the lowest off-current} -20 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 1 {name=l4 lab=c}
C {lab_pin.sym} 140 -60 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 180 -60 0 1 {name=l6 lab=vdda}
T {passes the high code level, long L for leakage in power-down} 140 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l7 lab=en_b}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=pd_buf}
C {lab_pin.sym} 20 80 0 1 {name=l9 lab=vssa}
T {x at vssa while en is low, so r holds vref} -20 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 80 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 80 0 0 {name=l10 lab=en}
C {lab_pin.sym} 180 110 0 1 {name=l11 lab=pd_buf}
C {lab_pin.sym} 180 80 0 1 {name=l12 lab=vdda}
T {x at vdda in power-down, so r goes to vssa} 140 25 0 0 0.2 0.2 {}
N 20 -30 20 10 {}
N 20 10 20 50 {}
N 180 -30 180 10 {}
N 180 10 180 50 {}
N 20 10 180 10 {}
N 180 10 340 10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -60 0 0 {name=Mp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -90 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 400 -60 0 1 {name=l14 lab=vref}
T {idle at vref, 3k at ss for the 256-unit cap, off with gate at vdda in power-down} 360 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=Mn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 110 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 400 80 0 1 {name=l16 lab=vssa}
T {to vssa when set and in power-down, Ron matched to Mp} 360 125 0 0 0.2 0.2 {}
N 340 -60 340 10 {}
N 340 10 340 80 {}
N 340 80 360 80 {}
N 340 -60 360 -60 {}
N 400 -30 400 10 {}
N 400 10 400 50 {}
N 400 10 560 10 {}
