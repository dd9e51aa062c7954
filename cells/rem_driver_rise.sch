v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=c}
C {ipin.sym} -360 -160 0 0 {name=p2 lab=en}
C {ipin.sym} -360 -120 0 0 {name=p3 lab=en_b}
C {iopin.sym} 560 0 0 0 {name=p7 lab=r}
C {iopin.sym} -360 -80 0 0 {name=p4 lab=vref}
C {iopin.sym} -360 -40 0 0 {name=p5 lab=vdda}
C {iopin.sym} -360 0 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=c}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=vdda}
T {code input, 2 fF of output gates} -20 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -190 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 140 -160 0 0 {name=l5 lab=en}
C {lab_pin.sym} 180 -160 0 1 {name=l6 lab=vdda}
T {holds r at vssa until en rises, and in power-down} 140 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=c}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=en_b}
C {lab_pin.sym} 20 -60 0 1 {name=l9 lab=vssa}
T {footer on the shared en_b, so the code passes only once en is high} -20 -15 0 0 0.2 0.2 {}
N 20 -130 20 -110 {}
N 20 -110 20 -90 {}
N 180 -130 180 -110 {}
N 20 -110 180 -110 {}
N 180 -110 340 -110 {}
N 340 -110 340 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -60 0 0 {name=Mp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -90 0 1 {name=l10 lab=vref}
C {lab_pin.sym} 400 -60 0 1 {name=l11 lab=vref}
T {to vref, 3k at ss for the 256-unit cap, gate at vdda when idle} 360 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=Mn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 90 0 1 {name=l12 lab=vssa}
C {lab_pin.sym} 400 60 0 1 {name=l13 lab=vssa}
T {idle at vssa, Ron matched to Mp so both idle levels recover alike} 360 105 0 0 0.2 0.2 {}
N 340 -60 340 60 {}
N 340 60 360 60 {}
N 340 -60 360 -60 {}
N 400 -30 400 0 {}
N 400 0 400 30 {}
N 400 0 560 0 {}
