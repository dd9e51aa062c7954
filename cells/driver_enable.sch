v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -320 20 -320 {lab=vdda}
N 20 -320 220 -320 {lab=vdda}
N 220 -320 480 -320 {lab=vdda}
N 480 -320 660 -320 {lab=vdda}
N 660 -320 860 -320 {lab=vdda}
N 860 -320 1060 -320 {lab=vdda}
N 20 -210 20 -320 {lab=vdda}
N 220 -210 220 -320 {lab=vdda}
N 480 -210 480 -320 {lab=vdda}
N 660 -210 660 -320 {lab=vdda}
N 860 -210 860 -320 {lab=vdda}
N 1060 -210 1060 -320 {lab=vdda}
N 20 -180 20 -210 {lab=vdda}
N 220 -180 220 -210 {lab=vdda}
N 480 -180 480 -210 {lab=vdda}
N 660 -180 660 -210 {lab=vdda}
N 860 -180 860 -210 {lab=vdda}
N 1060 -180 1060 -210 {lab=vdda}
N -120 300 20 300 {lab=vssa}
N 20 300 220 300 {lab=vssa}
N 220 300 660 300 {lab=vssa}
N 660 300 860 300 {lab=vssa}
N 860 300 1060 300 {lab=vssa}
N 1060 300 1260 300 {lab=vssa}
N 20 90 20 300 {lab=vssa}
N 220 90 220 300 {lab=vssa}
N 660 190 660 300 {lab=vssa}
N 860 90 860 300 {lab=vssa}
N 1060 90 1060 300 {lab=vssa}
N 1260 90 1260 300 {lab=vssa}
N 20 60 20 90 {lab=vssa}
N 220 60 220 90 {lab=vssa}
N 660 160 660 190 {lab=vssa}
N 860 60 860 90 {lab=vssa}
N 1060 60 1060 90 {lab=vssa}
N 1260 60 1260 90 {lab=vssa}
N -120 -60 -60 -60 {lab=pd}
N -60 -180 -60 -60 {lab=pd}
N -60 -60 -60 60 {lab=pd}
N -60 -180 -20 -180 {lab=pd}
N -60 60 -20 60 {lab=pd}
N 20 -150 20 -60 {}
N 20 30 20 -60 {}
N 20 -60 160 -60 {}
N 160 -180 160 -60 {}
N 160 -60 160 60 {}
N 160 60 160 240 {}
N 160 -180 180 -180 {}
N 160 60 180 60 {}
N 160 240 400 240 {}
N 400 240 400 160 {}
N 400 160 400 -180 {}
N 400 -180 440 -180 {}
N 400 160 620 160 {}
N 220 -150 220 -60 {lab=pd_buf}
N 220 30 220 -60 {lab=pd_buf}
N 220 -60 300 -60 {lab=pd_buf}
N 480 -150 480 -60 {lab=en_b}
N 660 -150 660 -60 {lab=en_b}
N 660 30 660 -60 {lab=en_b}
N 480 -60 560 -60 {lab=en_b}
N 560 -60 660 -60 {lab=en_b}
N 560 -60 560 -20 {lab=en_b}
N 660 60 580 60 {lab=vssa}
N 660 90 660 130 {}
N 740 -240 740 -180 {lab=drv_en}
N 740 -180 740 60 {lab=drv_en}
N 700 -180 740 -180 {lab=drv_en}
N 740 -180 820 -180 {lab=drv_en}
N 700 60 740 60 {lab=drv_en}
N 740 60 820 60 {lab=drv_en}
N 860 -150 860 0 {}
N 860 30 860 0 {}
N 860 0 940 0 {}
N 940 -180 940 0 {}
N 940 0 940 60 {}
N 940 -180 1020 -180 {}
N 940 60 1020 60 {}
N 1060 -150 1060 -90 {}
N 1060 -60 1120 -60 {lab=vdda}
N 1060 -30 1060 0 {lab=en}
N 1060 30 1060 0 {lab=en}
N 1060 0 1260 0 {lab=en}
N 1260 0 1380 0 {lab=en}
N 1260 30 1260 0 {lab=en}
C {ipin.sym} 740 -240 0 0 {name=p1 lab=drv_en}
C {ipin.sym} -120 -60 0 0 {name=p2 lab=pd}
C {opin.sym} 1380 0 0 0 {name=p9 lab=en}
C {opin.sym} 560 -20 0 0 {name=p8 lab=en_b}
C {opin.sym} 300 -60 0 0 {name=p10 lab=pd_buf}
C {iopin.sym} -120 -320 0 1 {name=p6 lab=vdda}
C {iopin.sym} -120 300 0 1 {name=p7 lab=vssa}
T {Driver enable: en rises only after en_b has fallen, and falls straight from drv_en} -120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=Mip l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down, long L} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Min l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, drives two gates} 40 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -180 0 1 {name=Ma1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises en_b quickly
when drv_en falls} 670 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -180 0 0 {name=Ma2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds en_b high in
power-down only} 500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 1 {name=Ma3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer rail of 40 NANDs,
stacked for leakage} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=Ma4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 680 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -180 0 0 {name=Mdp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 6u of NOR gate
when drv_en falls} 880 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=Mdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 880 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=Mep1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header rail, the stack leaks
little in power-down} 1080 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -60 0 0 {name=Mep2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {in series with Mep1, as wide} 1170 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=Men1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears en one light gate
after drv_en falls} 1080 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 60 0 0 {name=Men2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds en low in power-down} 1280 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=Mgp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 22 clamp gates
and 18 pass gates} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=Mgn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in power-down} 240 115 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 60 0 0 {name=l1 lab=vssa}
C {lab_pin.sym} 1020 -60 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 1120 -60 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 1220 60 0 0 {name=l4 lab=en_b}
