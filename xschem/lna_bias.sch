v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=en}
C {opin.sym} 40 -360 0 0 {name=p2 lab=vbn}
C {opin.sym} 40 -320 0 0 {name=p3 lab=vbmix}
C {iopin.sym} 40 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 -240 0 0 {name=p5 lab=vss}
T {LNA and integrator bias} 40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R4 w=0.5u l=116u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=en}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=endly}
T {enable delay, 60 kohm} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l3 lab=endly}
C {lab_pin.sym} 720 30 0 0 {name=l4 lab=vss}
T {with about 100 fF, hold closes about 4 ns late} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 1160 30 0 0 {name=l6 lab=holdb}
C {lab_pin.sym} 1120 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 1160 0 0 0 {name=l8 lab=vdd}
T {hold NAND} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l10 lab=holdb}
C {lab_pin.sym} 1540 0 0 0 {name=l11 lab=endly}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=holdb}
C {lab_pin.sym} 2000 30 0 0 {name=l14 lab=hn}
C {lab_pin.sym} 1960 0 0 0 {name=l15 lab=en}
C {lab_pin.sym} 2000 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=hn}
C {lab_pin.sym} 2420 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l19 lab=endly}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M27 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 330 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 280 300 0 0 {name=l23 lab=holdb}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vdd}
T {hold driver, opens the holds within 100 ps} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M28 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 740 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l27 lab=holdb}
C {lab_pin.sym} 740 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1160 330 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 1120 300 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1160 300 0 0 {name=l32 lab=vdd}
T {bias NOR, keeps the mirror on past the hold} 1080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l33 lab=bn}
C {lab_pin.sym} 1580 330 0 0 {name=l34 lab=biasb}
C {lab_pin.sym} 1540 300 0 0 {name=l35 lab=endly}
C {lab_pin.sym} 1580 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l37 lab=biasb}
C {lab_pin.sym} 2000 330 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1960 300 0 0 {name=l39 lab=en}
C {lab_pin.sym} 2000 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l41 lab=biasb}
C {lab_pin.sym} 2420 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l43 lab=endly}
C {lab_pin.sym} 2420 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l46 lab=biason}
C {lab_pin.sym} 280 600 0 0 {name=l47 lab=biasb}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l49 lab=biason}
C {lab_pin.sym} 740 630 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 700 600 0 0 {name=l51 lab=biasb}
C {lab_pin.sym} 740 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1160 630 0 0 {name=l54 lab=feed}
C {lab_pin.sym} 1120 600 0 0 {name=l55 lab=biasb}
C {lab_pin.sym} 1160 600 0 0 {name=l56 lab=vdd}
T {reference switch} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=R1 w=0.5u l=70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l57 lab=feed}
C {lab_pin.sym} 1560 630 0 0 {name=l58 lab=pka}
T {reference feed, 36 kohm, 12 uA} 1500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 600 0 0 {name=R2 w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 570 0 0 {name=l59 lab=pka}
C {lab_pin.sym} 1980 630 0 0 {name=l60 lab=pkb}
T {peaking resistor, 1.8 kohm, drop near n UT} 1920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l61 lab=pkb}
C {lab_pin.sym} 2420 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2380 600 0 0 {name=l63 lab=pka}
C {lab_pin.sym} 2420 600 0 0 {name=l64 lab=vss}
T {peaking pair in weak inversion} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M7 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l65 lab=pmir}
C {lab_pin.sym} 320 930 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 280 900 0 0 {name=l67 lab=pkb}
C {lab_pin.sym} 320 900 0 0 {name=l68 lab=vss}
T {output near 9 uA, UT over R} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=M8 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 740 930 0 0 {name=l70 lab=pmir}
C {lab_pin.sym} 700 900 0 0 {name=l71 lab=pmir}
C {lab_pin.sym} 740 900 0 0 {name=l72 lab=vdd}
T {mirror input, one unit} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 900 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1160 930 0 0 {name=l74 lab=pmir}
C {lab_pin.sym} 1120 900 0 0 {name=l75 lab=biason}
C {lab_pin.sym} 1160 900 0 0 {name=l76 lab=vdd}
T {holds the mirror off} 1080 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=M17 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2420 930 0 0 {name=l86 lab=stack}
C {lab_pin.sym} 2380 900 0 0 {name=l87 lab=pmir}
C {lab_pin.sym} 2420 900 0 0 {name=l88 lab=vdd}
T {feeds the VGS stack} 2340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l89 lab=stack}
C {lab_pin.sym} 320 1230 0 0 {name=l90 lab=stackmid}
C {lab_pin.sym} 280 1200 0 0 {name=l91 lab=stack}
C {lab_pin.sym} 320 1200 0 0 {name=l92 lab=vss}
T {VGS stack, two diodes} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l93 lab=stackmid}
C {lab_pin.sym} 740 1230 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 700 1200 0 0 {name=l95 lab=stackmid}
C {lab_pin.sym} 740 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1200 0 0 {name=M20 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l97 lab=pmn}
C {lab_pin.sym} 1160 1230 0 0 {name=l98 lab=follow}
C {lab_pin.sym} 1120 1200 0 0 {name=l99 lab=stack}
C {lab_pin.sym} 1160 1200 0 0 {name=l100 lab=vss}
T {follower, same density as the stack} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=R3 w=0.5u l=39u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l101 lab=follow}
C {lab_pin.sym} 1560 1230 0 0 {name=l102 lab=vss}
T {one VGS across 20 kohm, flat over corners} 1500 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1200 0 0 {name=M21 l=0.26u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2000 1230 0 0 {name=l104 lab=pmn}
C {lab_pin.sym} 1960 1200 0 0 {name=l105 lab=pmn}
C {lab_pin.sym} 2000 1200 0 0 {name=l106 lab=vdd}
T {mirror input, short L to settle fast} 1920 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2420 1230 0 0 {name=l108 lab=pmn}
C {lab_pin.sym} 2380 1200 0 0 {name=l109 lab=biason}
C {lab_pin.sym} 2420 1200 0 0 {name=l110 lab=vdd}
T {holds the mirror off} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=M10 l=0.26u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 320 1530 0 0 {name=l112 lab=nd}
C {lab_pin.sym} 280 1500 0 0 {name=l113 lab=pmn}
C {lab_pin.sym} 320 1500 0 0 {name=l114 lab=vdd}
T {5 times the follower current, source at the rail} 240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=M31 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l115 lab=nd}
C {lab_pin.sym} 740 1530 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 700 1500 0 0 {name=l117 lab=holdt}
C {lab_pin.sym} 740 1500 0 0 {name=l118 lab=vdd}
T {steers the mirror into vbn while the hold is closed} 660 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1500 0 0 {name=M12 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1470 0 0 {name=l119 lab=vbn}
C {lab_pin.sym} 1160 1530 0 0 {name=l120 lab=nfoot}
C {lab_pin.sym} 1120 1500 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 1160 1500 0 0 {name=l122 lab=vss}
T {LNA input replica, 1/10 of a side} 1080 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=M13 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 0 {name=l123 lab=nfoot}
C {lab_pin.sym} 1580 1530 0 0 {name=l124 lab=nmid}
C {lab_pin.sym} 1540 1500 0 0 {name=l125 lab=hold}
C {lab_pin.sym} 1580 1500 0 0 {name=l126 lab=vss}
T {hold switch at the foot, two in series, about 10 ohm} 1500 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 1500 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 1470 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 1980 1530 0 0 {name=l128 lab=vss}
T {vbn hold, about 2 pF} 1920 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1800 0 0 {name=C2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l137 lab=vbmix}
C {lab_pin.sym} 720 1830 0 0 {name=l138 lab=vss}
T {vbmix decoupling, about 8 pF} 660 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1800 0 0 {name=C41 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 0 {name=l139 lab=endly}
C {lab_pin.sym} 1140 1830 0 0 {name=l140 lab=vss}
T {wire estimate, 2 fF} 1080 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1800 0 0 {name=C42 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l141 lab=holdb}
C {lab_pin.sym} 1560 1830 0 0 {name=l142 lab=vss}
T {wire estimate, 2 fF} 1500 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 1800 0 0 {name=C43 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 1770 0 0 {name=l143 lab=hold}
C {lab_pin.sym} 1980 1830 0 0 {name=l144 lab=vss}
T {wire estimate, 3 fF} 1920 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1800 0 0 {name=C44 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l145 lab=bn}
C {lab_pin.sym} 2400 1830 0 0 {name=l146 lab=vss}
T {wire estimate, 1 fF} 2340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2100 0 0 {name=C45 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 2070 0 0 {name=l147 lab=biasb}
C {lab_pin.sym} 300 2130 0 0 {name=l148 lab=vss}
T {wire estimate, 3 fF} 240 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2100 0 0 {name=C46 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l149 lab=biason}
C {lab_pin.sym} 720 2130 0 0 {name=l150 lab=vss}
T {wire estimate, 3 fF} 660 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 2100 0 0 {name=C47 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 2070 0 0 {name=l151 lab=feed}
C {lab_pin.sym} 1140 2130 0 0 {name=l152 lab=vss}
T {wire estimate, 2 fF} 1080 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2100 0 0 {name=C48 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 2070 0 0 {name=l153 lab=pka}
C {lab_pin.sym} 1560 2130 0 0 {name=l154 lab=vss}
T {wire estimate, 3 fF} 1500 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 2100 0 0 {name=C49 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 2070 0 0 {name=l155 lab=pkb}
C {lab_pin.sym} 1980 2130 0 0 {name=l156 lab=vss}
T {wire estimate, 3 fF} 1920 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=C50 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l157 lab=pmir}
C {lab_pin.sym} 2400 2130 0 0 {name=l158 lab=vss}
T {wire estimate, 5 fF} 2340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=C51 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l159 lab=nd}
C {lab_pin.sym} 300 2430 0 0 {name=l160 lab=vss}
T {wire estimate, 3 fF} 240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2400 0 0 {name=C52 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l161 lab=nfoot}
C {lab_pin.sym} 720 2430 0 0 {name=l162 lab=vss}
T {wire estimate, 3 fF} 660 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 2400 0 0 {name=C55 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1980 2370 0 0 {name=l167 lab=vbn}
C {lab_pin.sym} 1980 2430 0 0 {name=l168 lab=vss}
T {wire estimate, 20 fF} 1920 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2400 0 0 {name=C56 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l169 lab=vbmix}
C {lab_pin.sym} 2400 2430 0 0 {name=l170 lab=vss}
T {wire estimate, 20 fF} 2340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2700 0 0 {name=C57 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 2670 0 0 {name=l171 lab=stack}
C {lab_pin.sym} 300 2730 0 0 {name=l172 lab=vss}
T {wire estimate, 3 fF} 240 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2700 0 0 {name=C58 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 2670 0 0 {name=l173 lab=stackmid}
C {lab_pin.sym} 720 2730 0 0 {name=l174 lab=vss}
T {wire estimate, 2 fF} 660 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 2700 0 0 {name=C59 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 2670 0 0 {name=l175 lab=follow}
C {lab_pin.sym} 1140 2730 0 0 {name=l176 lab=vss}
T {wire estimate, 3 fF} 1080 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2700 0 0 {name=C60 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 2670 0 0 {name=l177 lab=pmn}
C {lab_pin.sym} 1560 2730 0 0 {name=l178 lab=vss}
T {wire estimate, 5 fF} 1500 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 2700 0 0 {name=C61 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1980 2670 0 0 {name=l179 lab=hn}
C {lab_pin.sym} 1980 2730 0 0 {name=l180 lab=vss}
T {wire estimate, 1 fF} 1920 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=M33 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l181 lab=nd}
C {lab_pin.sym} 320 3030 0 0 {name=l182 lab=ddump}
C {lab_pin.sym} 280 3000 0 0 {name=l183 lab=holdd}
C {lab_pin.sym} 320 3000 0 0 {name=l184 lab=vdd}
T {steers the mirror into the dump while the hold is open; turns off only after M31 is on} 240 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3000 0 0 {name=M34 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2970 0 0 {name=l185 lab=ddump}
C {lab_pin.sym} 740 3030 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 700 3000 0 0 {name=l187 lab=ddump}
C {lab_pin.sym} 740 3000 0 0 {name=l188 lab=vss}
T {dump, a copy of the replica, so nd stays put when the current is steered} 660 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3000 0 0 {name=M35 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1160 3030 0 0 {name=l190 lab=holdt}
C {lab_pin.sym} 1120 3000 0 0 {name=l191 lab=hold}
C {lab_pin.sym} 1160 3000 0 0 {name=l192 lab=vdd}
T {sharp complement of hold} 1080 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=M36 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 0 {name=l193 lab=holdt}
C {lab_pin.sym} 1580 3030 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1540 3000 0 0 {name=l195 lab=hold}
C {lab_pin.sym} 1580 3000 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 3000 0 0 {name=M37 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 0 {name=l197 lab=nmid}
C {lab_pin.sym} 2000 3030 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1960 3000 0 0 {name=l199 lab=hold}
C {lab_pin.sym} 2000 3000 0 0 {name=l200 lab=vss}
T {lower half of the foot switch} 1920 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2420 3030 0 0 {name=l202 lab=nmid}
C {lab_pin.sym} 2380 3000 0 0 {name=l203 lab=holdt}
C {lab_pin.sym} 2420 3000 0 0 {name=l204 lab=vss}
T {lifts nmid while off: one 20 um foot leaked 18 nA from vbn at fast, 3 mV in 1 us} 2340 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3300 0 0 {name=M39 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3270 0 0 {name=l205 lab=nfoot}
C {lab_pin.sym} 320 3330 0 0 {name=l206 lab=nfoot}
C {lab_pin.sym} 280 3300 0 0 {name=l207 lab=holdt}
C {lab_pin.sym} 320 3300 0 0 {name=l208 lab=vss}
T {dummy: takes back the charge the opening foot switch leaves on nfoot, which the replica would pull from vbn} 240 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 3300 0 0 {name=C62 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 3270 0 0 {name=l209 lab=ddump}
C {lab_pin.sym} 720 3330 0 0 {name=l210 lab=vss}
T {wire estimate, 2 fF} 660 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 3300 0 0 {name=C63 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 3270 0 0 {name=l211 lab=holdt}
C {lab_pin.sym} 1140 3330 0 0 {name=l212 lab=vss}
T {wire estimate, 3 fF} 1080 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3300 0 0 {name=C64 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 3270 0 0 {name=l213 lab=nmid}
C {lab_pin.sym} 1560 3330 0 0 {name=l214 lab=vss}
T {wire estimate, 3 fF} 1500 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 3900 0 0 {name=R10 w=0.5u l=64u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3870 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 300 3930 0 0 {name=l382 lab=csrc1}
T {matched sources, about 0.12 V, the replica drop} 240 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 3900 0 0 {name=R11 w=0.5u l=64u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3870 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 720 3930 0 0 {name=l384 lab=csrc2}
C {sg13g2_pr/rhigh.sym} 1140 3900 0 0 {name=R12 w=0.5u l=64u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 3870 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 1140 3930 0 0 {name=l386 lab=csrc3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3900 0 0 {name=M40 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3870 0 0 {name=l387 lab=csrc1}
C {lab_pin.sym} 1580 3930 0 0 {name=l388 lab=cgate}
C {lab_pin.sym} 1540 3900 0 0 {name=l389 lab=cgate}
C {lab_pin.sym} 1580 3900 0 0 {name=l390 lab=vdd}
T {always-on core mirror, long for matching} 1500 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 3900 0 0 {name=M41 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 3870 0 0 {name=l391 lab=csrc2}
C {lab_pin.sym} 2000 3930 0 0 {name=l392 lab=cdiode}
C {lab_pin.sym} 1960 3900 0 0 {name=l393 lab=cgate}
C {lab_pin.sym} 2000 3900 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3900 0 0 {name=M42 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3870 0 0 {name=l395 lab=csrc3}
C {lab_pin.sym} 2420 3930 0 0 {name=l396 lab=cbias}
C {lab_pin.sym} 2380 3900 0 0 {name=l397 lab=cgate}
C {lab_pin.sym} 2420 3900 0 0 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4200 0 0 {name=M43 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4170 0 0 {name=l399 lab=cdiode}
C {lab_pin.sym} 320 4230 0 0 {name=l400 lab=vss}
C {lab_pin.sym} 280 4200 0 0 {name=l401 lab=cdiode}
C {lab_pin.sym} 320 4200 0 0 {name=l402 lab=vss}
T {unit diode, its inversion level sets the temperature slope} 240 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4200 0 0 {name=M44 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4170 0 0 {name=l403 lab=ccasc}
C {lab_pin.sym} 740 4230 0 0 {name=l404 lab=cdeg}
C {lab_pin.sym} 700 4200 0 0 {name=l405 lab=cdiode}
C {lab_pin.sym} 740 4200 0 0 {name=l406 lab=vss}
T {eight units, same finger width} 660 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 4200 0 0 {name=M45 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4170 0 0 {name=l407 lab=cgate}
C {lab_pin.sym} 1160 4230 0 0 {name=l408 lab=ccasc}
C {lab_pin.sym} 1120 4200 0 0 {name=l409 lab=cbias}
C {lab_pin.sym} 1160 4200 0 0 {name=l410 lab=vss}
T {cascode, keeps vdd off M44} 1080 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4200 0 0 {name=M46 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4170 0 0 {name=l411 lab=cdeg}
C {lab_pin.sym} 1580 4230 0 0 {name=l412 lab=vss}
C {lab_pin.sym} 1540 4200 0 0 {name=l413 lab=cbias}
C {lab_pin.sym} 1580 4200 0 0 {name=l414 lab=vss}
T {triode resistor, 0.6 uA set by transistors alone} 1500 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 4200 0 0 {name=M47 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 4170 0 0 {name=l415 lab=cbias}
C {lab_pin.sym} 2000 4230 0 0 {name=l416 lab=vss}
C {lab_pin.sym} 1960 4200 0 0 {name=l417 lab=cbias}
C {lab_pin.sym} 2000 4200 0 0 {name=l418 lab=vss}
T {gate of M46, in strong inversion} 1920 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4200 0 0 {name=M48 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 4170 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 2420 4230 0 0 {name=l420 lab=start}
C {lab_pin.sym} 2380 4200 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 2420 4200 0 0 {name=l422 lab=vdd}
T {start-up pull-up, about 50 nA} 2340 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4500 0 0 {name=M49 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4470 0 0 {name=l423 lab=start}
C {lab_pin.sym} 320 4530 0 0 {name=l424 lab=vss}
C {lab_pin.sym} 280 4500 0 0 {name=l425 lab=cbias}
C {lab_pin.sym} 320 4500 0 0 {name=l426 lab=vss}
T {pulls start low once the core runs} 240 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4500 0 0 {name=M50 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4470 0 0 {name=l427 lab=cgate}
C {lab_pin.sym} 740 4530 0 0 {name=l428 lab=vss}
C {lab_pin.sym} 700 4500 0 0 {name=l429 lab=start}
C {lab_pin.sym} 740 4500 0 0 {name=l430 lab=vss}
T {start-up kick into the mirror} 660 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 4500 0 0 {name=R13 w=0.5u l=13.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 4470 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1140 4530 0 0 {name=l432 lab=rtop}
T {replica feed, same drop as R10 at 4.7 times its current} 1080 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4500 0 0 {name=M51 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4470 0 0 {name=l433 lab=rtop}
C {lab_pin.sym} 1580 4530 0 0 {name=l434 lab=vbmix}
C {lab_pin.sym} 1540 4500 0 0 {name=l435 lab=cgate}
C {lab_pin.sym} 1580 4500 0 0 {name=l436 lab=vdd}
T {holds rtop at csrc1, feeds vbmix what the replica leaves} 1500 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 4500 0 0 {name=M52 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 4470 0 0 {name=l437 lab=rtop}
C {lab_pin.sym} 2000 4530 0 0 {name=l438 lab=rfoot}
C {lab_pin.sym} 1960 4500 0 0 {name=l439 lab=vbmix}
C {lab_pin.sym} 2000 4500 0 0 {name=l440 lab=vss}
T {discharge replica, a third of a side, drain near vdd} 1920 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4500 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 4470 0 0 {name=l441 lab=rfoot}
C {lab_pin.sym} 2420 4530 0 0 {name=l442 lab=vss}
C {lab_pin.sym} 2380 4500 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 2420 4500 0 0 {name=l444 lab=vss}
T {template switch replica, on} 2340 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4800 0 0 {name=M54 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4770 0 0 {name=l445 lab=vbmix}
C {lab_pin.sym} 320 4830 0 0 {name=l446 lab=vss}
C {lab_pin.sym} 280 4800 0 0 {name=l447 lab=cdiode}
C {lab_pin.sym} 320 4800 0 0 {name=l448 lab=vss}
T {draws one core current from vbmix} 240 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 4800 0 0 {name=C5 model=cap_cmim w=6.0u l=6.0u m=1 spiceprefix=X}
C {lab_pin.sym} 720 4770 0 0 {name=l449 lab=biason}
C {lab_pin.sym} 720 4830 0 0 {name=l450 lab=vbmix}
T {about 55 fF from the rising biason: cancels the charge that the LNA outputs, falling from vdd by about 0.4 V at enable, pull from vbmix through the correlator's input capacitors} 660 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 4800 0 0 {name=C82 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 4770 0 0 {name=l451 lab=csrc1}
C {lab_pin.sym} 1140 4830 0 0 {name=l452 lab=vss}
T {wire estimate, 2 fF} 1080 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 4800 0 0 {name=C83 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 4770 0 0 {name=l453 lab=csrc2}
C {lab_pin.sym} 1560 4830 0 0 {name=l454 lab=vss}
T {wire estimate, 2 fF} 1500 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 4800 0 0 {name=C84 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1980 4770 0 0 {name=l455 lab=csrc3}
C {lab_pin.sym} 1980 4830 0 0 {name=l456 lab=vss}
T {wire estimate, 2 fF} 1920 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 4800 0 0 {name=C85 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 4770 0 0 {name=l457 lab=cgate}
C {lab_pin.sym} 2400 4830 0 0 {name=l458 lab=vss}
T {wire estimate, 5 fF} 2340 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 5100 0 0 {name=C86 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 5070 0 0 {name=l459 lab=cdiode}
C {lab_pin.sym} 300 5130 0 0 {name=l460 lab=vss}
T {wire estimate, 3 fF} 240 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 5100 0 0 {name=C87 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 5070 0 0 {name=l461 lab=cbias}
C {lab_pin.sym} 720 5130 0 0 {name=l462 lab=vss}
T {wire estimate, 3 fF} 660 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 5100 0 0 {name=C88 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 5070 0 0 {name=l463 lab=ccasc}
C {lab_pin.sym} 1140 5130 0 0 {name=l464 lab=vss}
T {wire estimate, 3 fF} 1080 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 5100 0 0 {name=C89 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 5070 0 0 {name=l465 lab=cdeg}
C {lab_pin.sym} 1560 5130 0 0 {name=l466 lab=vss}
T {wire estimate, 3 fF} 1500 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 5100 0 0 {name=C90 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1980 5070 0 0 {name=l467 lab=start}
C {lab_pin.sym} 1980 5130 0 0 {name=l468 lab=vss}
T {wire estimate, 1 fF} 1920 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 5100 0 0 {name=C91 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 5070 0 0 {name=l469 lab=rtop}
C {lab_pin.sym} 2400 5130 0 0 {name=l470 lab=vss}
T {wire estimate, 3 fF} 2340 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 5400 0 0 {name=C92 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 5370 0 0 {name=l471 lab=rfoot}
C {lab_pin.sym} 300 5430 0 0 {name=l472 lab=vss}
T {wire estimate, 2 fF} 240 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 5700 0 0 {name=M55 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 5670 0 0 {name=l481 lab=vdd}
C {lab_pin.sym} 740 5730 0 0 {name=l482 lab=holdd}
C {lab_pin.sym} 700 5700 0 0 {name=l483 lab=holdt}
C {lab_pin.sym} 740 5700 0 0 {name=l484 lab=vdd}
T {hold delayed by two gates: the dump switch M33 opens after M31 closes, so the mirror is never left without a path; with both off, nd rose 0.4 V and kicked vbn by 5 mV} 660 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 5700 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 5670 0 0 {name=l485 lab=holdd}
C {lab_pin.sym} 1160 5730 0 0 {name=l486 lab=vss}
C {lab_pin.sym} 1120 5700 0 0 {name=l487 lab=holdt}
C {lab_pin.sym} 1160 5700 0 0 {name=l488 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 5700 0 0 {name=C93 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 5670 0 0 {name=l489 lab=holdd}
C {lab_pin.sym} 1560 5730 0 0 {name=l490 lab=vss}
T {wire estimate, 2 fF} 1500 5750 0 0 0.2 0.2 {}
T {R11: same as R10, so M41 sees the same source drop} 660 3950 0 0 0.2 0.2 {}
T {R12: same as R10, for M42} 1080 3950 0 0 0.2 0.2 {}
T {M41: copy of M40 into the unit diode M43} 1920 3950 0 0 0.2 0.2 {}
T {M42: copy of M40 into M47, which sets the gate of M46} 2340 3950 0 0 0.2 0.2 {}
T {M56: 4 um / 2 um like M55, half the holdt inverter; M33 only has to open after M31, so it may be slower} 1080 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 6000 0 0 {name=R14 w=0.5u l=950u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 5970 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 300 6030 0 0 {name=l492 lab=vbn}
T {keeper feed, about 480 kohm, 1.4 uA at tt: the keeper current follows the LNA current over supply and passives} 240 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 6000 0 0 {name=M63 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 5970 0 0 {name=l493 lab=kleg}
C {lab_pin.sym} 740 6030 0 0 {name=l494 lab=vbn}
C {lab_pin.sym} 700 6000 0 0 {name=l495 lab=cgate}
C {lab_pin.sym} 740 6000 0 0 {name=l496 lab=vdd}
T {keeper feed, two core currents: a share that does not follow vdd, so the feed has the supply slope of the LNA current} 660 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 6000 0 0 {name=R15 w=0.5u l=64u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1140 5970 0 0 {name=l497 lab=vdd}
C {lab_pin.sym} 1140 6030 0 0 {name=l498 lab=kleg}
T {two of R10, so each half of M63 copies M40} 1080 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 6000 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5970 0 0 {name=l499 lab=vbn}
C {lab_pin.sym} 1580 6030 0 0 {name=l500 lab=kst1}
C {lab_pin.sym} 1540 6000 0 0 {name=l501 lab=vbn}
C {lab_pin.sym} 1580 6000 0 0 {name=l502 lab=vss}
T {keeper: five fingers of the replica M12 in series, gates at vbn, 2.5 uA at tt. Holds vbn and the input gates about 5 mV under the mirror level while en is low, whatever the off time, so the en edge kick lands on the settled level. The stack tracks M12 over corners and averages five VT draws, 3.4 mV sigma} 1500 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 6000 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 5970 0 0 {name=l503 lab=kst1}
C {lab_pin.sym} 2000 6030 0 0 {name=l504 lab=kst2}
C {lab_pin.sym} 1960 6000 0 0 {name=l505 lab=vbn}
C {lab_pin.sym} 2000 6000 0 0 {name=l506 lab=vss}
T {keeper finger, a replica finger like M57} 1920 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 6000 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 5970 0 0 {name=l507 lab=kst2}
C {lab_pin.sym} 2420 6030 0 0 {name=l508 lab=kst3}
C {lab_pin.sym} 2380 6000 0 0 {name=l509 lab=vbn}
C {lab_pin.sym} 2420 6000 0 0 {name=l510 lab=vss}
T {keeper finger, a replica finger like M57} 2340 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6300 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 6270 0 0 {name=l511 lab=kst3}
C {lab_pin.sym} 320 6330 0 0 {name=l512 lab=kst4}
C {lab_pin.sym} 280 6300 0 0 {name=l513 lab=vbn}
C {lab_pin.sym} 320 6300 0 0 {name=l514 lab=vss}
T {keeper finger, a replica finger like M57} 240 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 6300 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 6270 0 0 {name=l515 lab=kst4}
C {lab_pin.sym} 740 6330 0 0 {name=l516 lab=vss}
C {lab_pin.sym} 700 6300 0 0 {name=l517 lab=vbn}
C {lab_pin.sym} 740 6300 0 0 {name=l518 lab=vss}
T {keeper finger at the foot, a replica finger like M57} 660 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 6300 0 0 {name=C94 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 6270 0 0 {name=l523 lab=kst1}
C {lab_pin.sym} 1560 6330 0 0 {name=l524 lab=vss}
T {wire estimate, 1 fF} 1500 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 6300 0 0 {name=C95 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1980 6270 0 0 {name=l525 lab=kst2}
C {lab_pin.sym} 1980 6330 0 0 {name=l526 lab=vss}
T {wire estimate, 1 fF} 1920 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 6300 0 0 {name=C96 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 6270 0 0 {name=l527 lab=kst3}
C {lab_pin.sym} 2400 6330 0 0 {name=l528 lab=vss}
T {wire estimate, 1 fF} 2340 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 6600 0 0 {name=C97 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 6570 0 0 {name=l529 lab=kst4}
C {lab_pin.sym} 300 6630 0 0 {name=l530 lab=vss}
T {wire estimate, 1 fF} 240 6650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 6600 0 0 {name=C98 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 6570 0 0 {name=l533 lab=kleg}
C {lab_pin.sym} 1140 6630 0 0 {name=l534 lab=vss}
T {wire estimate, 2 fF} 1080 6650 0 0 0.2 0.2 {}
