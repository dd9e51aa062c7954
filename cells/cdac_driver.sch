v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -420 20 -420 {lab=vdda}
N 20 -420 340 -420 {lab=vdda}
N 20 -420 20 -310 {lab=vdda}
N 340 -420 340 -310 {lab=vdda}
N 20 -280 20 -310 {lab=vdda}
N 340 -280 340 -310 {lab=vdda}
N 240 -280 300 -280 {lab=en}
N 20 -250 20 -220 {}
N 20 -190 20 -220 {}
N 340 -250 340 -220 {}
N 20 -220 340 -220 {}
N 340 -220 620 -220 {}
N 20 -130 20 -100 {lab=en_b}
N 20 -160 100 -160 {lab=vssa}
N -160 -60 -60 -60 {lab=d}
N -60 -280 -60 -160 {lab=d}
N -60 -160 -60 -60 {lab=d}
N -60 -60 -60 40 {lab=d}
N -60 40 -60 150 {lab=d}
N -60 -280 -20 -280 {lab=d}
N -60 -160 -20 -160 {lab=d}
N -60 40 -20 40 {lab=d}
N -60 150 -20 150 {lab=d}
N 20 10 20 -10 {lab=en}
N 20 40 100 40 {lab=vdda}
N 20 70 20 90 {}
N 20 120 20 90 {}
N 340 120 340 90 {}
N 20 90 340 90 {}
N 340 90 620 90 {}
N 240 150 300 150 {lab=en_b}
N 20 150 20 180 {lab=vssa}
N 340 150 340 180 {lab=vssa}
N -160 240 20 240 {lab=vssa}
N 20 240 340 240 {lab=vssa}
N 340 240 660 240 {lab=vssa}
N 660 240 860 240 {lab=vssa}
N 20 180 20 240 {lab=vssa}
N 340 180 340 240 {lab=vssa}
N 660 -220 660 -250 {lab=vref}
N 660 -250 660 -300 {lab=vref}
N 660 -300 760 -300 {lab=vref}
N 660 -190 660 -60 {lab=b}
N 660 60 660 -60 {lab=b}
N 660 -60 860 -60 {lab=b}
N 860 -60 1160 -60 {lab=b}
N 860 120 860 -60 {lab=b}
N 660 90 660 120 {lab=vssa}
N 660 120 660 240 {lab=vssa}
N 760 150 820 150 {lab=pd_buf}
N 860 150 860 180 {lab=vssa}
N 860 180 860 240 {lab=vssa}
C {ipin.sym} -160 -60 0 0 {name=p1 lab=d}
C {ipin.sym} 240 -280 0 0 {name=p2 lab=en}
C {ipin.sym} 240 150 0 0 {name=p3 lab=en_b}
C {ipin.sym} 760 150 0 0 {name=p4 lab=pd_buf}
C {iopin.sym} 1160 -60 0 0 {name=p9 lab=b}
C {iopin.sym} 760 -300 0 0 {name=p6 lab=vref}
C {iopin.sym} -160 -420 0 1 {name=p7 lab=vdda}
C {iopin.sym} -160 240 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns Mp off, a single device
so Mp is off before Mn is on} 40 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -280 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns Mp off when en falls,
and holds it off} 360 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns Mp on through the shared en_b footer} 160 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L, so Mn turns on after Mp is off} 160 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns Mn off ahead of Mp turning on} 40 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 150 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds Mn off while en is low} 360 195 0 0 0.2 0.2 {}
T {Main DAC driver for bits 7 to 0, output devices of one unit of 64 caps a copy} -160 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -220 0 0 {name=Mp l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to vref, 0.8u a unit (3.7k at ss for 192 caps),
gate at vdda when off so b up to vref keeps it off} 740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 90 0 0 {name=Mn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {to vssa, 0.3u a unit (3k at ss),
minimum L for the lowest off-current} 680 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 150 0 0 {name=Mc l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls b to vssa in power-down, 0.15u a unit
so every plate clears at the same rate} 940 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} 100 -160 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} 20 -10 0 1 {name=l3 lab=en}
C {lab_pin.sym} 100 40 0 1 {name=l4 lab=vdda}
