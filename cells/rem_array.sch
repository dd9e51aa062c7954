v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {iopin.sym} -400 40 0 0 {name=p2 lab=r8}
C {iopin.sym} -400 80 0 0 {name=p3 lab=r7}
C {iopin.sym} -400 120 0 0 {name=p4 lab=r6}
C {iopin.sym} -400 160 0 0 {name=p5 lab=r5}
C {iopin.sym} -400 200 0 0 {name=p6 lab=r4}
C {iopin.sym} -400 240 0 0 {name=p7 lab=r3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=r2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=r1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=r0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C8 model=cap_cmim w=1.15e-6 l=1.15e-6 m=256 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r8}
T {remainder cap 8, 256 units} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C7 model=cap_cmim w=1.15e-6 l=1.15e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=r7}
T {remainder cap 7, 128 units} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C6 model=cap_cmim w=1.15e-6 l=1.15e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=r6}
T {remainder cap 6, 64 units} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5 model=cap_cmim w=1.15e-6 l=1.15e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=r5}
T {remainder cap 5, 32 units} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=r4}
T {remainder cap 4, 16 units} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=r3}
T {remainder cap 3, 8 units} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=top}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=r2}
T {remainder cap 2, 4 units} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l15 lab=top}
C {lab_pin.sym} 400 330 0 0 {name=l16 lab=r1}
T {remainder cap 1, 2 units} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l17 lab=top}
C {lab_pin.sym} 800 330 0 0 {name=l18 lab=r0}
T {remainder cap 0, 1 units} 740 350 0 0 0.2 0.2 {}
