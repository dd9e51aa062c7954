v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -220 -440 20 -440 {lab=vdda}
N 20 -440 20 -390 {lab=vdda}
N 20 -390 20 -360 {lab=vdda}
N -220 -360 -20 -360 {lab=sw_on}
N 20 -330 20 -310 {lab=chg}
N 20 -310 20 -290 {lab=chg}
N 20 -260 20 -230 {lab=top}
N 20 -230 20 -200 {lab=top}
N 20 -200 120 -200 {lab=top}
N 120 -200 220 -200 {lab=top}
N 220 -200 720 -200 {lab=top}
N 20 -200 20 -130 {lab=top}
N 220 -200 220 -140 {lab=top}
N 220 -140 220 -110 {lab=top}
N 720 -200 720 -140 {lab=top}
N 720 -140 720 -110 {lab=top}
N 220 -80 220 -40 {lab=pg}
N 220 -40 220 10 {lab=pg}
N 220 -40 360 -40 {lab=pg}
N 360 -40 500 -40 {lab=pg}
N 500 -40 500 10 {lab=pg}
N 500 -40 620 -40 {lab=pg}
N 620 -40 620 -110 {lab=pg}
N 620 -110 680 -110 {lab=pg}
N 20 -70 20 120 {lab=bot}
N 20 120 20 190 {lab=bot}
N 20 120 120 120 {lab=bot}
N 120 120 220 120 {lab=bot}
N 220 120 500 120 {lab=bot}
N 220 70 220 120 {lab=bot}
N 220 120 220 190 {lab=bot}
N 500 70 500 120 {lab=bot}
N 20 250 20 320 {lab=vin}
N -220 320 20 320 {lab=vin}
N -220 420 150 420 {lab=sw_off}
N 150 420 150 220 {lab=sw_off}
N 150 220 180 220 {lab=sw_off}
N 720 -80 720 -20 {lab=gate}
N 720 -20 720 50 {lab=gate}
N 720 -20 820 -20 {lab=gate}
N 820 -20 900 -20 {lab=gate}
N 720 110 720 150 {lab=mid}
N 720 150 720 190 {lab=mid}
N 220 40 280 40 {lab=vssa}
N 20 220 100 220 {lab=vssa}
N 100 220 100 640 {lab=vssa}
N 220 220 220 250 {lab=vssa}
N 220 250 220 640 {lab=vssa}
N 500 40 580 40 {lab=vssa}
N 580 40 580 640 {lab=vssa}
N 720 80 800 80 {lab=vssa}
N 800 80 800 640 {lab=vssa}
N 720 220 720 250 {lab=vssa}
N 720 250 720 640 {lab=vssa}
N -220 640 100 640 {lab=vssa}
N 100 640 220 640 {lab=vssa}
N 220 640 580 640 {lab=vssa}
N 580 640 720 640 {lab=vssa}
N 720 640 800 640 {lab=vssa}
N 800 640 1120 640 {lab=vssa}
N 1120 640 1270 640 {lab=vssa}
N 1270 640 1340 640 {lab=vssa}
N 1340 530 1340 640 {lab=vssa}
N 900 -410 900 -140 {lab=gate}
N 900 -140 900 -20 {lab=gate}
N 900 -20 900 130 {lab=gate}
N 900 130 900 400 {lab=gate}
N 900 -410 990 -410 {lab=gate}
N 990 -410 1140 -410 {lab=gate}
N 1140 -410 1290 -410 {lab=gate}
N 990 -410 990 -310 {lab=gate}
N 990 -310 1000 -310 {lab=gate}
N 1140 -410 1140 -310 {lab=gate}
N 1140 -310 1150 -310 {lab=gate}
N 1290 -410 1290 -310 {lab=gate}
N 1290 -310 1300 -310 {lab=gate}
N 1040 -340 1040 -370 {lab=b10}
N 1190 -340 1190 -370 {lab=b9}
N 1340 -340 1340 -370 {lab=b8}
N 1040 -280 1040 -240 {lab=vin}
N 1190 -280 1190 -240 {lab=vin}
N 1340 -280 1340 -240 {lab=vin}
N 1040 -240 1190 -240 {lab=vin}
N 1190 -240 1340 -240 {lab=vin}
N 1040 -310 1120 -310 {lab=vssa}
N 1120 -310 1120 -180 {lab=vssa}
N 1190 -310 1270 -310 {lab=vssa}
N 1270 -310 1270 -180 {lab=vssa}
N 1340 -310 1420 -310 {lab=vssa}
N 1420 -310 1420 -180 {lab=vssa}
N 1120 -180 1270 -180 {lab=vssa}
N 1270 -180 1420 -180 {lab=vssa}
N 900 -140 990 -140 {lab=gate}
N 990 -140 1140 -140 {lab=gate}
N 1140 -140 1290 -140 {lab=gate}
N 990 -140 990 -40 {lab=gate}
N 990 -40 1000 -40 {lab=gate}
N 1140 -140 1140 -40 {lab=gate}
N 1140 -40 1150 -40 {lab=gate}
N 1290 -140 1290 -40 {lab=gate}
N 1290 -40 1300 -40 {lab=gate}
N 1040 -70 1040 -100 {lab=b7}
N 1190 -70 1190 -100 {lab=b6}
N 1340 -70 1340 -100 {lab=b5}
N 1040 -10 1040 30 {lab=vin}
N 1190 -10 1190 30 {lab=vin}
N 1340 -10 1340 30 {lab=vin}
N 1040 30 1190 30 {lab=vin}
N 1190 30 1340 30 {lab=vin}
N 1040 -40 1120 -40 {lab=vssa}
N 1120 -40 1120 90 {lab=vssa}
N 1190 -40 1270 -40 {lab=vssa}
N 1270 -40 1270 90 {lab=vssa}
N 1340 -40 1420 -40 {lab=vssa}
N 1420 -40 1420 90 {lab=vssa}
N 1120 90 1270 90 {lab=vssa}
N 1270 90 1420 90 {lab=vssa}
N 900 130 990 130 {lab=gate}
N 990 130 1140 130 {lab=gate}
N 1140 130 1290 130 {lab=gate}
N 990 130 990 230 {lab=gate}
N 990 230 1000 230 {lab=gate}
N 1140 130 1140 230 {lab=gate}
N 1140 230 1150 230 {lab=gate}
N 1290 130 1290 230 {lab=gate}
N 1290 230 1300 230 {lab=gate}
N 1040 200 1040 170 {lab=b4}
N 1190 200 1190 170 {lab=b3}
N 1340 200 1340 170 {lab=b2}
N 1040 260 1040 300 {lab=vin}
N 1190 260 1190 300 {lab=vin}
N 1340 260 1340 300 {lab=vin}
N 1040 300 1190 300 {lab=vin}
N 1190 300 1340 300 {lab=vin}
N 1040 230 1120 230 {lab=vssa}
N 1120 230 1120 360 {lab=vssa}
N 1190 230 1270 230 {lab=vssa}
N 1270 230 1270 360 {lab=vssa}
N 1340 230 1420 230 {lab=vssa}
N 1420 230 1420 360 {lab=vssa}
N 1120 360 1270 360 {lab=vssa}
N 1270 360 1420 360 {lab=vssa}
N 900 400 990 400 {lab=gate}
N 990 400 1140 400 {lab=gate}
N 1140 400 1340 400 {lab=gate}
N 1340 400 1340 470 {lab=gate}
N 990 400 990 500 {lab=gate}
N 990 500 1000 500 {lab=gate}
N 1140 400 1140 500 {lab=gate}
N 1140 500 1150 500 {lab=gate}
N 1040 470 1040 440 {lab=b1}
N 1190 470 1190 440 {lab=b0}
N 1040 530 1040 570 {lab=vin}
N 1190 530 1190 570 {lab=vin}
N 1040 570 1190 570 {lab=vin}
N 1040 500 1120 500 {lab=vssa}
N 1120 500 1120 640 {lab=vssa}
N 1190 500 1270 500 {lab=vssa}
N 1270 500 1270 640 {lab=vssa}
C {ipin.sym} -220 320 0 0 {name=p1 lab=vin}
C {iopin.sym} 1040 -370 0 0 {name=p2 lab=b10}
C {iopin.sym} 1190 -370 0 0 {name=p3 lab=b9}
C {iopin.sym} 1340 -370 0 0 {name=p4 lab=b8}
C {iopin.sym} 1040 -100 0 0 {name=p5 lab=b7}
C {iopin.sym} 1190 -100 0 0 {name=p6 lab=b6}
C {iopin.sym} 1340 -100 0 0 {name=p7 lab=b5}
C {iopin.sym} 1040 170 0 0 {name=p8 lab=b4}
C {iopin.sym} 1190 170 0 0 {name=p9 lab=b3}
C {iopin.sym} 1340 170 0 0 {name=p10 lab=b2}
C {iopin.sym} 1040 440 0 0 {name=p11 lab=b1}
C {iopin.sym} 1190 440 0 0 {name=p12 lab=b0}
C {ipin.sym} -220 -360 0 0 {name=p13 lab=sw_on}
C {ipin.sym} -220 420 0 0 {name=p14 lab=sw_off}
C {iopin.sym} -220 -440 2 0 {name=p15 lab=vdda}
C {iopin.sym} -220 640 2 0 {name=p16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -310 0 0 {name=Msw10 l=0.13u w=20u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 10, 40 um in all
gives 50 Ohm at slow_cold} 975 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 -310 0 0 {name=Msw9 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 9, weight x 39 nm} 1125 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -310 0 0 {name=Msw8 l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 8, weight x 39 nm} 1275 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -40 0 0 {name=Msw7 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 7, weight x 39 nm} 975 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 -40 0 0 {name=Msw6 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 6, weight x 39 nm} 1125 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -40 0 0 {name=Msw5 l=0.13u w=0.625u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, weight x 39 nm} 1275 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 230 0 0 {name=Msw4 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, weight x 39 nm} 975 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 230 0 0 {name=Msw3 l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, weight x 39 nm} 1125 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 230 0 0 {name=Msw2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, minimum width,
faster than its weight} 1275 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 500 0 0 {name=Msw1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, minimum width,
faster than its weight} 975 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 500 0 0 {name=Msw0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, minimum width,
faster than its weight} 1125 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 -100 0 0 {name=Cboot model=cap_cmim w=26u l=26u m=1}
T {1 pF, about 8x the gate load,
boost 0.88 vdda} 40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=Mchg l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges the boot cap while
the gate is low, well on top} 110 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=Mchgoff l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the charge path while sampling,
since at vin = 0 the top sits below
vdda and Mchg alone leaks} 110 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=Mbot l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom plate to vssa while off} 240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -110 0 0 {name=Mtop l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {top to gate, L 0.2 um to cut
its leakage in power-down} 740 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -110 0 0 {name=Mpg l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds Mtop off while the gate is low} 300 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=Mpon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts Mtop at turn-on,
bot is still at vssa} 300 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=Mpin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps Mtop at vdda gate drive
once bot follows vin} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Min l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lifts the bottom plate to vin} -180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=Mcas l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, drain
reaches vin + vdda} 740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=Mdis l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast gate discharge,
sets the switch-off edge} 590 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 500 0 0 {name=Cwire model=cparasitic C=30f spiceprefix=X}
T {gate wire along the eleven
switches, 150 um} 1355 545 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=chg}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=gate}
C {lab_wire.sym} 120 -200 0 0 {name=l3 lab=top}
C {lab_pin.sym} 180 -110 0 0 {name=l4 lab=gate}
C {lab_wire.sym} 360 -40 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 180 40 0 0 {name=l6 lab=sw_on}
C {lab_pin.sym} 280 40 0 1 {name=l7 lab=vssa}
C {lab_wire.sym} 120 120 0 0 {name=l8 lab=bot}
C {lab_pin.sym} 460 40 0 0 {name=l9 lab=gate}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 680 80 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 720 150 0 1 {name=l12 lab=mid}
C {lab_pin.sym} 680 220 0 0 {name=l13 lab=sw_off}
C {lab_wire.sym} 820 -20 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 1340 -240 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 1420 -180 0 1 {name=l16 lab=vssa}
C {lab_pin.sym} 1340 30 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 1420 90 0 1 {name=l18 lab=vssa}
C {lab_pin.sym} 1340 300 0 1 {name=l19 lab=vin}
C {lab_pin.sym} 1420 360 0 1 {name=l20 lab=vssa}
C {lab_pin.sym} 1190 570 0 1 {name=l21 lab=vin}
