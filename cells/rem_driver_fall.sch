v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -140 20 -140 {lab=c}
N 20 -140 340 -140 {lab=c}
N 20 -110 20 -140 {lab=c}
N 340 -110 340 -140 {lab=c}
N 20 -50 20 0 {}
N 340 -50 340 0 {}
N 20 50 20 0 {}
N 340 50 340 0 {}
N 20 0 340 0 {}
N 340 0 560 0 {}
N -160 140 20 140 {lab=pd_buf}
N 20 140 340 140 {lab=pd_buf}
N 20 110 20 140 {lab=pd_buf}
N 340 110 340 140 {lab=pd_buf}
N -100 -80 -20 -80 {lab=en}
N -100 80 -20 80 {lab=en_b}
N 260 -80 300 -80 {lab=en_b}
N 260 80 300 80 {lab=en}
N 20 -80 100 -80 {lab=vssa}
N 20 80 100 80 {lab=vssa}
N 340 -80 420 -80 {lab=vdda}
N 340 80 420 80 {lab=vdda}
N 560 0 560 -80 {}
N 560 -80 600 -80 {}
N 560 0 560 80 {}
N 560 80 600 80 {}
N 640 -80 640 -110 {lab=vref}
N 640 -110 640 -160 {lab=vref}
N 640 -160 740 -160 {lab=vref}
N 640 -50 640 0 {lab=r}
N 640 50 640 0 {lab=r}
N 640 0 960 0 {lab=r}
N 640 80 640 110 {lab=vssa}
N 640 110 640 240 {lab=vssa}
N -160 240 640 240 {lab=vssa}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=c}
C {ipin.sym} -100 -80 0 0 {name=p2 lab=en}
C {ipin.sym} -100 80 0 0 {name=p3 lab=en_b}
C {ipin.sym} -160 140 0 0 {name=p4 lab=pd_buf}
C {iopin.sym} 960 0 0 0 {name=p8 lab=r}
C {iopin.sym} 740 -160 0 0 {name=p5 lab=vref}
C {iopin.sym} 420 -80 0 0 {name=p6 lab=vdda}
C {iopin.sym} -160 240 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the code once en is high,
minimum L for the lowest off-current} -40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes the high code level,
long L for leakage in power-down} 280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {x at vssa while en is low,
so r holds vref} -40 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 80 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {x at vdda in power-down,
so r goes to vssa} 280 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -80 0 0 {name=Mp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {idle at vref, 3k at ss for the 256-unit cap,
off with gate at vdda in power-down} 720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 80 0 0 {name=Mn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {to vssa when set and in power-down,
Ron matched to Mp} 720 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -80 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} 260 80 0 0 {name=l2 lab=en}
C {lab_pin.sym} 100 -80 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 100 80 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 420 80 0 1 {name=l5 lab=vdda}
