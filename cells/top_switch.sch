v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -200 120 -200 {lab=vdda}
N 120 -200 280 -200 {lab=vdda}
N 120 -200 120 -130 {lab=vdda}
N 280 -200 280 -130 {lab=vdda}
N 120 -100 150 -100 {lab=vdda}
N 280 -100 310 -100 {lab=vdda}
N 0 -30 40 -30 {lab=smp_top}
N 40 -30 40 -100 {lab=smp_top}
N 40 -100 80 -100 {lab=smp_top}
N 40 -30 40 40 {lab=smp_top}
N 40 40 80 40 {lab=smp_top}
N 120 -70 120 -30 {lab=s_b}
N 120 -30 120 10 {lab=s_b}
N 120 -30 200 -30 {lab=s_b}
N 200 -30 200 -100 {lab=s_b}
N 200 -100 240 -100 {lab=s_b}
N 200 -30 200 40 {lab=s_b}
N 200 40 240 40 {lab=s_b}
N 280 -70 280 -30 {lab=s}
N 280 -30 280 10 {lab=s}
N 280 -30 360 -30 {lab=s}
N 120 40 150 40 {lab=vssa}
N 280 40 310 40 {lab=vssa}
N 120 70 120 160 {lab=vssa}
N 280 70 280 160 {lab=vssa}
N -40 160 120 160 {lab=vssa}
N 120 160 280 160 {lab=vssa}
N 520 -30 520 -60 {lab=tp}
N 520 -60 590 -60 {lab=tp}
N 590 -60 660 -60 {lab=tp}
N 660 -60 660 -30 {lab=tp}
N 590 -60 590 -120 {lab=tp}
N 590 -120 1230 -120 {lab=tp}
N 1230 -120 1440 -120 {lab=tp}
N 520 30 520 60 {lab=vcmt}
N 520 60 590 60 {lab=vcmt}
N 590 60 660 60 {lab=vcmt}
N 660 60 660 30 {lab=vcmt}
N 590 60 590 120 {lab=vcmt}
N 440 120 590 120 {lab=vcmt}
N 590 120 910 120 {lab=vcmt}
N 840 -30 840 -60 {lab=tn}
N 840 -60 910 -60 {lab=tn}
N 910 -60 980 -60 {lab=tn}
N 980 -60 980 -30 {lab=tn}
N 910 -60 910 -90 {lab=tn}
N 910 -90 1070 -90 {lab=tn}
N 1070 -90 1070 100 {lab=tn}
N 1070 100 1230 100 {lab=tn}
N 1230 100 1440 100 {lab=tn}
N 840 30 840 60 {lab=vcmt}
N 840 60 910 60 {lab=vcmt}
N 910 60 980 60 {lab=vcmt}
N 980 60 980 30 {lab=vcmt}
N 910 60 910 120 {lab=vcmt}
N 1160 -30 1160 -60 {lab=tp}
N 1160 -60 1230 -60 {lab=tp}
N 1230 -60 1300 -60 {lab=tp}
N 1300 -60 1300 -30 {lab=tp}
N 1230 -60 1230 -120 {lab=tp}
N 1160 30 1160 60 {lab=tn}
N 1160 60 1230 60 {lab=tn}
N 1230 60 1300 60 {lab=tn}
N 1300 60 1300 30 {lab=tn}
N 1230 60 1230 100 {lab=tn}
N 520 0 550 0 {lab=vssa}
N 660 0 630 0 {lab=vdda}
N 840 0 870 0 {lab=vssa}
N 980 0 950 0 {lab=vdda}
N 1160 0 1190 0 {lab=vssa}
N 1300 0 1270 0 {lab=vdda}
C {iopin.sym} 1440 -120 0 0 {name=p1 lab=tp}
C {iopin.sym} 1440 100 0 0 {name=p2 lab=tn}
C {ipin.sym} 0 -30 0 0 {name=p3 lab=smp_top}
C {iopin.sym} 440 120 0 1 {name=p4 lab=vcmt}
C {iopin.sym} -40 -200 0 1 {name=p5 lab=vdda}
C {iopin.sym} -40 160 0 1 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {smp_top input inverter,
off in power-down} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {s_b rise drives 24u of PMOS gate,
slow enough to overlap the s fall} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong s fall so both
TG halves open together} 260 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down,
long L for leakage} 260 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mtpn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TG NMOS, 0.65 V is
mid-rail: both halves
weak at ss, 3.6k per TG} 440 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 2 0 {name=Mtpp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TG PMOS, well at vdda,
gate at vdda when off
so a plate at 1.16 V
stays in subthreshold} 600 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=Mtnn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TG NMOS, 0.65 V is
mid-rail: both halves
weak at ss, 3.6k per TG} 760 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 2 0 {name=Mtnp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TG PMOS, well at vdda,
gate at vdda when off
so a plate at 1.16 V
stays in subthreshold} 920 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=Meqn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equalizer, cuts the
differential time
constant by 3} 1080 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 2 0 {name=Meqp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equalizer PMOS} 1240 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 150 -100 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 310 -100 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 150 40 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 310 40 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=s_b}
C {lab_pin.sym} 360 -30 0 1 {name=l6 lab=s}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=s}
C {lab_pin.sym} 700 0 0 1 {name=l8 lab=s_b}
C {lab_pin.sym} 800 0 0 0 {name=l9 lab=s}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=s_b}
C {lab_pin.sym} 1120 0 0 0 {name=l11 lab=s}
C {lab_pin.sym} 1340 0 0 1 {name=l12 lab=s_b}
C {lab_pin.sym} 550 0 0 1 {name=l13 lab=vssa}
C {lab_pin.sym} 630 0 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 870 0 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 950 0 0 0 {name=l16 lab=vdda}
C {lab_pin.sym} 1190 0 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 1270 0 0 0 {name=l18 lab=vdda}
