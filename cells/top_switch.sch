v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=smp_top}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vcmt}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=s_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=smp_top}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {smp_top input inverter, off in power-down} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=s_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=smp_top}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdda}
T {s_b rise drives 24u of PMOS gate, slow enough to overlap the s fall} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=s_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vssa}
T {strong s fall so both TG halves open together} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=s}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=s_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdda}
T {off in power-down, long L for leakage} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mtpn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vcmt}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vssa}
T {TG NMOS, 0.65 V is mid-rail: both halves weak at ss, 3.6k per TG} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mtpp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=tp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=s_b}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vcmt}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdda}
T {TG PMOS, well at vdda, gate at vdda when off so a plate at 1.16 V stays in subthreshold} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mtnn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=tn}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=s}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vcmt}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vssa}
T {TG NMOS, 0.65 V is mid-rail: both halves weak at ss, 3.6k per TG} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mtnp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=tn}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=s_b}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vcmt}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdda}
T {TG PMOS, well at vdda, gate at vdda when off so a plate at 1.16 V stays in subthreshold} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Meqn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=s}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=tn}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vssa}
T {equalizer, cuts the differential time constant by 3} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Meqp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=tp}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=s_b}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdda}
T {equalizer PMOS} 1140 350 0 0 0.2 0.2 {}
