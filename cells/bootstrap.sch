v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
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
C {ipin.sym} -400 480 0 0 {name=p13 lab=sw_on}
C {ipin.sym} -400 520 0 0 {name=p14 lab=sw_off}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdda}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Msw10 l=0.13u w=20u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l1 lab=b10}
C {lab_pin.sym} 620 130 0 0 {name=l2 lab=vin}
C {lab_pin.sym} 580 100 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 620 100 0 0 {name=l4 lab=vssa}
T {bit 10, 40 um in all gives 50 Ohm at slow_cold} 660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 100 0 0 {name=Msw9 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 70 0 0 {name=l5 lab=b9}
C {lab_pin.sym} 880 130 0 0 {name=l6 lab=vin}
C {lab_pin.sym} 840 100 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 880 100 0 0 {name=l8 lab=vssa}
T {bit 9, weight x 39 nm} 920 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=Msw8 l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 70 0 0 {name=l9 lab=b8}
C {lab_pin.sym} 1140 130 0 0 {name=l10 lab=vin}
C {lab_pin.sym} 1100 100 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 1140 100 0 0 {name=l12 lab=vssa}
T {bit 8, weight x 39 nm} 1180 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=Msw7 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l13 lab=b7}
C {lab_pin.sym} 1400 130 0 0 {name=l14 lab=vin}
C {lab_pin.sym} 1360 100 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 1400 100 0 0 {name=l16 lab=vssa}
T {bit 7, weight x 39 nm} 1440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Msw6 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l17 lab=b6}
C {lab_pin.sym} 620 330 0 0 {name=l18 lab=vin}
C {lab_pin.sym} 580 300 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=vssa}
T {bit 6, weight x 39 nm} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 300 0 0 {name=Msw5 l=0.13u w=0.625u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l21 lab=b5}
C {lab_pin.sym} 880 330 0 0 {name=l22 lab=vin}
C {lab_pin.sym} 840 300 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 880 300 0 0 {name=l24 lab=vssa}
T {bit 5, weight x 39 nm} 920 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=Msw4 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 270 0 0 {name=l25 lab=b4}
C {lab_pin.sym} 1140 330 0 0 {name=l26 lab=vin}
C {lab_pin.sym} 1100 300 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 1140 300 0 0 {name=l28 lab=vssa}
T {bit 4, weight x 39 nm} 1180 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 300 0 0 {name=Msw3 l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l29 lab=b3}
C {lab_pin.sym} 1400 330 0 0 {name=l30 lab=vin}
C {lab_pin.sym} 1360 300 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 1400 300 0 0 {name=l32 lab=vssa}
T {bit 3, weight x 39 nm} 1440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Msw2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 620 530 0 0 {name=l34 lab=vin}
C {lab_pin.sym} 580 500 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 620 500 0 0 {name=l36 lab=vssa}
T {bit 2, minimum width, faster than its weight} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 500 0 0 {name=Msw1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 470 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 880 530 0 0 {name=l38 lab=vin}
C {lab_pin.sym} 840 500 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 880 500 0 0 {name=l40 lab=vssa}
T {bit 1, minimum width, faster than its weight} 920 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 500 0 0 {name=Msw0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 470 0 0 {name=l41 lab=b0}
C {lab_pin.sym} 1140 530 0 0 {name=l42 lab=vin}
C {lab_pin.sym} 1100 500 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 1140 500 0 0 {name=l44 lab=vssa}
T {bit 0, minimum width, faster than its weight} 1180 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=Cboot model=cap_cmim w=26u l=26u m=1}
C {lab_pin.sym} 0 70 0 0 {name=l45 lab=top}
C {lab_pin.sym} 0 130 0 0 {name=l46 lab=bot}
T {1 pF, about 8x the gate load, boost 0.88 vdda} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mchg l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l47 lab=chg}
C {lab_pin.sym} 20 330 0 0 {name=l48 lab=top}
C {lab_pin.sym} -20 300 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 20 300 0 0 {name=l50 lab=top}
T {recharges the boot cap while the gate is low, well on top} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mchgoff l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 20 -70 0 0 {name=l52 lab=chg}
C {lab_pin.sym} -20 -100 0 0 {name=l53 lab=sw_on}
C {lab_pin.sym} 20 -100 0 0 {name=l54 lab=vdda}
T {cuts the charge path while sampling, since at vin = 0 the top sits below vdda and Mchg alone leaks} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mbot l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l55 lab=bot}
C {lab_pin.sym} 20 530 0 0 {name=l56 lab=vssa}
C {lab_pin.sym} -20 500 0 0 {name=l57 lab=sw_off}
C {lab_pin.sym} 20 500 0 0 {name=l58 lab=vssa}
T {bottom plate to vssa while off} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=Mtop l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l59 lab=top}
C {lab_pin.sym} 280 330 0 0 {name=l60 lab=gate}
C {lab_pin.sym} 240 300 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 280 300 0 0 {name=l62 lab=top}
T {top to gate, L 0.2 um to cut its leakage in power-down} 320 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=Mpg l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l63 lab=top}
C {lab_pin.sym} 280 530 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 240 500 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 280 500 0 0 {name=l66 lab=top}
T {holds Mtop off while the gate is low} 320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=Mpon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 280 730 0 0 {name=l68 lab=bot}
C {lab_pin.sym} 240 700 0 0 {name=l69 lab=sw_on}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=vssa}
T {starts Mtop at turn-on, bot is still at vssa} 320 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=Mpin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 280 930 0 0 {name=l72 lab=bot}
C {lab_pin.sym} 240 900 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 280 900 0 0 {name=l74 lab=vssa}
T {keeps Mtop at vdda gate drive once bot follows vin} 320 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Min l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l75 lab=bot}
C {lab_pin.sym} 20 730 0 0 {name=l76 lab=vin}
C {lab_pin.sym} -20 700 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 20 700 0 0 {name=l78 lab=vssa}
T {lifts the bottom plate to vin} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mcas l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l79 lab=gate}
C {lab_pin.sym} 20 930 0 0 {name=l80 lab=mid}
C {lab_pin.sym} -20 900 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l82 lab=vssa}
T {cascode, drain reaches vin + vdda} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mdis l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=mid}
C {lab_pin.sym} 20 1130 0 0 {name=l84 lab=vssa}
C {lab_pin.sym} -20 1100 0 0 {name=l85 lab=sw_off}
C {lab_pin.sym} 20 1100 0 0 {name=l86 lab=vssa}
T {fast gate discharge, sets the switch-off edge} 60 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1100 0 0 {name=Cwire model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l87 lab=gate}
C {lab_pin.sym} 260 1130 0 0 {name=l88 lab=vssa}
T {gate wire along the eleven switches, 150 um} 320 1120 0 0 0.2 0.2 {}
