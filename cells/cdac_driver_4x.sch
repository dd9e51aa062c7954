v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -360 -160 0 0 {name=p2 lab=en}
C {ipin.sym} -360 -120 0 0 {name=p3 lab=en_b}
C {ipin.sym} -360 -80 0 0 {name=p4 lab=pd_buf}
C {iopin.sym} 760 0 0 0 {name=p9 lab=b}
C {iopin.sym} -360 0 0 0 {name=p6 lab=vref}
C {iopin.sym} -360 40 0 0 {name=p7 lab=vdda}
C {iopin.sym} -360 80 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -160 0 1 {name=l3 lab=vdda}
T {turns Mp off, a single device so Mp is off before Mn is on} -20 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -190 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 140 -160 0 0 {name=l5 lab=en}
C {lab_pin.sym} 180 -160 0 1 {name=l6 lab=vdda}
T {turns Mp off when en falls, and holds it off} 140 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=d}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=en_b}
C {lab_pin.sym} 20 -60 0 1 {name=l9 lab=vssa}
T {turns Mp on through the shared en_b footer} -20 -15 0 0 0.2 0.2 {}
N 20 -130 20 -110 {}
N 20 -110 20 -90 {}
N 180 -130 180 -110 {}
N 20 -110 180 -110 {}
N 180 -110 400 -110 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=en}
C {lab_pin.sym} -20 60 0 0 {name=l11 lab=d}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=vdda}
T {long L, so Mn turns on after Mp is off} -20 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l13 lab=d}
C {lab_pin.sym} 20 190 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} 20 160 0 1 {name=l15 lab=vssa}
T {turns Mn off ahead of Mp turning on} -20 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 160 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 180 190 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 180 160 0 1 {name=l18 lab=vssa}
T {holds Mn off while en is low} 140 205 0 0 0.2 0.2 {}
N 20 90 20 110 {}
N 20 110 20 130 {}
N 180 130 180 110 {}
N 20 110 180 110 {}
N 180 110 400 110 {}
T {Main DAC driver for bit 9, output devices of 4 units of 64 caps a copy} -360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -110 0 0 {name=Mp l=0.13u w=3.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 440 -110 0 1 {name=l20 lab=vref}
T {to vref, 0.8u a unit (3.7k at ss for 192 caps), gate at vdda when off so b up to vref keeps it off} 400 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=Mn l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l21 lab=vssa}
C {lab_pin.sym} 440 110 0 1 {name=l22 lab=vssa}
T {to vssa, 0.3u a unit (3k at ss), minimum L for the lowest off-current} 400 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 80 0 0 {name=Mc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 80 0 0 {name=l23 lab=pd_buf}
C {lab_pin.sym} 640 110 0 1 {name=l24 lab=vssa}
C {lab_pin.sym} 640 80 0 1 {name=l25 lab=vssa}
T {pulls b to vssa in power-down, 0.15u a unit so every plate clears at the same rate} 600 125 0 0 0.2 0.2 {}
N 440 -80 440 0 {}
N 440 0 440 80 {}
N 440 0 640 0 {}
N 640 0 760 0 {}
N 640 0 640 50 {}
