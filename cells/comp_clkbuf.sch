v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR of clk and pd} -40 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=m1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the latch tail and four reset PMOS} -40 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=lclk}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l29 lab=lclk}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 340 230 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vdda}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -220 0 0 {name=p3 lab=lclk}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vssa}
