v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -300 20 -300 {lab=vdda}
N 20 -300 340 -300 {lab=vdda}
N 20 -300 20 -190 {lab=vdda}
N 340 -300 340 -190 {lab=vdda}
N 20 -160 20 -190 {lab=vdda}
N 340 -160 340 -190 {lab=vdda}
N 240 -160 300 -160 {lab=en}
N -160 -100 -60 -100 {lab=c}
N -60 -160 -60 -100 {lab=c}
N -60 -100 -60 -40 {lab=c}
N -60 -160 -20 -160 {lab=c}
N -60 -40 -20 -40 {lab=c}
N 20 -130 20 -100 {}
N 20 -70 20 -100 {}
N 340 -130 340 -100 {}
N 20 -100 340 -100 {}
N 340 -100 540 -100 {}
N 540 -100 540 -160 {}
N 540 -160 600 -160 {}
N 540 -100 540 60 {}
N 540 60 600 60 {}
N 20 -40 100 -40 {lab=vssa}
N 20 -10 20 60 {lab=en_b}
N -160 60 20 60 {lab=en_b}
N 640 -160 640 -190 {lab=vref}
N 640 -190 640 -240 {lab=vref}
N 640 -240 740 -240 {lab=vref}
N 640 -130 640 -50 {lab=r}
N 640 30 640 -50 {lab=r}
N 640 -50 960 -50 {lab=r}
N 640 60 640 90 {lab=vssa}
N 640 90 640 180 {lab=vssa}
N -160 180 640 180 {lab=vssa}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=c}
C {ipin.sym} 240 -160 0 0 {name=p2 lab=en}
C {ipin.sym} -160 60 0 0 {name=p3 lab=en_b}
C {iopin.sym} 960 -50 0 0 {name=p7 lab=r}
C {iopin.sym} 740 -240 0 0 {name=p4 lab=vref}
C {iopin.sym} -160 -300 0 1 {name=p5 lab=vdda}
C {iopin.sym} -160 180 0 1 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code input, 2 fF of output gates} 40 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds r at vssa until en rises,
and in power-down} 360 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer on the shared en_b, so the code
passes only once en is high} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -160 0 0 {name=Mp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to vref, 3k at ss for the 256-unit cap,
gate at vdda when idle} 720 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=Mn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {idle at vssa, Ron matched to Mp
so both idle levels recover alike} 720 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -40 0 1 {name=l1 lab=vssa}
