v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 220 -100 {lab=top}
N 220 -100 440 -100 {lab=top}
N 440 -100 660 -100 {lab=top}
N 660 -100 880 -100 {lab=top}
N 880 -100 1100 -100 {lab=top}
N 1100 -100 1320 -100 {lab=top}
N 1320 -100 1540 -100 {lab=top}
N 1540 -100 1760 -100 {lab=top}
N 1760 -100 1880 -100 {lab=top}
N 0 -100 0 -30 {lab=top}
N 220 -100 220 -30 {lab=top}
N 440 -100 440 -30 {lab=top}
N 660 -100 660 -30 {lab=top}
N 880 -100 880 -30 {lab=top}
N 1100 -100 1100 -30 {lab=top}
N 1320 -100 1320 -30 {lab=top}
N 1540 -100 1540 -30 {lab=top}
N 1760 -100 1760 -30 {lab=top}
N 0 30 0 100 {lab=r8}
N 220 30 220 100 {lab=r7}
N 440 30 440 100 {lab=r6}
N 660 30 660 100 {lab=r5}
N 880 30 880 100 {lab=r4}
N 1100 30 1100 100 {lab=r3}
N 1320 30 1320 100 {lab=r2}
N 1540 30 1540 100 {lab=r1}
N 1760 30 1760 100 {lab=r0}
C {iopin.sym} 1880 -100 0 0 {name=p1 lab=top}
C {iopin.sym} 0 100 0 1 {name=p2 lab=r8}
C {iopin.sym} 220 100 0 1 {name=p3 lab=r7}
C {iopin.sym} 440 100 0 1 {name=p4 lab=r6}
C {iopin.sym} 660 100 0 1 {name=p5 lab=r5}
C {iopin.sym} 880 100 0 1 {name=p6 lab=r4}
C {iopin.sym} 1100 100 0 1 {name=p7 lab=r3}
C {iopin.sym} 1320 100 0 1 {name=p8 lab=r2}
C {iopin.sym} 1540 100 0 1 {name=p9 lab=r1}
C {iopin.sym} 1760 100 0 1 {name=p10 lab=r0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C8 model=cap_cmim w=1.15e-6 l=1.15e-6 m=256 spiceprefix=X}
T {remainder cap 8, 256 units} -60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=C7 model=cap_cmim w=1.15e-6 l=1.15e-6 m=128 spiceprefix=X}
T {remainder cap 7, 128 units} 160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=C6 model=cap_cmim w=1.15e-6 l=1.15e-6 m=64 spiceprefix=X}
T {remainder cap 6, 64 units} 380 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C5 model=cap_cmim w=1.15e-6 l=1.15e-6 m=32 spiceprefix=X}
T {remainder cap 5, 32 units} 600 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=16 spiceprefix=X}
T {remainder cap 4, 16 units} 820 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=8 spiceprefix=X}
T {remainder cap 3, 8 units} 1040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=4 spiceprefix=X}
T {remainder cap 2, 4 units} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 0 {name=C1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=2 spiceprefix=X}
T {remainder cap 1, 2 units} 1480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
T {remainder cap 0, 1 units} 1700 130 0 0 0.2 0.2 {}
