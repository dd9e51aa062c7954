v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {iopin.sym} -400 40 0 0 {name=p2 lab=b10}
C {iopin.sym} -400 80 0 0 {name=p3 lab=b9}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b8}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b7}
C {iopin.sym} -400 200 0 0 {name=p6 lab=b6}
C {iopin.sym} -400 240 0 0 {name=p7 lab=b5}
C {iopin.sym} -400 280 0 0 {name=p8 lab=b4}
C {iopin.sym} -400 320 0 0 {name=p9 lab=b3}
C {iopin.sym} -400 360 0 0 {name=p10 lab=b2}
C {iopin.sym} -400 400 0 0 {name=p11 lab=b1}
C {iopin.sym} -400 440 0 0 {name=p12 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C10 model=cap_cmim w=1.15e-6 l=1.15e-6 m=512 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b10}
T {bit 10, 512 units, top plate on the MIM top (PLUS)} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C9 model=cap_cmim w=1.15e-6 l=1.15e-6 m=256 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=b9}
T {bit 9, 256 units, top plate on the MIM top (PLUS)} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C8 model=cap_cmim w=1.15e-6 l=1.15e-6 m=128 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=b8}
T {bit 8, 128 units, top plate on the MIM top (PLUS)} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7 model=cap_cmim w=1.15e-6 l=1.15e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=b7}
T {bit 7, 64 units, top plate on the MIM top (PLUS)} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C6 model=cap_cmim w=1.15e-6 l=1.15e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=b6}
T {bit 6, 32 units, top plate on the MIM top (PLUS)} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C5 model=cap_cmim w=1.15e-6 l=1.15e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=b5}
T {bit 5, 16 units, top plate on the MIM top (PLUS)} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=top}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=b4}
T {bit 4, 8 units, top plate on the MIM top (PLUS)} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3 model=cap_cmim w=1.15e-6 l=1.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l15 lab=top}
C {lab_pin.sym} 400 330 0 0 {name=l16 lab=b3}
T {bit 3, 4 units, top plate on the MIM top (PLUS)} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C2 model=cap_cmim w=1.15e-6 l=1.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l17 lab=top}
C {lab_pin.sym} 800 330 0 0 {name=l18 lab=b2}
T {bit 2, 2 units, top plate on the MIM top (PLUS)} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l19 lab=top}
C {lab_pin.sym} 1200 330 0 0 {name=l20 lab=b1}
T {bit 1, 1 units, top plate on the MIM top (PLUS)} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C0 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l21 lab=top}
C {lab_pin.sym} 1600 330 0 0 {name=l22 lab=b0}
T {switchable unit dummy} 1540 350 0 0 0.2 0.2 {}
