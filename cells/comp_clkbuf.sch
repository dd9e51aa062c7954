v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -300 120 -300 {lab=vdda}
N 120 -300 460 -300 {lab=vdda}
N 460 -300 620 -300 {lab=vdda}
N 120 -300 120 -250 {lab=vdda}
N 460 -300 460 -150 {lab=vdda}
N 620 -300 620 -150 {lab=vdda}
N -60 -220 80 -220 {lab=pd}
N 120 -190 120 -170 {lab=m1}
N 120 -170 120 -150 {lab=m1}
N 20 -120 40 -120 {lab=clk}
N 40 -120 80 -120 {lab=clk}
N 40 -120 40 0 {lab=clk}
N 40 0 80 0 {lab=clk}
N 120 -90 120 -60 {lab=n1}
N 120 -60 120 -30 {lab=n1}
N 120 -60 280 -60 {lab=n1}
N 280 -60 280 -30 {lab=n1}
N 280 -60 380 -60 {lab=n1}
N 380 -60 380 -120 {lab=n1}
N 380 -120 420 -120 {lab=n1}
N 380 -60 380 0 {lab=n1}
N 380 0 420 0 {lab=n1}
N 460 -90 460 -60 {lab=n2}
N 460 -60 460 -30 {lab=n2}
N 460 -60 540 -60 {lab=n2}
N 540 -60 540 -120 {lab=n2}
N 540 -120 580 -120 {lab=n2}
N 540 -60 540 0 {lab=n2}
N 540 0 580 0 {lab=n2}
N 620 -90 620 -60 {lab=lclk}
N 620 -60 620 -30 {lab=lclk}
N 620 -60 720 -60 {lab=lclk}
N 120 -220 150 -220 {lab=vdda}
N 120 -120 150 -120 {lab=vdda}
N 460 -120 490 -120 {lab=vdda}
N 620 -120 650 -120 {lab=vdda}
N 120 0 150 0 {lab=vssa}
N 280 0 310 0 {lab=vssa}
N 460 0 490 0 {lab=vssa}
N 620 0 650 0 {lab=vssa}
N 120 30 120 200 {lab=vssa}
N 280 30 280 200 {lab=vssa}
N 460 30 460 200 {lab=vssa}
N 620 30 620 200 {lab=vssa}
N -60 200 120 200 {lab=vssa}
N 120 200 280 200 {lab=vssa}
N 280 200 460 200 {lab=vssa}
N 460 200 620 200 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR of clk and pd} 60 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the latch tail
and four reset PMOS} 600 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 20 -120 0 0 {name=p1 lab=clk}
C {ipin.sym} -60 -220 0 0 {name=p2 lab=pd}
C {opin.sym} 720 -60 0 0 {name=p3 lab=lclk}
C {iopin.sym} -60 -300 0 1 {name=p4 lab=vdda}
C {iopin.sym} -60 200 0 1 {name=p5 lab=vssa}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 120 -170 0 1 {name=l11 lab=m1}
C {lab_pin.sym} 380 -60 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 540 -60 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 150 -220 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 150 -120 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 490 -120 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 650 -120 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 150 0 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 310 0 0 1 {name=l8 lab=vssa}
C {lab_pin.sym} 490 0 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 650 0 0 1 {name=l28 lab=vssa}
