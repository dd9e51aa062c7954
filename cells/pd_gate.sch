v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -140 20 -140 {lab=vdda}
N 20 -140 220 -140 {lab=vdda}
N 220 -140 340 -140 {lab=vdda}
N -80 150 20 150 {lab=vssa}
N 20 150 220 150 {lab=vssa}
N 20 -110 20 -140 {lab=vdda}
N 220 -110 220 -140 {lab=vdda}
N 340 -110 340 -140 {lab=vdda}
N 20 80 20 150 {lab=vssa}
N 220 120 220 150 {lab=vssa}
N -80 -15 -20 -15 {lab=pd}
N -20 -80 -20 -15 {lab=pd}
N -20 -15 -20 50 {lab=pd}
N 20 -50 20 -15 {lab=pd_b}
N 20 -15 20 20 {lab=pd_b}
N 20 -15 100 -15 {lab=pd_b}
N 100 -80 100 -15 {lab=pd_b}
N 100 -15 100 20 {lab=pd_b}
N 100 -80 180 -80 {lab=pd_b}
N 100 20 180 20 {lab=pd_b}
N 220 -50 220 -30 {lab=pdx}
N 340 -50 340 -30 {lab=pdx}
N 220 -30 340 -30 {lab=pdx}
N 220 -30 220 -10 {lab=pdx}
N 340 -30 440 -30 {lab=pdx}
N 220 50 220 60 {lab=stack}
N -80 210 140 210 {lab=rst_n}
N 140 90 140 210 {lab=rst_n}
N 140 90 180 90 {lab=rst_n}
C {ipin.sym} -80 -15 0 0 {name=p3 lab=pd}
C {ipin.sym} -80 210 0 0 {name=p4 lab=rst_n}
C {opin.sym} 440 -30 0 0 {name=p5 lab=pdx}
C {iopin.sym} -80 -140 2 0 {name=p1 lab=vdda}
C {iopin.sym} -80 150 2 0 {name=p2 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=Mp1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=Mn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=Mp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 90 0 0 {name=Mn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 2 0 {name=l1 lab=vdda}
C {lab_pin.sym} 20 50 2 0 {name=l2 lab=vssa}
C {lab_pin.sym} 220 -80 2 0 {name=l3 lab=vdda}
C {lab_pin.sym} 340 -80 2 0 {name=l4 lab=vdda}
C {lab_pin.sym} 220 20 2 0 {name=l5 lab=vssa}
C {lab_pin.sym} 220 90 2 0 {name=l6 lab=vssa}
C {lab_pin.sym} 300 -80 0 0 {name=l7 lab=rst_n}
T {pd inverter, long PMOS: off in power-down} -200 -110 0 0 0.2 0.2 {}
T {on in power-down} -160 70 0 0 0.2 0.2 {}
T {NAND: pdx = pd or not rst_n, drives about 120 fF of pd gates and wire} 180 -200 0 0 0.2 0.2 {}
T {stack, 1 um for a 0.3 ns release} 240 100 0 0 0.2 0.2 {}
