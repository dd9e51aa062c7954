v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -440 -600 -400 -600 {lab=vdda}
N -400 -600 -400 0 {lab=vdda}
N -400 0 -400 500 {lab=vdda}
N -400 -600 -180 -600 {lab=vdda}
N -180 -600 -30 -600 {lab=vdda}
N -30 -600 120 -600 {lab=vdda}
N 120 -600 270 -600 {lab=vdda}
N 270 -600 420 -600 {lab=vdda}
N 420 -600 660 -600 {lab=vdda}
N 660 -600 740 -600 {lab=vdda}
N 740 -600 1190 -600 {lab=vdda}
N -180 -100 -30 -100 {lab=vssa}
N -30 -100 120 -100 {lab=vssa}
N 120 -100 270 -100 {lab=vssa}
N 270 -100 420 -100 {lab=vssa}
N 420 -100 660 -100 {lab=vssa}
N 660 -100 840 -100 {lab=vssa}
N 840 -100 1020 -100 {lab=vssa}
N 1020 -100 1190 -100 {lab=vssa}
N 1190 -100 1680 -100 {lab=vssa}
N 1680 -100 1680 400 {lab=vssa}
N 1680 400 1680 900 {lab=vssa}
N -400 0 -180 0 {lab=vdda}
N -180 0 20 0 {lab=vdda}
N 20 0 200 0 {lab=vdda}
N 200 0 490 0 {lab=vdda}
N 490 0 690 0 {lab=vdda}
N 690 0 870 0 {lab=vdda}
N 870 0 1020 0 {lab=vdda}
N 1020 0 1100 0 {lab=vdda}
N 1100 0 1350 0 {lab=vdda}
N -180 400 20 400 {lab=vssa}
N 20 400 100 400 {lab=vssa}
N 100 400 490 400 {lab=vssa}
N 490 400 690 400 {lab=vssa}
N 690 400 770 400 {lab=vssa}
N 770 400 1020 400 {lab=vssa}
N 1020 400 1200 400 {lab=vssa}
N 1200 400 1350 400 {lab=vssa}
N 1350 400 1680 400 {lab=vssa}
N -400 500 -180 500 {lab=vdda}
N -180 500 -30 500 {lab=vdda}
N -30 500 120 500 {lab=vdda}
N 120 500 270 500 {lab=vdda}
N 270 500 470 500 {lab=vdda}
N 470 500 650 500 {lab=vdda}
N 650 500 800 500 {lab=vdda}
N 800 500 980 500 {lab=vdda}
N 980 500 1130 500 {lab=vdda}
N 1130 500 1310 500 {lab=vdda}
N 1310 500 1460 500 {lab=vdda}
N -440 900 -180 900 {lab=vssa}
N -180 900 -30 900 {lab=vssa}
N -30 900 120 900 {lab=vssa}
N 120 900 270 900 {lab=vssa}
N 270 900 470 900 {lab=vssa}
N 470 900 550 900 {lab=vssa}
N 550 900 800 900 {lab=vssa}
N 800 900 880 900 {lab=vssa}
N 880 900 1130 900 {lab=vssa}
N 1130 900 1210 900 {lab=vssa}
N 1210 900 1460 900 {lab=vssa}
N 1460 900 1680 900 {lab=vssa}
N -180 -600 -180 -530 {lab=vdda}
N -180 -530 -180 -500 {lab=vdda}
N -180 -470 -180 -350 {lab=smp_n}
N -180 -350 -180 -230 {lab=smp_n}
N -180 -200 -180 -170 {lab=vssa}
N -180 -170 -180 -100 {lab=vssa}
N -240 -500 -220 -500 {lab=smp}
N -240 -500 -240 -350 {lab=smp}
N -240 -350 -240 -200 {lab=smp}
N -240 -200 -220 -200 {lab=smp}
N -300 -350 -240 -350 {lab=smp}
N -180 -350 -130 -350 {lab=smp_n}
N -130 -350 -90 -350 {lab=smp_n}
N -30 -600 -30 -530 {lab=vdda}
N -30 -530 -30 -500 {lab=vdda}
N -30 -470 -30 -350 {lab=d1}
N -30 -350 -30 -230 {lab=d1}
N -30 -200 -30 -170 {lab=vssa}
N -30 -170 -30 -100 {lab=vssa}
N -90 -500 -70 -500 {lab=smp_n}
N -90 -500 -90 -350 {lab=smp_n}
N -90 -350 -90 -200 {lab=smp_n}
N -90 -200 -70 -200 {lab=smp_n}
N -30 -350 20 -350 {lab=d1}
N 20 -350 60 -350 {lab=d1}
N 120 -600 120 -530 {lab=vdda}
N 120 -530 120 -500 {lab=vdda}
N 120 -470 120 -350 {lab=d2}
N 120 -350 120 -230 {lab=d2}
N 120 -200 120 -170 {lab=vssa}
N 120 -170 120 -100 {lab=vssa}
N 60 -500 80 -500 {lab=d1}
N 60 -500 60 -350 {lab=d1}
N 60 -350 60 -200 {lab=d1}
N 60 -200 80 -200 {lab=d1}
N 120 -350 170 -350 {lab=d2}
N 170 -350 210 -350 {lab=d2}
N 270 -600 270 -530 {lab=vdda}
N 270 -530 270 -500 {lab=vdda}
N 270 -470 270 -350 {lab=d3}
N 270 -350 270 -230 {lab=d3}
N 270 -200 270 -170 {lab=vssa}
N 270 -170 270 -100 {lab=vssa}
N 210 -500 230 -500 {lab=d2}
N 210 -500 210 -350 {lab=d2}
N 210 -350 210 -200 {lab=d2}
N 210 -200 230 -200 {lab=d2}
N 270 -350 320 -350 {lab=d3}
N 320 -350 360 -350 {lab=d3}
N 420 -600 420 -530 {lab=vdda}
N 420 -530 420 -500 {lab=vdda}
N 420 -470 420 -350 {lab=smp_late_n}
N 420 -350 420 -230 {lab=smp_late_n}
N 420 -200 420 -170 {lab=vssa}
N 420 -170 420 -100 {lab=vssa}
N 360 -500 380 -500 {lab=d3}
N 360 -500 360 -350 {lab=d3}
N 360 -350 360 -200 {lab=d3}
N 360 -200 380 -200 {lab=d3}
N 420 -350 530 -350 {lab=smp_late_n}
N 530 -350 540 -350 {lab=smp_late_n}
N 540 -500 620 -500 {lab=smp_late_n}
N 540 -500 540 -350 {lab=smp_late_n}
N 540 -350 540 -200 {lab=smp_late_n}
N 540 -200 620 -200 {lab=smp_late_n}
N 660 -600 660 -530 {lab=vdda}
N 660 -530 660 -500 {lab=vdda}
N 660 -470 660 -450 {lab=on_x1}
N 660 -450 660 -430 {lab=on_x1}
N 660 -370 660 -350 {lab=on_x2}
N 660 -350 660 -330 {lab=on_x2}
N 660 -400 740 -400 {lab=vdda}
N 660 -300 740 -300 {lab=vdda}
N 740 -300 740 -400 {lab=vdda}
N 740 -400 740 -600 {lab=vdda}
N 660 -270 660 -250 {lab=sw_on}
N 660 -250 660 -230 {lab=sw_on}
N 660 -250 840 -250 {lab=sw_on}
N 840 -250 840 -230 {lab=sw_on}
N 840 -250 1020 -250 {lab=sw_on}
N 1020 -250 1020 -230 {lab=sw_on}
N 660 -200 660 -170 {lab=vssa}
N 660 -170 660 -100 {lab=vssa}
N 840 -200 840 -170 {lab=vssa}
N 840 -170 840 -100 {lab=vssa}
N 1020 -200 1020 -170 {lab=vssa}
N 1020 -170 1020 -100 {lab=vssa}
N 1020 -250 1080 -250 {lab=sw_on}
N 1080 -250 1130 -250 {lab=sw_on}
N 1080 -250 1080 -560 {lab=sw_on}
N 1190 -600 1190 -530 {lab=vdda}
N 1190 -530 1190 -500 {lab=vdda}
N 1190 -470 1190 -350 {lab=sw_off}
N 1190 -350 1190 -230 {lab=sw_off}
N 1190 -200 1190 -170 {lab=vssa}
N 1190 -170 1190 -100 {lab=vssa}
N 1130 -500 1150 -500 {lab=sw_on}
N 1130 -500 1130 -250 {lab=sw_on}
N 1130 -250 1130 -200 {lab=sw_on}
N 1130 -200 1150 -200 {lab=sw_on}
N 1190 -350 1300 -350 {lab=sw_off}
N -180 0 -180 70 {lab=vdda}
N -180 70 -180 100 {lab=vdda}
N -180 130 -180 150 {lab=pd_n}
N -180 150 -180 270 {lab=pd_n}
N -180 300 -180 330 {lab=vssa}
N -180 330 -180 400 {lab=vssa}
N -240 100 -220 100 {lab=pd}
N -240 100 -240 200 {lab=pd}
N -240 200 -240 300 {lab=pd}
N -240 300 -220 300 {lab=pd}
N -300 200 -240 200 {lab=pd}
N -180 150 -100 150 {lab=pd_n}
N -100 150 -90 150 {lab=pd_n}
N 20 0 20 70 {lab=vdda}
N 20 70 20 100 {lab=vdda}
N 200 0 200 70 {lab=vdda}
N 200 70 200 100 {lab=vdda}
N 20 130 20 150 {lab=hold}
N 20 150 20 170 {lab=hold}
N 20 150 200 150 {lab=hold}
N 200 130 200 150 {lab=hold}
N 200 150 260 150 {lab=hold}
N 20 230 20 250 {lab=hold_x}
N 20 250 20 270 {lab=hold_x}
N 20 300 20 330 {lab=vssa}
N 20 330 20 400 {lab=vssa}
N 20 200 100 200 {lab=vssa}
N 100 200 100 400 {lab=vssa}
N -90 100 -20 100 {lab=pd_n}
N -90 100 -90 150 {lab=pd_n}
N -90 150 -90 300 {lab=pd_n}
N -90 300 -20 300 {lab=pd_n}
N 490 0 490 70 {lab=vdda}
N 490 70 490 100 {lab=vdda}
N 490 130 490 150 {lab=wake_n}
N 490 150 490 270 {lab=wake_n}
N 490 300 490 330 {lab=vssa}
N 490 330 490 400 {lab=vssa}
N 430 100 450 100 {lab=wake}
N 430 100 430 200 {lab=wake}
N 430 200 430 300 {lab=wake}
N 430 300 450 300 {lab=wake}
N 370 200 430 200 {lab=wake}
N 490 150 570 150 {lab=wake_n}
N 570 150 580 150 {lab=wake_n}
N 690 0 690 70 {lab=vdda}
N 690 70 690 100 {lab=vdda}
N 870 0 870 70 {lab=vdda}
N 870 70 870 100 {lab=vdda}
N 690 130 690 150 {lab=top_any}
N 690 150 690 170 {lab=top_any}
N 690 150 870 150 {lab=top_any}
N 870 130 870 150 {lab=top_any}
N 690 230 690 250 {lab=top1_x}
N 690 250 690 270 {lab=top1_x}
N 690 300 690 330 {lab=vssa}
N 690 330 690 400 {lab=vssa}
N 690 200 770 200 {lab=vssa}
N 770 200 770 400 {lab=vssa}
N 580 100 650 100 {lab=wake_n}
N 580 100 580 150 {lab=wake_n}
N 580 150 580 300 {lab=wake_n}
N 580 300 650 300 {lab=wake_n}
N 870 150 955 150 {lab=top_any}
N 955 150 960 150 {lab=top_any}
N 1020 0 1020 70 {lab=vdda}
N 1020 70 1020 100 {lab=vdda}
N 1020 130 1020 150 {lab=top2_p}
N 1020 150 1020 170 {lab=top2_p}
N 1020 200 1100 200 {lab=vdda}
N 1100 200 1100 0 {lab=vdda}
N 1020 230 1020 250 {lab=smp_top_n}
N 1020 250 1020 270 {lab=smp_top_n}
N 1020 250 1200 250 {lab=smp_top_n}
N 1200 250 1200 270 {lab=smp_top_n}
N 1020 300 1020 330 {lab=vssa}
N 1020 330 1020 400 {lab=vssa}
N 1200 300 1200 330 {lab=vssa}
N 1200 330 1200 400 {lab=vssa}
N 960 150 960 200 {lab=top_any}
N 960 200 980 200 {lab=top_any}
N 960 200 960 300 {lab=top_any}
N 960 300 980 300 {lab=top_any}
N 1200 250 1280 250 {lab=smp_top_n}
N 1280 250 1290 250 {lab=smp_top_n}
N 1350 0 1350 70 {lab=vdda}
N 1350 70 1350 100 {lab=vdda}
N 1350 130 1350 200 {lab=smp_top}
N 1350 200 1350 270 {lab=smp_top}
N 1350 300 1350 330 {lab=vssa}
N 1350 330 1350 400 {lab=vssa}
N 1290 100 1310 100 {lab=smp_top_n}
N 1290 100 1290 250 {lab=smp_top_n}
N 1290 250 1290 300 {lab=smp_top_n}
N 1290 300 1310 300 {lab=smp_top_n}
N 1350 200 1480 200 {lab=smp_top}
N -180 500 -180 570 {lab=vdda}
N -180 570 -180 600 {lab=vdda}
N -180 630 -180 700 {lab=e1}
N -180 700 -180 770 {lab=e1}
N -180 800 -180 830 {lab=vssa}
N -180 830 -180 900 {lab=vssa}
N -240 600 -220 600 {lab=sw_off}
N -240 600 -240 700 {lab=sw_off}
N -240 700 -240 800 {lab=sw_off}
N -240 800 -220 800 {lab=sw_off}
N -300 700 -240 700 {lab=sw_off}
N -180 700 -130 700 {lab=e1}
N -130 700 -90 700 {lab=e1}
N -30 500 -30 570 {lab=vdda}
N -30 570 -30 600 {lab=vdda}
N -30 630 -30 700 {lab=e2}
N -30 700 -30 770 {lab=e2}
N -30 800 -30 830 {lab=vssa}
N -30 830 -30 900 {lab=vssa}
N -90 600 -70 600 {lab=e1}
N -90 600 -90 700 {lab=e1}
N -90 700 -90 800 {lab=e1}
N -90 800 -70 800 {lab=e1}
N -30 700 20 700 {lab=e2}
N 20 700 60 700 {lab=e2}
N 120 500 120 570 {lab=vdda}
N 120 570 120 600 {lab=vdda}
N 120 630 120 700 {lab=e3}
N 120 700 120 770 {lab=e3}
N 120 800 120 830 {lab=vssa}
N 120 830 120 900 {lab=vssa}
N 60 600 80 600 {lab=e2}
N 60 600 60 700 {lab=e2}
N 60 700 60 800 {lab=e2}
N 60 800 80 800 {lab=e2}
N 120 700 170 700 {lab=e3}
N 170 700 210 700 {lab=e3}
N 270 500 270 570 {lab=vdda}
N 270 570 270 600 {lab=vdda}
N 270 630 270 650 {lab=off_late}
N 270 650 270 770 {lab=off_late}
N 270 800 270 830 {lab=vssa}
N 270 830 270 900 {lab=vssa}
N 210 600 230 600 {lab=e3}
N 210 600 210 700 {lab=e3}
N 210 700 210 800 {lab=e3}
N 210 800 230 800 {lab=e3}
N 270 650 350 650 {lab=off_late}
N 350 650 360 650 {lab=off_late}
N 470 500 470 570 {lab=vdda}
N 470 570 470 600 {lab=vdda}
N 650 500 650 570 {lab=vdda}
N 650 570 650 600 {lab=vdda}
N 470 630 470 650 {lab=drv_hold_n}
N 470 650 470 670 {lab=drv_hold_n}
N 470 650 650 650 {lab=drv_hold_n}
N 650 630 650 650 {lab=drv_hold_n}
N 470 730 470 750 {lab=drv1_x}
N 470 750 470 770 {lab=drv1_x}
N 470 800 470 830 {lab=vssa}
N 470 830 470 900 {lab=vssa}
N 470 700 550 700 {lab=vssa}
N 550 700 550 900 {lab=vssa}
N 360 600 430 600 {lab=off_late}
N 360 600 360 650 {lab=off_late}
N 360 650 360 800 {lab=off_late}
N 360 800 430 800 {lab=off_late}
N 650 650 730 650 {lab=drv_hold_n}
N 730 650 740 650 {lab=drv_hold_n}
N 800 500 800 570 {lab=vdda}
N 800 570 800 600 {lab=vdda}
N 980 500 980 570 {lab=vdda}
N 980 570 980 600 {lab=vdda}
N 800 630 800 650 {lab=drv_any}
N 800 650 800 670 {lab=drv_any}
N 800 650 980 650 {lab=drv_any}
N 980 630 980 650 {lab=drv_any}
N 800 730 800 750 {lab=drv2_x}
N 800 750 800 770 {lab=drv2_x}
N 800 800 800 830 {lab=vssa}
N 800 830 800 900 {lab=vssa}
N 800 700 880 700 {lab=vssa}
N 880 700 880 900 {lab=vssa}
N 740 600 760 600 {lab=drv_hold_n}
N 740 600 740 650 {lab=drv_hold_n}
N 740 650 740 700 {lab=drv_hold_n}
N 740 700 760 700 {lab=drv_hold_n}
N 980 650 1060 650 {lab=drv_any}
N 1060 650 1070 650 {lab=drv_any}
N 1130 500 1130 570 {lab=vdda}
N 1130 570 1130 600 {lab=vdda}
N 1310 500 1310 570 {lab=vdda}
N 1310 570 1310 600 {lab=vdda}
N 1130 630 1130 650 {lab=drv_en_n}
N 1130 650 1130 670 {lab=drv_en_n}
N 1130 650 1310 650 {lab=drv_en_n}
N 1310 630 1310 650 {lab=drv_en_n}
N 1130 730 1130 750 {lab=drv3_x}
N 1130 750 1130 770 {lab=drv3_x}
N 1130 800 1130 830 {lab=vssa}
N 1130 830 1130 900 {lab=vssa}
N 1130 700 1210 700 {lab=vssa}
N 1210 700 1210 900 {lab=vssa}
N 1070 600 1090 600 {lab=drv_any}
N 1070 600 1070 650 {lab=drv_any}
N 1070 650 1070 700 {lab=drv_any}
N 1070 700 1090 700 {lab=drv_any}
N 1310 650 1390 650 {lab=drv_en_n}
N 1390 650 1400 650 {lab=drv_en_n}
N 1460 500 1460 570 {lab=vdda}
N 1460 570 1460 600 {lab=vdda}
N 1460 630 1460 700 {lab=drv_en}
N 1460 700 1460 770 {lab=drv_en}
N 1460 800 1460 830 {lab=vssa}
N 1460 830 1460 900 {lab=vssa}
N 1400 600 1420 600 {lab=drv_en_n}
N 1400 600 1400 650 {lab=drv_en_n}
N 1400 650 1400 800 {lab=drv_en_n}
N 1400 800 1420 800 {lab=drv_en_n}
N 1460 700 1560 700 {lab=drv_en}
C {ipin.sym} -300 -350 0 0 {name=p1 lab=smp}
C {ipin.sym} 370 200 0 0 {name=p2 lab=wake}
C {ipin.sym} -300 200 0 0 {name=p3 lab=pd}
C {opin.sym} 1480 200 0 0 {name=p4 lab=smp_top}
C {opin.sym} 1560 700 0 0 {name=p5 lab=drv_en}
C {opin.sym} 1080 -560 0 0 {name=p6 lab=sw_on}
C {opin.sym} 1300 -350 0 0 {name=p7 lab=sw_off}
C {iopin.sym} -440 -600 2 0 {name=p8 lab=vdda}
C {iopin.sym} -440 900 2 0 {name=p9 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=MPin_smp l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter} -172 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MNin_smp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} -172 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 100 0 0 {name=MPin_wake l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter} 498 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 300 0 0 {name=MNin_wake l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 498 342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MPin_pd l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter} -172 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MNin_pd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} -172 342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 100 0 0 {name=MPAtop1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sampling or wake} 878 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 100 0 0 {name=MPBtop1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same size as its partner in this gate} 698 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 200 0 0 {name=MNAtop1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as its partner in this gate} 778 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 300 0 0 {name=MNBtop1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 778 275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPAtop2 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR: smp_top is high in power-down too,
series PMOS at twice the inverter width} 1108 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MPBtop2 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in power-down, L 0.2 um for leakage} 1108 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNAtop2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel NMOS, minimum length} 1028 342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=MNBtop2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls smp_top_n low
in power-down} 1208 342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 100 0 0 {name=MPtop l=0.2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 100 fF of top
switches and wire in
150 ps} 1358 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 300 0 0 {name=MNtop l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 1358 342 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=MPAhold l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NMOS at twice
the inverter width} 208 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPBhold l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same size as its partner in this gate} 28 12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNAhold l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as its partner in this gate} 108 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNBhold l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 108 275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -500 0 0 {name=MPd1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2 um PMOS leaks a
quarter of minimum
length} -22 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -200 0 0 {name=MNd1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} -22 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPd2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long PMOS, slow rise
sets the top-to-input
gap} 128 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MNd2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 128 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -500 0 0 {name=MPd3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2 um PMOS leaks a
quarter of minimum
length} 278 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -200 0 0 {name=MNd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 278 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPd4 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second slow rise} 428 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNd4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 428 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -500 0 0 {name=MPAon l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switches close only once drv_en is low} 750 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MPBon l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same size as its partner in this gate} 750 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MPCon l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same size as its partner in this gate} 750 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=MNAon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as its partner in this gate} 668 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=MNBon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as its partner in this gate} 848 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MNCon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three PMOS in series at
1.2 um, NMOS as an
inverter} 1028 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -500 0 0 {name=MPoff l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives both gate
discharge paths} 1198 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 -200 0 0 {name=MNoff l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 1198 -158 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 600 0 0 {name=MPe1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2 um PMOS leaks a
quarter of minimum
length} -172 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=MNe1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} -172 842 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 600 0 0 {name=MPe2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long PMOS, slow rise
sets the input-to-
driver gap} -22 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 800 0 0 {name=MNe2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} -22 842 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MPe3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2 um PMOS leaks a
quarter of minimum
length} 128 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MNe3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 128 842 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MPe4 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second slow rise} 278 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MNe4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 278 842 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 600 0 0 {name=MPAdrv1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NMOS at twice
the inverter width} 658 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 600 0 0 {name=MPBdrv1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same size as its partner in this gate} 478 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 700 0 0 {name=MNAdrv1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as its partner in this gate} 558 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 800 0 0 {name=MNBdrv1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 558 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MPAdrv2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NMOS at twice the inverter width} 808 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPBdrv2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same size as its
partner in this gate} 988 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 700 0 0 {name=MNAdrv2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as its partner in this gate} 888 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MNBdrv2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 888 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1110 600 0 0 {name=MPAdrv3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked NMOS at twice the inverter width} 1138 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 600 0 0 {name=MPBdrv3 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same size as its
partner in this gate} 1318 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 700 0 0 {name=MNAdrv3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as its partner in this gate} 1218 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 800 0 0 {name=MNBdrv3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 1218 775 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPdrv l=0.2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 100 fF of
driver enables
and wire} 1468 512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNdrv l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, the
least NMOS leakage} 1468 842 0 0 0.15 0.15 {}
C {lab_wire.sym} -130 -350 0 0 {name=l1 lab=smp_n}
C {lab_wire.sym} 20 -350 0 0 {name=l2 lab=d1}
C {lab_wire.sym} 170 -350 0 0 {name=l3 lab=d2}
C {lab_wire.sym} 320 -350 0 0 {name=l4 lab=d3}
C {lab_wire.sym} 530 -350 0 0 {name=l5 lab=smp_late_n}
C {lab_pin.sym} 660 -450 0 1 {name=l6 lab=on_x1}
C {lab_pin.sym} 660 -350 0 1 {name=l7 lab=on_x2}
C {lab_pin.sym} 620 -400 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 620 -300 0 0 {name=l9 lab=drv_en}
C {lab_pin.sym} 800 -200 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 980 -200 0 0 {name=l11 lab=drv_en}
C {lab_wire.sym} -100 150 0 0 {name=l12 lab=pd_n}
C {lab_pin.sym} 260 150 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=hold_x}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=wake_n}
C {lab_pin.sym} 160 100 0 0 {name=l16 lab=wake_n}
C {lab_wire.sym} 570 150 0 0 {name=l17 lab=wake_n}
C {lab_pin.sym} 690 250 0 1 {name=l18 lab=top1_x}
C {lab_pin.sym} 650 200 0 0 {name=l19 lab=smp_n}
C {lab_pin.sym} 830 100 0 0 {name=l20 lab=smp_n}
C {lab_wire.sym} 955 150 0 0 {name=l21 lab=top_any}
C {lab_pin.sym} 1020 150 0 1 {name=l22 lab=top2_p}
C {lab_pin.sym} 980 100 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 1160 300 0 0 {name=l24 lab=pd}
C {lab_wire.sym} 1280 250 0 0 {name=l25 lab=smp_top_n}
C {lab_pin.sym} -300 700 0 0 {name=l26 lab=sw_off}
C {lab_wire.sym} -130 700 0 0 {name=l27 lab=e1}
C {lab_wire.sym} 20 700 0 0 {name=l28 lab=e2}
C {lab_wire.sym} 170 700 0 0 {name=l29 lab=e3}
C {lab_wire.sym} 350 650 0 0 {name=l30 lab=off_late}
C {lab_pin.sym} 470 750 0 1 {name=l31 lab=drv1_x}
C {lab_pin.sym} 430 700 0 0 {name=l32 lab=smp_n}
C {lab_pin.sym} 610 600 0 0 {name=l33 lab=smp_n}
C {lab_wire.sym} 730 650 0 0 {name=l34 lab=drv_hold_n}
C {lab_pin.sym} 800 750 0 1 {name=l35 lab=drv2_x}
C {lab_pin.sym} 760 800 0 0 {name=l36 lab=wake_n}
C {lab_pin.sym} 940 600 0 0 {name=l37 lab=wake_n}
C {lab_wire.sym} 1060 650 0 0 {name=l38 lab=drv_any}
C {lab_pin.sym} 1130 750 0 1 {name=l39 lab=drv3_x}
C {lab_pin.sym} 1090 800 0 0 {name=l40 lab=pd_n}
C {lab_pin.sym} 1270 600 0 0 {name=l41 lab=pd_n}
C {lab_wire.sym} 1390 650 0 0 {name=l42 lab=drv_en_n}
