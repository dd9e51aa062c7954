v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -440 20 -440 {lab=vdda}
N 20 -440 440 -440 {lab=vdda}
N 440 -440 640 -440 {lab=vdda}
N 640 -440 820 -440 {lab=vdda}
N 20 -370 20 -440 {lab=vdda}
N 440 -370 440 -440 {lab=vdda}
N 640 -370 640 -440 {lab=vdda}
N 820 -370 820 -440 {lab=vdda}
N 20 -340 20 -370 {lab=vdda}
N 440 -340 440 -370 {lab=vdda}
N 640 -340 640 -370 {lab=vdda}
N 820 -340 820 -370 {lab=vdda}
N -120 120 20 120 {lab=vssa}
N 20 120 180 120 {lab=vssa}
N 180 120 340 120 {lab=vssa}
N 340 120 640 120 {lab=vssa}
N 640 120 820 120 {lab=vssa}
N 820 120 980 120 {lab=vssa}
N 980 120 1200 120 {lab=vssa}
N 1200 120 1540 120 {lab=vssa}
N 20 -50 20 120 {lab=vssa}
N 180 -50 180 120 {lab=vssa}
N 340 -50 340 120 {lab=vssa}
N 640 40 640 120 {lab=vssa}
N 820 -50 820 120 {lab=vssa}
N 980 -50 980 120 {lab=vssa}
N 1200 -10 1200 120 {lab=vssa}
N 1540 -70 1540 120 {lab=vssa}
N 20 -80 20 -50 {lab=vssa}
N 180 -80 180 -50 {lab=vssa}
N 340 -80 340 -50 {lab=vssa}
N 820 -80 820 -50 {lab=vssa}
N 980 -80 980 -50 {lab=vssa}
N 20 -310 20 -160 {lab=su}
N 20 -110 20 -160 {lab=su}
N 180 -110 180 -160 {lab=su}
N 20 -160 100 -160 {lab=su}
N 100 -160 180 -160 {lab=su}
N 180 -160 260 -160 {lab=su}
N 260 -160 260 -80 {lab=su}
N 260 -80 300 -80 {lab=su}
N 340 -110 340 -270 {lab=pb}
N 440 -310 440 -270 {lab=pb}
N 640 -310 640 -270 {lab=pb}
N 340 -270 390 -270 {lab=pb}
N 390 -270 440 -270 {lab=pb}
N 440 -270 640 -270 {lab=pb}
N 640 -270 720 -270 {lab=pb}
N 720 -270 720 -340 {lab=pb}
N 680 -340 720 -340 {lab=pb}
N 720 -340 780 -340 {lab=pb}
N 640 -270 640 -230 {lab=pb}
N 640 -200 720 -200 {lab=vssa}
N 640 -170 640 -140 {lab=pm}
N 640 -140 640 -110 {lab=pm}
N 640 -80 560 -80 {lab=vssa}
N 640 -50 640 -35 {lab=ns}
N 640 -35 640 -20 {lab=ns}
N 680 -80 740 -80 {lab=nbias}
N 740 -80 780 -80 {lab=nbias}
N 740 -80 740 -150 {lab=nbias}
N 740 -150 820 -150 {lab=nbias}
N 820 -310 820 -150 {lab=nbias}
N 820 -150 820 -110 {lab=nbias}
N 820 -150 980 -150 {lab=nbias}
N 980 -110 980 -150 {lab=nbias}
N 980 -150 1060 -150 {lab=nbias}
N 1100 -410 1200 -410 {lab=vref}
N 1200 -410 1200 -370 {lab=vref}
N 1200 -340 1280 -340 {lab=vdda}
N 1200 -310 1200 -280 {lab=dtop}
N 1200 -280 1200 -250 {lab=dtop}
N 1200 -190 1200 -130 {lab=vcmt}
N 1200 -130 1200 -70 {lab=vcmt}
N 1200 -130 1540 -130 {lab=vcmt}
N 1540 -130 1640 -130 {lab=vcmt}
N -120 300 20 300 {lab=vdda}
N 20 300 220 300 {lab=vdda}
N 220 300 460 300 {lab=vdda}
N 460 300 640 300 {lab=vdda}
N 640 300 1000 300 {lab=vdda}
N 20 350 20 300 {lab=vdda}
N 220 350 220 300 {lab=vdda}
N 460 350 460 300 {lab=vdda}
N 640 350 640 300 {lab=vdda}
N 1000 350 1000 300 {lab=vdda}
N 20 380 20 350 {lab=vdda}
N 220 380 220 350 {lab=vdda}
N 460 380 460 350 {lab=vdda}
N 640 380 640 350 {lab=vdda}
N 1000 380 1000 350 {lab=vdda}
N -120 820 20 820 {lab=vssa}
N 20 820 220 820 {lab=vssa}
N 220 820 460 820 {lab=vssa}
N 460 820 640 820 {lab=vssa}
N 640 820 820 820 {lab=vssa}
N 820 820 1000 820 {lab=vssa}
N 1000 820 1200 820 {lab=vssa}
N 20 750 20 820 {lab=vssa}
N 220 750 220 820 {lab=vssa}
N 460 750 460 820 {lab=vssa}
N 640 750 640 820 {lab=vssa}
N 820 750 820 820 {lab=vssa}
N 1000 750 1000 820 {lab=vssa}
N 1200 750 1200 820 {lab=vssa}
N 20 720 20 750 {lab=vssa}
N 220 720 220 750 {lab=vssa}
N 460 720 460 750 {lab=vssa}
N 640 720 640 750 {lab=vssa}
N 820 720 820 750 {lab=vssa}
N 1000 720 1000 750 {lab=vssa}
N 1200 720 1200 750 {lab=vssa}
N -120 550 -60 550 {lab=pd}
N -60 380 -60 550 {lab=pd}
N -60 550 -60 720 {lab=pd}
N -60 380 -20 380 {lab=pd}
N -60 720 -20 720 {lab=pd}
N 20 410 20 550 {lab=pdb}
N 20 690 20 550 {lab=pdb}
N 20 550 100 550 {lab=pdb}
N 100 550 160 550 {lab=pdb}
N 160 380 160 550 {lab=pdb}
N 160 550 160 720 {lab=pdb}
N 160 380 180 380 {lab=pdb}
N 160 720 180 720 {lab=pdb}
N 220 410 220 550 {lab=pdi}
N 220 690 220 550 {lab=pdi}
N 220 550 260 550 {lab=pdi}
N 320 620 380 620 {lab=wake}
N 380 380 380 620 {lab=wake}
N 380 620 380 720 {lab=wake}
N 380 380 420 380 {lab=wake}
N 380 720 420 720 {lab=wake}
N 460 410 460 470 {lab=wakeb}
N 460 690 460 470 {lab=wakeb}
N 460 470 500 470 {lab=wakeb}
N 500 470 540 470 {lab=wakeb}
N 540 380 540 470 {lab=wakeb}
N 540 470 540 720 {lab=wakeb}
N 540 380 600 380 {lab=wakeb}
N 540 720 600 720 {lab=wakeb}
N 640 410 640 440 {lab=won1}
N 640 440 640 470 {lab=won1}
N 640 500 720 500 {lab=vdda}
N 640 530 640 610 {lab=wake_on}
N 640 610 640 690 {lab=wake_on}
N 640 610 740 610 {lab=wake_on}
N 740 610 820 610 {lab=wake_on}
N 820 690 820 610 {lab=wake_on}
N 820 610 920 610 {lab=wake_on}
N 920 380 920 610 {lab=wake_on}
N 920 610 920 720 {lab=wake_on}
N 920 380 960 380 {lab=wake_on}
N 920 720 960 720 {lab=wake_on}
N 1000 410 1000 520 {lab=wake_off}
N 1000 690 1000 520 {lab=wake_off}
N 1000 520 1100 520 {lab=wake_off}
N 1100 520 1100 380 {lab=wake_off}
N 1100 380 1160 380 {lab=wake_off}
N 1200 350 1200 320 {lab=vref}
N 1200 380 1280 380 {lab=vdda}
N 1200 410 1200 425 {lab=wtop}
N 1200 425 1200 440 {lab=wtop}
N 1200 500 1200 530 {lab=vcmt}
N 1200 530 1200 560 {lab=vcmt}
N 1200 530 1280 530 {lab=vcmt}
N 1200 620 1200 650 {lab=wbot}
N 1200 650 1200 690 {lab=wbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd input inverter} 40 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd input inverter} 40 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage, drives switch gates} 240 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage} 240 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 720 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wake input inverter} 480 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 380 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wake input inverter} 480 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 380 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR gives wake_on only outside power-down} 660 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 500 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR series pmos} 730 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 720 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR} 660 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR} 840 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 720 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate of the wake pmos switch} 1020 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 380 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate of the wake pmos switch} 1020 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror reference of
every tail, 5 uA} 840 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 1 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {4x the reference, sets gm = f(R)} 380 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 10 0 0 {name=R1 w=0.5u l=30.86u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {rppd source resistor
sets gm and 5 uA} 470 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -340 0 1 {name=M3 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {pmos mirror diode,
long for ro} 545 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=M4 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {pmos mirror output} 840 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 0.1 uA,
off in power-down} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {overpowers M5 once
the core runs} 40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kicks pb down while
nbias is low} 360 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up held off
in power-down} 200 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -340 0 0 {name=M9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pb to vdda in power-down} 300 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias to vssa in
power-down, short L
leaks least} 1000 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -340 0 0 {name=M11 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the steady divider
in power-down} 1340 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -220 0 0 {name=R2 w=0.5u l=65.88u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {upper leg, 0.35 of 100k
less the switch} 1340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -40 0 0 {name=R3 w=0.5u l=126.19u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {lower leg, 0.65 of 100k} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -100 0 0 {name=C1 model=cap_cmim w=20u l=20u m=10 spiceprefix=X}
T {vcmt decoupling,
about 6 pF} 1560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 380 0 0 {name=M12 l=0.2u w=10u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {wake divider top switch,
about 60 ohm} 1340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 470 0 0 {name=R4 w=0.5u l=6.73u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {upper leg of 11 kOhm,
less the switch} 1340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 590 0 0 {name=R5 w=0.5u l=13.54u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {lower leg, less the switch} 1340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 720 0 0 {name=M13 l=0.13u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {wake divider bottom switch} 1300 730 0 0 0.2 0.2 {}
C {iopin.sym} 1060 -150 0 0 {name=p1 lab=nbias}
C {iopin.sym} 1640 -130 0 0 {name=p2 lab=vcmt}
C {ipin.sym} -120 550 0 0 {name=p3 lab=pd}
C {ipin.sym} 320 620 0 0 {name=p4 lab=wake}
C {iopin.sym} 1100 -410 0 1 {name=p5 lab=vref}
C {iopin.sym} -120 -440 0 1 {name=p6 lab=vdda}
C {iopin.sym} -120 120 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts M2 off pb in power-down,
where M2 would leak 0.2 uA with
1.32 V across it at 85 C} 380 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -340 0 0 {name=l1 lab=pdi}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 140 -80 0 0 {name=l3 lab=pdi}
C {lab_wire.sym} 100 -160 0 0 {name=l4 lab=su}
C {lab_pin.sym} 400 -340 0 0 {name=l5 lab=pdb}
C {lab_wire.sym} 390 -270 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 600 -200 0 0 {name=l7 lab=pdb}
C {lab_pin.sym} 720 -200 0 1 {name=l8 lab=vssa}
C {lab_wire.sym} 640 -140 0 0 {name=l9 lab=pm}
C {lab_pin.sym} 560 -80 0 0 {name=l10 lab=vssa}
C {lab_wire.sym} 640 -35 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 940 -80 0 0 {name=l12 lab=pdi}
C {lab_pin.sym} 1160 -340 0 0 {name=l13 lab=pdi}
C {lab_pin.sym} 1280 -340 0 1 {name=l14 lab=vdda}
C {lab_wire.sym} 1200 -280 0 0 {name=l15 lab=dtop}
C {lab_pin.sym} -120 300 0 0 {name=l16 lab=vdda}
C {lab_pin.sym} -120 820 0 0 {name=l17 lab=vssa}
C {lab_wire.sym} 100 550 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 260 550 0 1 {name=l19 lab=pdi}
C {lab_wire.sym} 500 470 0 0 {name=l20 lab=wakeb}
C {lab_wire.sym} 640 440 0 0 {name=l21 lab=won1}
C {lab_pin.sym} 600 500 0 0 {name=l22 lab=pdi}
C {lab_pin.sym} 720 500 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 780 720 0 0 {name=l24 lab=pdi}
C {lab_wire.sym} 1100 520 0 0 {name=l25 lab=wake_off}
C {lab_pin.sym} 1200 320 0 1 {name=l26 lab=vref}
C {lab_pin.sym} 1280 380 0 1 {name=l27 lab=vdda}
C {lab_wire.sym} 1200 425 0 0 {name=l28 lab=wtop}
C {lab_pin.sym} 1280 530 0 1 {name=l29 lab=vcmt}
C {lab_wire.sym} 1200 650 0 0 {name=l30 lab=wbot}
C {lab_pin.sym} 1160 720 0 0 {name=l31 lab=wake_on}
C {lab_wire.sym} 740 610 0 0 {name=l32 lab=wake_on}
