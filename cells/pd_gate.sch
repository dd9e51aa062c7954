v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -200 20 -200 {lab=vdda}
N 20 -200 260 -200 {lab=vdda}
N 260 -200 460 -200 {lab=vdda}
N 20 -200 20 -110 {lab=vdda}
N 20 -110 20 -80 {lab=vdda}
N 260 -200 260 -110 {lab=vdda}
N 260 -110 260 -80 {lab=vdda}
N 460 -200 460 -110 {lab=vdda}
N 460 -110 460 -80 {lab=vdda}
N -120 240 20 240 {lab=vssa}
N 20 240 260 240 {lab=vssa}
N 260 240 380 240 {lab=vssa}
N 20 80 20 110 {lab=vssa}
N 20 110 20 240 {lab=vssa}
N 260 150 260 180 {lab=vssa}
N 260 180 260 240 {lab=vssa}
N 260 50 380 50 {lab=vssa}
N 380 50 380 240 {lab=vssa}
N -120 0 -20 0 {lab=pd}
N -20 -80 -20 0 {lab=pd}
N -20 0 -20 80 {lab=pd}
N 20 -50 20 0 {lab=#net1}
N 20 0 20 50 {lab=#net1}
N 20 0 160 0 {lab=#net1}
N 160 -80 160 0 {lab=#net1}
N 160 0 160 50 {lab=#net1}
N 160 -80 220 -80 {lab=#net1}
N 160 50 220 50 {lab=#net1}
N 260 -50 260 0 {lab=pdx}
N 260 0 260 20 {lab=pdx}
N 260 0 460 0 {lab=pdx}
N 460 -50 460 0 {lab=pdx}
N 460 0 560 0 {lab=pdx}
N 260 80 260 120 {lab=#net2}
N -120 150 220 150 {lab=rst_n}
C {ipin.sym} -120 0 0 0 {name=p3 lab=pd}
C {ipin.sym} -120 150 0 0 {name=p4 lab=rst_n}
C {opin.sym} 560 0 0 0 {name=p5 lab=pdx}
C {iopin.sym} -120 -200 2 0 {name=p1 lab=vdda}
C {iopin.sym} -120 240 2 0 {name=p2 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=Mp1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=Mn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 1 {name=Mp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 50 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 150 0 0 {name=Mn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -80 0 1 {name=l7 lab=rst_n}
T {pd inverter, long PMOS: off in power-down} -100 -240 0 0 0.2 0.2 {}
T {on in power-down} 40 120 0 0 0.2 0.2 {}
T {NAND: pdx = pd or not rst_n, drives about 120 fF of pd gates and wire} 200 -240 0 0 0.2 0.2 {}
T {stack, 1 um for a 0.3 ns release} 400 140 0 0 0.2 0.2 {}
