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
N 1760 -100 1980 -100 {lab=top}
N 1980 -100 2200 -100 {lab=top}
N 2200 -100 2320 -100 {lab=top}
N 0 -100 0 -30 {lab=top}
N 220 -100 220 -30 {lab=top}
N 440 -100 440 -30 {lab=top}
N 660 -100 660 -30 {lab=top}
N 880 -100 880 -30 {lab=top}
N 1100 -100 1100 -30 {lab=top}
N 1320 -100 1320 -30 {lab=top}
N 1540 -100 1540 -30 {lab=top}
N 1760 -100 1760 -30 {lab=top}
N 1980 -100 1980 -30 {lab=top}
N 2200 -100 2200 -30 {lab=top}
N 0 30 0 100 {lab=b10}
N 220 30 220 100 {lab=b9}
N 440 30 440 100 {lab=b8}
N 660 30 660 100 {lab=b7}
N 880 30 880 100 {lab=b6}
N 1100 30 1100 100 {lab=b5}
N 1320 30 1320 100 {lab=b4}
N 1540 30 1540 100 {lab=b3}
N 1760 30 1760 100 {lab=b2}
N 1980 30 1980 100 {lab=b1}
N 2200 30 2200 100 {lab=b0}
C {iopin.sym} 2320 -100 0 0 {name=p1 lab=top}
C {iopin.sym} 0 100 0 1 {name=p2 lab=b10}
C {iopin.sym} 220 100 0 1 {name=p3 lab=b9}
C {iopin.sym} 440 100 0 1 {name=p4 lab=b8}
C {iopin.sym} 660 100 0 1 {name=p5 lab=b7}
C {iopin.sym} 880 100 0 1 {name=p6 lab=b6}
C {iopin.sym} 1100 100 0 1 {name=p7 lab=b5}
C {iopin.sym} 1320 100 0 1 {name=p8 lab=b4}
C {iopin.sym} 1540 100 0 1 {name=p9 lab=b3}
C {iopin.sym} 1760 100 0 1 {name=p10 lab=b2}
C {iopin.sym} 1980 100 0 1 {name=p11 lab=b1}
C {iopin.sym} 2200 100 0 1 {name=p12 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C10 model=cap_cmim w=1.15e-6 l=1.15e-6 m=512 spiceprefix=X}
T {bit 10, 512 units,
top plate on the MIM top (PLUS)} -60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=C9 model=cap_cmim w=1.15e-6 l=1.15e-6 m=256 spiceprefix=X}
T {bit 9, 256 units,
top plate on the MIM top (PLUS)} 160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=C8 model=cap_cmim w=1.15e-6 l=1.15e-6 m=128 spiceprefix=X}
T {bit 8, 128 units,
top plate on the MIM top (PLUS)} 380 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C7 model=cap_cmim w=1.15e-6 l=1.15e-6 m=64 spiceprefix=X}
T {bit 7, 64 units,
top plate on the MIM top (PLUS)} 600 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C6 model=cap_cmim w=1.15e-6 l=1.15e-6 m=32 spiceprefix=X}
T {bit 6, 32 units,
top plate on the MIM top (PLUS)} 820 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C5 model=cap_cmim w=1.15e-6 l=1.15e-6 m=16 spiceprefix=X}
T {bit 5, 16 units,
top plate on the MIM top (PLUS)} 1040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=8 spiceprefix=X}
T {bit 4, 8 units,
top plate on the MIM top (PLUS)} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 0 {name=C3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=4 spiceprefix=X}
T {bit 3, 4 units,
top plate on the MIM top (PLUS)} 1480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=C2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=2 spiceprefix=X}
T {bit 2, 2 units,
top plate on the MIM top (PLUS)} 1700 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 0 0 0 {name=C1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
T {bit 1, 1 units,
top plate on the MIM top (PLUS)} 1920 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
T {switchable unit dummy} 2140 130 0 0 0.2 0.2 {}
