v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 20 0 {lab=vdda}
N 20 0 20 340 {lab=vdda}
N 20 340 20 680 {lab=vdda}
N 20 0 180 0 {lab=vdda}
N 180 0 450 0 {lab=vdda}
N 450 0 870 0 {lab=vdda}
N 870 0 1220 0 {lab=vdda}
N 1220 0 1570 0 {lab=vdda}
N 1570 0 1920 0 {lab=vdda}
N 20 340 180 340 {lab=vdda}
N 180 340 450 340 {lab=vdda}
N 450 340 870 340 {lab=vdda}
N 870 340 1220 340 {lab=vdda}
N 1220 340 1570 340 {lab=vdda}
N 1570 340 1920 340 {lab=vdda}
N 20 680 180 680 {lab=vdda}
N 180 680 450 680 {lab=vdda}
N 450 680 870 680 {lab=vdda}
N 870 680 1220 680 {lab=vdda}
N 1220 680 1570 680 {lab=vdda}
N 1570 680 1920 680 {lab=vdda}
N 180 290 450 290 {lab=vssa}
N 450 290 700 290 {lab=vssa}
N 700 290 870 290 {lab=vssa}
N 870 290 1050 290 {lab=vssa}
N 1050 290 1220 290 {lab=vssa}
N 1220 290 1400 290 {lab=vssa}
N 1400 290 1570 290 {lab=vssa}
N 1570 290 1750 290 {lab=vssa}
N 1750 290 1920 290 {lab=vssa}
N 1920 290 2520 290 {lab=vssa}
N 180 630 450 630 {lab=vssa}
N 450 630 700 630 {lab=vssa}
N 700 630 870 630 {lab=vssa}
N 870 630 1050 630 {lab=vssa}
N 1050 630 1220 630 {lab=vssa}
N 1220 630 1400 630 {lab=vssa}
N 1400 630 1570 630 {lab=vssa}
N 1570 630 1750 630 {lab=vssa}
N 1750 630 1920 630 {lab=vssa}
N 1920 630 2520 630 {lab=vssa}
N 180 970 450 970 {lab=vssa}
N 450 970 700 970 {lab=vssa}
N 700 970 870 970 {lab=vssa}
N 870 970 1050 970 {lab=vssa}
N 1050 970 1220 970 {lab=vssa}
N 1220 970 1400 970 {lab=vssa}
N 1400 970 1570 970 {lab=vssa}
N 1570 970 1750 970 {lab=vssa}
N 1750 970 1920 970 {lab=vssa}
N 1920 970 2520 970 {lab=vssa}
N 2520 290 2520 630 {lab=vssa}
N 2520 630 2520 970 {lab=vssa}
N 2520 970 2520 2120 {lab=vssa}
N 180 0 180 110 {lab=vdda}
N 180 140 180 110 {lab=vdda}
N 180 170 180 190 {lab=t4b}
N 180 210 180 190 {lab=t4b}
N 180 190 250 190 {lab=t4b}
N 140 140 140 190 {lab=t4}
N 140 190 140 240 {lab=t4}
N 90 190 140 190 {lab=t4}
N 180 240 180 270 {lab=vssa}
N 180 270 180 290 {lab=vssa}
N 450 0 450 110 {lab=vdda}
N 450 140 450 110 {lab=vdda}
N 450 170 450 190 {lab=t0b}
N 450 210 450 190 {lab=t0b}
N 450 190 520 190 {lab=t0b}
N 410 140 410 190 {lab=t0}
N 410 190 410 240 {lab=t0}
N 360 190 410 190 {lab=t0}
N 450 240 450 270 {lab=vssa}
N 450 270 450 290 {lab=vssa}
N 180 340 180 450 {lab=vdda}
N 180 480 180 450 {lab=vdda}
N 180 510 180 530 {lab=t1b}
N 180 550 180 530 {lab=t1b}
N 180 530 250 530 {lab=t1b}
N 140 480 140 530 {lab=t1}
N 140 530 140 580 {lab=t1}
N 90 530 140 530 {lab=t1}
N 180 580 180 610 {lab=vssa}
N 180 610 180 630 {lab=vssa}
N 450 340 450 450 {lab=vdda}
N 450 480 450 450 {lab=vdda}
N 450 510 450 530 {lab=t2b}
N 450 550 450 530 {lab=t2b}
N 450 530 520 530 {lab=t2b}
N 410 480 410 530 {lab=t2}
N 410 530 410 580 {lab=t2}
N 360 530 410 530 {lab=t2}
N 450 580 450 610 {lab=vssa}
N 450 610 450 630 {lab=vssa}
N 180 680 180 790 {lab=vdda}
N 180 820 180 790 {lab=vdda}
N 180 850 180 870 {lab=t3b}
N 180 890 180 870 {lab=t3b}
N 180 870 250 870 {lab=t3b}
N 140 820 140 870 {lab=t3}
N 140 870 140 920 {lab=t3}
N 90 870 140 870 {lab=t3}
N 180 920 180 950 {lab=vssa}
N 180 950 180 970 {lab=vssa}
N 450 680 450 790 {lab=vdda}
N 450 820 450 790 {lab=vdda}
N 450 850 450 870 {lab=pdb}
N 450 890 450 870 {lab=pdb}
N 450 870 520 870 {lab=pdb}
N 410 820 410 870 {lab=pd}
N 410 870 410 920 {lab=pd}
N 360 870 410 870 {lab=pd}
N 450 920 450 950 {lab=vssa}
N 450 950 450 970 {lab=vssa}
N 870 0 870 20 {lab=vdda}
N 870 50 870 20 {lab=vdda}
N 870 80 870 95 {lab=gp0m}
N 870 95 870 110 {lab=gp0m}
N 870 170 870 190 {lab=gp0}
N 870 210 870 190 {lab=gp0}
N 700 210 700 190 {lab=gp0}
N 700 190 870 190 {lab=gp0}
N 870 190 940 190 {lab=gp0}
N 700 240 700 270 {lab=vssa}
N 700 270 700 290 {lab=vssa}
N 870 240 870 270 {lab=vssa}
N 870 270 870 290 {lab=vssa}
N 1220 0 1220 20 {lab=vdda}
N 1220 50 1220 20 {lab=vdda}
N 1220 80 1220 95 {lab=gp1m}
N 1220 95 1220 110 {lab=gp1m}
N 1220 170 1220 190 {lab=gp1}
N 1220 210 1220 190 {lab=gp1}
N 1050 210 1050 190 {lab=gp1}
N 1050 190 1220 190 {lab=gp1}
N 1220 190 1290 190 {lab=gp1}
N 1050 240 1050 270 {lab=vssa}
N 1050 270 1050 290 {lab=vssa}
N 1220 240 1220 270 {lab=vssa}
N 1220 270 1220 290 {lab=vssa}
N 1570 0 1570 20 {lab=vdda}
N 1570 50 1570 20 {lab=vdda}
N 1570 80 1570 95 {lab=gp2m}
N 1570 95 1570 110 {lab=gp2m}
N 1570 170 1570 190 {lab=gp2}
N 1570 210 1570 190 {lab=gp2}
N 1400 210 1400 190 {lab=gp2}
N 1400 190 1570 190 {lab=gp2}
N 1570 190 1640 190 {lab=gp2}
N 1400 240 1400 270 {lab=vssa}
N 1400 270 1400 290 {lab=vssa}
N 1570 240 1570 270 {lab=vssa}
N 1570 270 1570 290 {lab=vssa}
N 1920 0 1920 20 {lab=vdda}
N 1920 50 1920 20 {lab=vdda}
N 1920 80 1920 95 {lab=gp3m}
N 1920 95 1920 110 {lab=gp3m}
N 1920 170 1920 190 {lab=gp3}
N 1920 210 1920 190 {lab=gp3}
N 1750 210 1750 190 {lab=gp3}
N 1750 190 1920 190 {lab=gp3}
N 1920 190 1990 190 {lab=gp3}
N 1750 240 1750 270 {lab=vssa}
N 1750 270 1750 290 {lab=vssa}
N 1920 240 1920 270 {lab=vssa}
N 1920 270 1920 290 {lab=vssa}
N 870 340 870 360 {lab=vdda}
N 870 390 870 360 {lab=vdda}
N 870 420 870 435 {lab=gn0m}
N 870 435 870 450 {lab=gn0m}
N 870 510 870 530 {lab=gn0}
N 870 550 870 530 {lab=gn0}
N 700 550 700 530 {lab=gn0}
N 700 530 870 530 {lab=gn0}
N 870 530 940 530 {lab=gn0}
N 700 580 700 610 {lab=vssa}
N 700 610 700 630 {lab=vssa}
N 870 580 870 610 {lab=vssa}
N 870 610 870 630 {lab=vssa}
N 1220 340 1220 360 {lab=vdda}
N 1220 390 1220 360 {lab=vdda}
N 1220 420 1220 435 {lab=gn1m}
N 1220 435 1220 450 {lab=gn1m}
N 1220 510 1220 530 {lab=gn1}
N 1220 550 1220 530 {lab=gn1}
N 1050 550 1050 530 {lab=gn1}
N 1050 530 1220 530 {lab=gn1}
N 1220 530 1290 530 {lab=gn1}
N 1050 580 1050 610 {lab=vssa}
N 1050 610 1050 630 {lab=vssa}
N 1220 580 1220 610 {lab=vssa}
N 1220 610 1220 630 {lab=vssa}
N 1570 340 1570 360 {lab=vdda}
N 1570 390 1570 360 {lab=vdda}
N 1570 420 1570 435 {lab=gn2m}
N 1570 435 1570 450 {lab=gn2m}
N 1570 510 1570 530 {lab=gn2}
N 1570 550 1570 530 {lab=gn2}
N 1400 550 1400 530 {lab=gn2}
N 1400 530 1570 530 {lab=gn2}
N 1570 530 1640 530 {lab=gn2}
N 1400 580 1400 610 {lab=vssa}
N 1400 610 1400 630 {lab=vssa}
N 1570 580 1570 610 {lab=vssa}
N 1570 610 1570 630 {lab=vssa}
N 1920 340 1920 360 {lab=vdda}
N 1920 390 1920 360 {lab=vdda}
N 1920 420 1920 435 {lab=gn3m}
N 1920 435 1920 450 {lab=gn3m}
N 1920 510 1920 530 {lab=gn3}
N 1920 550 1920 530 {lab=gn3}
N 1750 550 1750 530 {lab=gn3}
N 1750 530 1920 530 {lab=gn3}
N 1920 530 1990 530 {lab=gn3}
N 1750 580 1750 610 {lab=vssa}
N 1750 610 1750 630 {lab=vssa}
N 1920 580 1920 610 {lab=vssa}
N 1920 610 1920 630 {lab=vssa}
N 870 680 870 700 {lab=vdda}
N 870 730 870 700 {lab=vdda}
N 870 760 870 775 {lab=gd0m}
N 870 775 870 790 {lab=gd0m}
N 870 850 870 870 {lab=gd0}
N 870 890 870 870 {lab=gd0}
N 700 890 700 870 {lab=gd0}
N 700 870 870 870 {lab=gd0}
N 870 870 940 870 {lab=gd0}
N 700 920 700 950 {lab=vssa}
N 700 950 700 970 {lab=vssa}
N 870 920 870 950 {lab=vssa}
N 870 950 870 970 {lab=vssa}
N 1220 680 1220 700 {lab=vdda}
N 1220 730 1220 700 {lab=vdda}
N 1220 760 1220 775 {lab=gd1m}
N 1220 775 1220 790 {lab=gd1m}
N 1220 850 1220 870 {lab=gd1}
N 1220 890 1220 870 {lab=gd1}
N 1050 890 1050 870 {lab=gd1}
N 1050 870 1220 870 {lab=gd1}
N 1220 870 1290 870 {lab=gd1}
N 1050 920 1050 950 {lab=vssa}
N 1050 950 1050 970 {lab=vssa}
N 1220 920 1220 950 {lab=vssa}
N 1220 950 1220 970 {lab=vssa}
N 1570 680 1570 700 {lab=vdda}
N 1570 730 1570 700 {lab=vdda}
N 1570 760 1570 775 {lab=gd2m}
N 1570 775 1570 790 {lab=gd2m}
N 1570 850 1570 870 {lab=gd2}
N 1570 890 1570 870 {lab=gd2}
N 1400 890 1400 870 {lab=gd2}
N 1400 870 1570 870 {lab=gd2}
N 1570 870 1640 870 {lab=gd2}
N 1400 920 1400 950 {lab=vssa}
N 1400 950 1400 970 {lab=vssa}
N 1570 920 1570 950 {lab=vssa}
N 1570 950 1570 970 {lab=vssa}
N 1920 680 1920 700 {lab=vdda}
N 1920 730 1920 700 {lab=vdda}
N 1920 760 1920 775 {lab=gd3m}
N 1920 775 1920 790 {lab=gd3m}
N 1920 850 1920 870 {lab=gd3}
N 1920 890 1920 870 {lab=gd3}
N 1750 890 1750 870 {lab=gd3}
N 1750 870 1920 870 {lab=gd3}
N 1920 870 1990 870 {lab=gd3}
N 1750 920 1750 950 {lab=vssa}
N 1750 950 1750 970 {lab=vssa}
N 1920 920 1920 950 {lab=vssa}
N 1920 950 1920 970 {lab=vssa}
N 40 1020 100 1020 {lab=vref}
N 100 1080 100 1210 {lab=r}
N 100 1210 270 1210 {lab=r}
N 270 1210 270 1190 {lab=r}
N 270 1130 270 1110 {lab=x}
N 270 1110 400 1110 {lab=x}
N 400 1110 440 1110 {lab=x}
N 440 1110 600 1110 {lab=x}
N 440 1130 440 1110 {lab=x}
N 600 1130 600 1110 {lab=x}
N 400 1160 400 1110 {lab=x}
N 400 1160 400 2080 {lab=x}
N 440 1160 440 1190 {lab=vssa}
N 440 1190 440 1220 {lab=vssa}
N 440 1220 600 1220 {lab=vssa}
N 600 1190 600 1220 {lab=vssa}
N 480 1290 530 1290 {lab=vdda}
N 530 1290 720 1290 {lab=vdda}
N 720 1290 900 1290 {lab=vdda}
N 900 1290 2170 1290 {lab=vdda}
N 530 1290 530 1350 {lab=vdda}
N 530 1380 530 1350 {lab=vdda}
N 530 1410 530 1430 {lab=pb}
N 530 1430 720 1430 {lab=pb}
N 720 1290 720 1350 {lab=vdda}
N 720 1380 720 1350 {lab=vdda}
N 720 1410 720 1430 {lab=pb}
N 760 1380 830 1380 {lab=pb}
N 830 1380 860 1380 {lab=pb}
N 830 1380 830 1430 {lab=pb}
N 830 1430 720 1430 {lab=pb}
N 720 1430 720 1490 {lab=pb}
N 900 1290 900 1350 {lab=vdda}
N 900 1380 900 1350 {lab=vdda}
N 900 1410 900 1860 {lab=y}
N 900 1860 900 1880 {lab=y}
N 720 1550 720 1700 {lab=ub}
N 720 1700 720 2000 {lab=ub}
N 720 2030 720 2060 {lab=vssa}
N 720 2060 720 2120 {lab=vssa}
N 680 2030 680 2080 {lab=x}
N 860 1910 860 1860 {lab=y}
N 860 1860 900 1860 {lab=y}
N 860 1910 860 1960 {lab=y}
N 900 1940 900 1990 {lab=z}
N 900 1990 900 2000 {lab=z}
N 900 2030 900 2060 {lab=vssa}
N 900 2060 900 2120 {lab=vssa}
N 860 2030 830 2030 {lab=z}
N 830 2030 830 1990 {lab=z}
N 830 1990 900 1990 {lab=z}
N 400 2080 680 2080 {lab=x}
N 680 2080 1040 2080 {lab=x}
N 1040 2080 1260 2080 {lab=x}
N 1260 2080 1480 2080 {lab=x}
N 1480 2080 1700 2080 {lab=x}
N 1700 2080 1920 2080 {lab=x}
N 860 1960 1040 1960 {lab=y}
N 1040 1960 1260 1960 {lab=y}
N 1260 1960 1480 1960 {lab=y}
N 1480 1960 1700 1960 {lab=y}
N 1700 1960 1920 1960 {lab=y}
N 40 2120 720 2120 {lab=vssa}
N 720 2120 900 2120 {lab=vssa}
N 900 2120 1080 2120 {lab=vssa}
N 1080 2120 1300 2120 {lab=vssa}
N 1300 2120 1520 2120 {lab=vssa}
N 1520 2120 1740 2120 {lab=vssa}
N 1740 2120 1960 2120 {lab=vssa}
N 1960 2120 2520 2120 {lab=vssa}
N 1080 1450 1300 1450 {lab=dump}
N 1300 1450 1520 1450 {lab=dump}
N 1520 1450 1740 1450 {lab=dump}
N 1740 1450 1960 1450 {lab=dump}
N 1960 1450 2170 1450 {lab=dump}
N 2170 1290 2170 1350 {lab=vdda}
N 2170 1380 2170 1350 {lab=vdda}
N 2170 1410 2170 1450 {lab=dump}
N 1080 1580 1300 1580 {lab=outn}
N 1300 1580 1520 1580 {lab=outn}
N 1520 1580 1740 1580 {lab=outn}
N 1740 1580 1960 1580 {lab=outn}
N 1960 1580 2300 1580 {lab=outn}
N 1080 1710 1300 1710 {lab=outp}
N 1300 1710 1520 1710 {lab=outp}
N 1520 1710 1740 1710 {lab=outp}
N 1740 1710 1960 1710 {lab=outp}
N 1960 1710 2300 1710 {lab=outp}
N 1080 1480 1080 1450 {lab=dump}
N 1080 1540 1080 1560 {lab=k0}
N 1080 1560 1210 1560 {lab=k0}
N 1080 1610 1080 1580 {lab=outn}
N 1080 1670 1080 1690 {lab=k0}
N 1080 1690 1210 1690 {lab=k0}
N 1080 1740 1080 1710 {lab=outp}
N 1080 1800 1080 1820 {lab=k0}
N 1080 1820 1210 1820 {lab=k0}
N 1080 1880 1080 1860 {lab=k0}
N 1080 1860 1210 1860 {lab=k0}
N 1210 1860 1210 1820 {lab=k0}
N 1210 1820 1210 1690 {lab=k0}
N 1210 1690 1210 1560 {lab=k0}
N 1040 1910 1040 1960 {lab=y}
N 1080 1940 1080 1980 {lab=u0}
N 1080 1980 1080 2000 {lab=u0}
N 1040 2030 1040 2080 {lab=x}
N 1080 2030 1080 2060 {lab=vssa}
N 1080 2060 1080 2120 {lab=vssa}
N 1300 1480 1300 1450 {lab=dump}
N 1300 1540 1300 1560 {lab=k1}
N 1300 1560 1430 1560 {lab=k1}
N 1300 1610 1300 1580 {lab=outn}
N 1300 1670 1300 1690 {lab=k1}
N 1300 1690 1430 1690 {lab=k1}
N 1300 1740 1300 1710 {lab=outp}
N 1300 1800 1300 1820 {lab=k1}
N 1300 1820 1430 1820 {lab=k1}
N 1300 1880 1300 1860 {lab=k1}
N 1300 1860 1430 1860 {lab=k1}
N 1430 1860 1430 1820 {lab=k1}
N 1430 1820 1430 1690 {lab=k1}
N 1430 1690 1430 1560 {lab=k1}
N 1260 1910 1260 1960 {lab=y}
N 1300 1940 1300 1980 {lab=u1}
N 1300 1980 1300 2000 {lab=u1}
N 1260 2030 1260 2080 {lab=x}
N 1300 2030 1300 2060 {lab=vssa}
N 1300 2060 1300 2120 {lab=vssa}
N 1520 1480 1520 1450 {lab=dump}
N 1520 1540 1520 1560 {lab=k2}
N 1520 1560 1650 1560 {lab=k2}
N 1520 1610 1520 1580 {lab=outn}
N 1520 1670 1520 1690 {lab=k2}
N 1520 1690 1650 1690 {lab=k2}
N 1520 1740 1520 1710 {lab=outp}
N 1520 1800 1520 1820 {lab=k2}
N 1520 1820 1650 1820 {lab=k2}
N 1520 1880 1520 1860 {lab=k2}
N 1520 1860 1650 1860 {lab=k2}
N 1650 1860 1650 1820 {lab=k2}
N 1650 1820 1650 1690 {lab=k2}
N 1650 1690 1650 1560 {lab=k2}
N 1480 1910 1480 1960 {lab=y}
N 1520 1940 1520 1980 {lab=u2}
N 1520 1980 1520 2000 {lab=u2}
N 1480 2030 1480 2080 {lab=x}
N 1520 2030 1520 2060 {lab=vssa}
N 1520 2060 1520 2120 {lab=vssa}
N 1740 1480 1740 1450 {lab=dump}
N 1740 1540 1740 1560 {lab=k3}
N 1740 1560 1870 1560 {lab=k3}
N 1740 1610 1740 1580 {lab=outn}
N 1740 1670 1740 1690 {lab=k3}
N 1740 1690 1870 1690 {lab=k3}
N 1740 1740 1740 1710 {lab=outp}
N 1740 1800 1740 1820 {lab=k3}
N 1740 1820 1870 1820 {lab=k3}
N 1740 1880 1740 1860 {lab=k3}
N 1740 1860 1870 1860 {lab=k3}
N 1870 1860 1870 1820 {lab=k3}
N 1870 1820 1870 1690 {lab=k3}
N 1870 1690 1870 1560 {lab=k3}
N 1700 1910 1700 1960 {lab=y}
N 1740 1940 1740 1980 {lab=u3}
N 1740 1980 1740 2000 {lab=u3}
N 1700 2030 1700 2080 {lab=x}
N 1740 2030 1740 2060 {lab=vssa}
N 1740 2060 1740 2120 {lab=vssa}
N 1960 1480 1960 1450 {lab=dump}
N 1960 1540 1960 1560 {lab=kx}
N 1960 1560 2090 1560 {lab=kx}
N 1960 1610 1960 1580 {lab=outn}
N 1960 1670 1960 1690 {lab=kx}
N 1960 1690 2090 1690 {lab=kx}
N 1960 1740 1960 1710 {lab=outp}
N 1960 1770 1960 1800 {lab=vssa}
N 1960 1800 1960 1820 {lab=vssa}
N 1960 1820 1920 1820 {lab=vssa}
N 1920 1770 1920 1820 {lab=vssa}
N 1960 1880 1960 1860 {lab=kx}
N 1960 1860 2090 1860 {lab=kx}
N 2090 1860 2090 1690 {lab=kx}
N 2090 1690 2090 1560 {lab=kx}
N 1920 1910 1920 1960 {lab=y}
N 1960 1940 1960 1980 {lab=ux}
N 1960 1980 1960 2000 {lab=ux}
N 1920 2030 1920 2080 {lab=x}
N 1960 2030 1960 2060 {lab=vssa}
N 1960 2060 1960 2120 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter} 100 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 140 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 240 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 140 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 580 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 480 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 580 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 480 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 920 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 820 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=MNP0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gp = t4 and bit, L = 0.3 um PMOS for low power-down leakage} 660 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 240 0 0 {name=MNP0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 50 0 0 {name=MPP0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 140 0 0 {name=MPP0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 580 0 0 {name=MNN0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gn = not t4 and not bit} 660 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 580 0 0 {name=MNN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 390 0 0 {name=MPN0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 480 0 0 {name=MPN0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 920 0 0 {name=MND0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gd = neither, the bit goes to vdda} 660 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 920 0 0 {name=MND0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 730 0 0 {name=MPD0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 820 0 0 {name=MPD0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 240 0 0 {name=MNP1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MNP1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=MPP1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=MPP1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 580 0 0 {name=MNN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MNN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 390 0 0 {name=MPN1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPN1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 920 0 0 {name=MND1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MND1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 730 0 0 {name=MPD1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 820 0 0 {name=MPD1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 240 0 0 {name=MNP2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 240 0 0 {name=MNP2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 50 0 0 {name=MPP2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 140 0 0 {name=MPP2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 580 0 0 {name=MNN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 580 0 0 {name=MNN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 390 0 0 {name=MPN2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 480 0 0 {name=MPN2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 920 0 0 {name=MND2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 920 0 0 {name=MND2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 730 0 0 {name=MPD2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 820 0 0 {name=MPD2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 240 0 0 {name=MNP3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 0 0 {name=MNP3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 50 0 0 {name=MPP3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 140 0 0 {name=MPP3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 580 0 0 {name=MNN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 580 0 0 {name=MNN3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 390 0 0 {name=MPN3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 480 0 0 {name=MPN3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 920 0 0 {name=MND3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 920 0 0 {name=MND3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 730 0 0 {name=MPD3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 820 0 0 {name=MPD3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 920 0 0 {name=MNpd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 820 0 0 {name=MPpd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 1050 0 0 {name=R1 w=0.5u l=947u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {unit current from vref across rppd, sets the step} 240 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1160 0 0 {name=R2 w=0.5u l=2706u model=rppd body=vssa spiceprefix=X b=0 m=1}
T {takes 0.35 Vx / R1 from the diode, so the step holds over the corners} 740 1135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1160 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the reference in power-down} 110 1235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1160 0 0 {name=MD l=2u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
T {diode, nine units, weak inversion keeps Vx low} 420 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2030 0 0 {name=MUB l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {four units feed the cascode bias, so y recovers in a few ns} 460 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1520 0 0 {name=MUBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts the off-current of MUB in power-down} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1380 0 1 {name=MPB1 l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1380 0 0 {name=MPB2 l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1910 0 0 {name=MKB l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias,
y = Vx + Vgs at unit density} 735 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2030 0 0 {name=MDB l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {replica of the diode, z sits at Vx} 760 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2030 0 0 {name=MU0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, 1 unit} 1040 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1910 0 0 {name=MK0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode holds the mirror drain at Vx} 1040 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1770 0 0 {name=MSP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one switch a side, scaled with the bit, so each output sees a load in proportion to its trim current} 1040 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1640 0 0 {name=MSN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1510 0 0 {name=MSD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {an idle bit keeps its current in vdda, so its mirror and cascode never collapse} 1040 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2030 0 0 {name=MU1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 units} 1260 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1910 0 0 {name=MK1 l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1770 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1640 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1510 0 0 {name=MSD1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2030 0 0 {name=MU2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 units} 1480 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1910 0 0 {name=MK2 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1770 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1640 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1510 0 0 {name=MSD2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2030 0 0 {name=MU3 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 units} 1700 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1910 0 0 {name=MK3 l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1770 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1640 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1510 0 0 {name=MSD3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 2030 0 0 {name=MUX l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {extra unit, 16 - m below code 16} 1920 2135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1910 0 0 {name=MKX l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1640 0 0 {name=MSNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1510 0 0 {name=MSDX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1380 0 0 {name=MPH l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the idle path to vdda in power-down} 2270 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1770 0 0 {name=MSPX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of MSNX, so outp and outn carry the same off switches} 2110 1765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 510 1380 0 0 {name=MPBH l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pb at vdda in power-down, where
only leakage would set it, L = 0.3 um
leaks little into the replica} 440 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 250 190 0 1 {name=l1 lab=t4b}
C {lab_pin.sym} 520 190 0 1 {name=l2 lab=t0b}
C {lab_pin.sym} 250 530 0 1 {name=l3 lab=t1b}
C {lab_pin.sym} 520 530 0 1 {name=l4 lab=t2b}
C {lab_pin.sym} 250 870 0 1 {name=l5 lab=t3b}
C {lab_pin.sym} 520 870 0 1 {name=l6 lab=pdb}
C {lab_pin.sym} 830 50 0 0 {name=l7 lab=t4b}
C {lab_pin.sym} 660 240 0 0 {name=l8 lab=t4b}
C {lab_pin.sym} 830 140 0 0 {name=l9 lab=t0b}
C {lab_pin.sym} 830 240 0 0 {name=l10 lab=t0b}
C {lab_pin.sym} 870 140 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 870 95 0 1 {name=l12 lab=gp0m}
C {lab_pin.sym} 940 190 0 1 {name=l13 lab=gp0}
C {lab_pin.sym} 1180 50 0 0 {name=l14 lab=t4b}
C {lab_pin.sym} 1010 240 0 0 {name=l15 lab=t4b}
C {lab_pin.sym} 1180 140 0 0 {name=l16 lab=t1b}
C {lab_pin.sym} 1180 240 0 0 {name=l17 lab=t1b}
C {lab_pin.sym} 1220 140 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 1220 95 0 1 {name=l19 lab=gp1m}
C {lab_pin.sym} 1290 190 0 1 {name=l20 lab=gp1}
C {lab_pin.sym} 1530 50 0 0 {name=l21 lab=t4b}
C {lab_pin.sym} 1360 240 0 0 {name=l22 lab=t4b}
C {lab_pin.sym} 1530 140 0 0 {name=l23 lab=t2b}
C {lab_pin.sym} 1530 240 0 0 {name=l24 lab=t2b}
C {lab_pin.sym} 1570 140 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1570 95 0 1 {name=l26 lab=gp2m}
C {lab_pin.sym} 1640 190 0 1 {name=l27 lab=gp2}
C {lab_pin.sym} 1880 50 0 0 {name=l28 lab=t4b}
C {lab_pin.sym} 1710 240 0 0 {name=l29 lab=t4b}
C {lab_pin.sym} 1880 140 0 0 {name=l30 lab=t3b}
C {lab_pin.sym} 1880 240 0 0 {name=l31 lab=t3b}
C {lab_pin.sym} 1920 140 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 1920 95 0 1 {name=l33 lab=gp3m}
C {lab_pin.sym} 1990 190 0 1 {name=l34 lab=gp3}
C {lab_pin.sym} 830 390 0 0 {name=l35 lab=t4}
C {lab_pin.sym} 660 580 0 0 {name=l36 lab=t4}
C {lab_pin.sym} 830 480 0 0 {name=l37 lab=t0}
C {lab_pin.sym} 830 580 0 0 {name=l38 lab=t0}
C {lab_pin.sym} 870 480 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 870 435 0 1 {name=l40 lab=gn0m}
C {lab_pin.sym} 940 530 0 1 {name=l41 lab=gn0}
C {lab_pin.sym} 1180 390 0 0 {name=l42 lab=t4}
C {lab_pin.sym} 1010 580 0 0 {name=l43 lab=t4}
C {lab_pin.sym} 1180 480 0 0 {name=l44 lab=t1}
C {lab_pin.sym} 1180 580 0 0 {name=l45 lab=t1}
C {lab_pin.sym} 1220 480 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 1220 435 0 1 {name=l47 lab=gn1m}
C {lab_pin.sym} 1290 530 0 1 {name=l48 lab=gn1}
C {lab_pin.sym} 1530 390 0 0 {name=l49 lab=t4}
C {lab_pin.sym} 1360 580 0 0 {name=l50 lab=t4}
C {lab_pin.sym} 1530 480 0 0 {name=l51 lab=t2}
C {lab_pin.sym} 1530 580 0 0 {name=l52 lab=t2}
C {lab_pin.sym} 1570 480 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1570 435 0 1 {name=l54 lab=gn2m}
C {lab_pin.sym} 1640 530 0 1 {name=l55 lab=gn2}
C {lab_pin.sym} 1880 390 0 0 {name=l56 lab=t4}
C {lab_pin.sym} 1710 580 0 0 {name=l57 lab=t4}
C {lab_pin.sym} 1880 480 0 0 {name=l58 lab=t3}
C {lab_pin.sym} 1880 580 0 0 {name=l59 lab=t3}
C {lab_pin.sym} 1920 480 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 1920 435 0 1 {name=l61 lab=gn3m}
C {lab_pin.sym} 1990 530 0 1 {name=l62 lab=gn3}
C {lab_pin.sym} 830 730 0 0 {name=l63 lab=gp0}
C {lab_pin.sym} 660 920 0 0 {name=l64 lab=gp0}
C {lab_pin.sym} 830 820 0 0 {name=l65 lab=gn0}
C {lab_pin.sym} 830 920 0 0 {name=l66 lab=gn0}
C {lab_pin.sym} 870 820 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 870 775 0 1 {name=l68 lab=gd0m}
C {lab_pin.sym} 940 870 0 1 {name=l69 lab=gd0}
C {lab_pin.sym} 1180 730 0 0 {name=l70 lab=gp1}
C {lab_pin.sym} 1010 920 0 0 {name=l71 lab=gp1}
C {lab_pin.sym} 1180 820 0 0 {name=l72 lab=gn1}
C {lab_pin.sym} 1180 920 0 0 {name=l73 lab=gn1}
C {lab_pin.sym} 1220 820 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 1220 775 0 1 {name=l75 lab=gd1m}
C {lab_pin.sym} 1290 870 0 1 {name=l76 lab=gd1}
C {lab_pin.sym} 1530 730 0 0 {name=l77 lab=gp2}
C {lab_pin.sym} 1360 920 0 0 {name=l78 lab=gp2}
C {lab_pin.sym} 1530 820 0 0 {name=l79 lab=gn2}
C {lab_pin.sym} 1530 920 0 0 {name=l80 lab=gn2}
C {lab_pin.sym} 1570 820 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 1570 775 0 1 {name=l82 lab=gd2m}
C {lab_pin.sym} 1640 870 0 1 {name=l83 lab=gd2}
C {lab_pin.sym} 1880 730 0 0 {name=l84 lab=gp3}
C {lab_pin.sym} 1710 920 0 0 {name=l85 lab=gp3}
C {lab_pin.sym} 1880 820 0 0 {name=l86 lab=gn3}
C {lab_pin.sym} 1880 920 0 0 {name=l87 lab=gn3}
C {lab_pin.sym} 1920 820 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 1920 775 0 1 {name=l89 lab=gd3m}
C {lab_pin.sym} 1990 870 0 1 {name=l90 lab=gd3}
C {lab_pin.sym} 100 1210 0 0 {name=l91 lab=r}
C {lab_pin.sym} 230 1160 0 0 {name=l92 lab=pdb}
C {lab_pin.sym} 270 1160 0 1 {name=l93 lab=vssa}
C {lab_pin.sym} 600 1220 0 1 {name=l94 lab=vssa}
C {lab_pin.sym} 400 2080 0 0 {name=l95 lab=x}
C {lab_pin.sym} 480 1290 0 0 {name=l96 lab=vdda}
C {lab_pin.sym} 490 1380 0 0 {name=l97 lab=pdb}
C {lab_pin.sym} 530 1430 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 680 1520 0 0 {name=l99 lab=pdb}
C {lab_pin.sym} 720 1520 0 1 {name=l100 lab=vssa}
C {lab_pin.sym} 720 1700 0 1 {name=l101 lab=ub}
C {lab_pin.sym} 900 1910 0 1 {name=l102 lab=vssa}
C {lab_pin.sym} 860 1960 0 0 {name=l103 lab=y}
C {lab_pin.sym} 900 1990 0 1 {name=l104 lab=z}
C {lab_pin.sym} 1080 1450 0 0 {name=l105 lab=dump}
C {lab_pin.sym} 2130 1380 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 1040 1510 0 0 {name=l107 lab=gd0}
C {lab_pin.sym} 1040 1640 0 0 {name=l108 lab=gn0}
C {lab_pin.sym} 1040 1770 0 0 {name=l109 lab=gp0}
C {lab_pin.sym} 1080 1510 0 1 {name=l110 lab=vssa}
C {lab_pin.sym} 1080 1640 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 1080 1770 0 1 {name=l112 lab=vssa}
C {lab_pin.sym} 1080 1910 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 1210 1560 0 1 {name=l114 lab=k0}
C {lab_pin.sym} 1080 1980 0 1 {name=l115 lab=u0}
C {lab_pin.sym} 1260 1510 0 0 {name=l116 lab=gd1}
C {lab_pin.sym} 1260 1640 0 0 {name=l117 lab=gn1}
C {lab_pin.sym} 1260 1770 0 0 {name=l118 lab=gp1}
C {lab_pin.sym} 1300 1510 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 1300 1640 0 1 {name=l120 lab=vssa}
C {lab_pin.sym} 1300 1770 0 1 {name=l121 lab=vssa}
C {lab_pin.sym} 1300 1910 0 1 {name=l122 lab=vssa}
C {lab_pin.sym} 1430 1560 0 1 {name=l123 lab=k1}
C {lab_pin.sym} 1300 1980 0 1 {name=l124 lab=u1}
C {lab_pin.sym} 1480 1510 0 0 {name=l125 lab=gd2}
C {lab_pin.sym} 1480 1640 0 0 {name=l126 lab=gn2}
C {lab_pin.sym} 1480 1770 0 0 {name=l127 lab=gp2}
C {lab_pin.sym} 1520 1510 0 1 {name=l128 lab=vssa}
C {lab_pin.sym} 1520 1640 0 1 {name=l129 lab=vssa}
C {lab_pin.sym} 1520 1770 0 1 {name=l130 lab=vssa}
C {lab_pin.sym} 1520 1910 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 1650 1560 0 1 {name=l132 lab=k2}
C {lab_pin.sym} 1520 1980 0 1 {name=l133 lab=u2}
C {lab_pin.sym} 1700 1510 0 0 {name=l134 lab=gd3}
C {lab_pin.sym} 1700 1640 0 0 {name=l135 lab=gn3}
C {lab_pin.sym} 1700 1770 0 0 {name=l136 lab=gp3}
C {lab_pin.sym} 1740 1510 0 1 {name=l137 lab=vssa}
C {lab_pin.sym} 1740 1640 0 1 {name=l138 lab=vssa}
C {lab_pin.sym} 1740 1770 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 1740 1910 0 1 {name=l140 lab=vssa}
C {lab_pin.sym} 1870 1560 0 1 {name=l141 lab=k3}
C {lab_pin.sym} 1740 1980 0 1 {name=l142 lab=u3}
C {lab_pin.sym} 1920 1510 0 0 {name=l143 lab=t4}
C {lab_pin.sym} 1920 1640 0 0 {name=l144 lab=t4b}
C {lab_pin.sym} 1960 1510 0 1 {name=l145 lab=vssa}
C {lab_pin.sym} 1960 1640 0 1 {name=l146 lab=vssa}
C {lab_pin.sym} 1960 1910 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 1960 1820 0 1 {name=l148 lab=vssa}
C {lab_pin.sym} 2090 1560 0 1 {name=l149 lab=kx}
C {lab_pin.sym} 1960 1980 0 1 {name=l150 lab=ux}
C {ipin.sym} 90 190 0 0 {name=p1 lab=t4}
C {ipin.sym} 90 870 0 0 {name=p2 lab=t3}
C {ipin.sym} 360 530 0 0 {name=p3 lab=t2}
C {ipin.sym} 90 530 0 0 {name=p4 lab=t1}
C {ipin.sym} 360 190 0 0 {name=p5 lab=t0}
C {iopin.sym} 2300 1710 0 0 {name=p6 lab=outp}
C {iopin.sym} 2300 1580 0 0 {name=p7 lab=outn}
C {ipin.sym} 360 870 0 0 {name=p8 lab=pd}
C {iopin.sym} 40 1020 0 1 {name=p9 lab=vref}
C {iopin.sym} -20 0 0 1 {name=p10 lab=vdda}
C {iopin.sym} 40 2120 0 1 {name=p11 lab=vssa}
