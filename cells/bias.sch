v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {pd input inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdda}
T {pd input inverter} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pdi}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vssa}
T {second stage, drives switch gates} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=pdi}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdda}
T {second stage} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=wakeb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=wake}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vssa}
T {wake input inverter} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=wakeb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=wake}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdda}
T {wake input inverter} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=won1}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=wakeb}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdda}
T {NOR gives wake_on only outside power-down} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l29 lab=wake_on}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=pdi}
C {lab_pin.sym} 320 220 0 0 {name=l31 lab=won1}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=vdda}
T {NOR series pmos} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=wake_on}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=wakeb}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=vssa}
T {NOR} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l37 lab=wake_on}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=pdi}
C {lab_pin.sym} 920 280 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 920 250 0 0 {name=l40 lab=vssa}
T {NOR} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l41 lab=wake_off}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=wake_on}
C {lab_pin.sym} 1220 280 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=vssa}
T {gate of the wake pmos switch} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l45 lab=wake_off}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=wake_on}
C {lab_pin.sym} 1520 220 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=vdda}
T {gate of the wake pmos switch} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=vssa}
T {mirror reference of every tail, 5 uA} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=pm}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 320 530 0 0 {name=l55 lab=ns}
C {lab_pin.sym} 320 500 0 0 {name=l56 lab=vssa}
T {4x the reference, sets gm = f(R)} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R1 w=0.5u l=30.86u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l57 lab=ns}
C {lab_pin.sym} 600 530 0 0 {name=l58 lab=vssa}
T {rppd source resistor sets gm and 5 uA} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M3 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 880 500 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 920 470 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 920 500 0 0 {name=l62 lab=vdda}
T {pmos mirror diode, long for ro} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M4 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 1180 500 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 1220 470 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=vdda}
T {pmos mirror output} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l67 lab=su}
C {lab_pin.sym} 1480 500 0 0 {name=l68 lab=pdi}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1520 500 0 0 {name=l70 lab=vdda}
T {weak pull-up, about 0.1 uA, off in power-down} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l71 lab=su}
C {lab_pin.sym} -20 750 0 0 {name=l72 lab=nbias}
C {lab_pin.sym} 20 780 0 0 {name=l73 lab=vssa}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=vssa}
T {overpowers M5 once the core runs} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 280 750 0 0 {name=l76 lab=su}
C {lab_pin.sym} 320 780 0 0 {name=l77 lab=vssa}
C {lab_pin.sym} 320 750 0 0 {name=l78 lab=vssa}
T {kicks pb down while nbias is low} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l79 lab=su}
C {lab_pin.sym} 580 750 0 0 {name=l80 lab=pdi}
C {lab_pin.sym} 620 780 0 0 {name=l81 lab=vssa}
C {lab_pin.sym} 620 750 0 0 {name=l82 lab=vssa}
T {start-up held off in power-down} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=M9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 880 750 0 0 {name=l84 lab=pdb}
C {lab_pin.sym} 920 720 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 920 750 0 0 {name=l86 lab=vdda}
T {pb to vdda in power-down} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l87 lab=nbias}
C {lab_pin.sym} 1180 750 0 0 {name=l88 lab=pdi}
C {lab_pin.sym} 1220 780 0 0 {name=l89 lab=vssa}
C {lab_pin.sym} 1220 750 0 0 {name=l90 lab=vssa}
T {nbias to vssa in power-down, short L leaks least} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=M11 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l91 lab=dtop}
C {lab_pin.sym} 1480 750 0 0 {name=l92 lab=pdi}
C {lab_pin.sym} 1520 720 0 0 {name=l93 lab=vref}
C {lab_pin.sym} 1520 750 0 0 {name=l94 lab=vdda}
T {cuts the steady divider in power-down} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R2 w=0.5u l=65.88u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l95 lab=dtop}
C {lab_pin.sym} 0 1030 0 0 {name=l96 lab=vcmt}
T {upper leg, 0.35 of 100k less the switch} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=R3 w=0.5u l=126.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l97 lab=vcmt}
C {lab_pin.sym} 300 1030 0 0 {name=l98 lab=vssa}
T {lower leg, 0.65 of 100k} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C1 model=cap_cmim w=20u l=20u m=10 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l99 lab=vcmt}
C {lab_pin.sym} 600 1030 0 0 {name=l100 lab=vssa}
T {vcmt decoupling, about 6 pF} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M12 l=0.2u w=10u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l101 lab=wtop}
C {lab_pin.sym} 880 1000 0 0 {name=l102 lab=wake_off}
C {lab_pin.sym} 920 970 0 0 {name=l103 lab=vref}
C {lab_pin.sym} 920 1000 0 0 {name=l104 lab=vdda}
T {wake divider top switch, about 60 ohm} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=R4 w=0.5u l=6.73u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l105 lab=wtop}
C {lab_pin.sym} 1200 1030 0 0 {name=l106 lab=vcmt}
T {upper leg of 11 kOhm, less the switch} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R5 w=0.5u l=13.54u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l107 lab=vcmt}
C {lab_pin.sym} 1500 1030 0 0 {name=l108 lab=wbot}
T {lower leg, less the switch} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M13 l=0.13u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l109 lab=wbot}
C {lab_pin.sym} -20 1250 0 0 {name=l110 lab=wake_on}
C {lab_pin.sym} 20 1280 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 20 1250 0 0 {name=l112 lab=vssa}
T {wake divider bottom switch} 40 1290 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=nbias}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vcmt}
C {ipin.sym} -300 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 120 0 0 {name=p4 lab=wake}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vref}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l90 lab=pb}
C {lab_pin.sym} 280 400 0 0 {name=l91 lab=pdb}
C {lab_pin.sym} 320 430 0 0 {name=l92 lab=pm}
C {lab_pin.sym} 320 400 0 0 {name=l93 lab=vssa}
T {cuts M2 off pb in power-down, where M2 would leak 0.2 uA with 1.32 V across it at 85 C} 340 380 0 0 0.2 0.2 {}
