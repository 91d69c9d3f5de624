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
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 740 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1160 30 0 0 {name=l10 lab=enbuf}
C {lab_pin.sym} 1120 0 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=enbuf}
C {lab_pin.sym} 1580 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=feed}
C {lab_pin.sym} 1960 0 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 2000 0 0 0 {name=l20 lab=vdd}
T {reference switch} 1920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1 w=0.5u l=140u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 lab=feed}
C {lab_pin.sym} 2400 30 0 0 {name=l22 lab=pka}
T {reference feed, 73 kohm, 12 uA} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R2 w=0.5u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l23 lab=pka}
C {lab_pin.sym} 300 330 0 0 {name=l24 lab=pkb}
T {peaking resistor, 3.6 kohm, drop near n UT} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l25 lab=pkb}
C {lab_pin.sym} 740 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l27 lab=pka}
C {lab_pin.sym} 740 300 0 0 {name=l28 lab=vss}
T {peaking pair in weak inversion} 660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l29 lab=pmir}
C {lab_pin.sym} 1160 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l31 lab=pkb}
C {lab_pin.sym} 1160 300 0 0 {name=l32 lab=vss}
T {output near 9 uA, UT over R} 1080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 330 0 0 {name=l34 lab=pmir}
C {lab_pin.sym} 1540 300 0 0 {name=l35 lab=pmir}
C {lab_pin.sym} 1580 300 0 0 {name=l36 lab=vdd}
T {mirror input, one unit} 1500 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2000 330 0 0 {name=l38 lab=pmir}
C {lab_pin.sym} 1960 300 0 0 {name=l39 lab=en}
C {lab_pin.sym} 2000 300 0 0 {name=l40 lab=vdd}
T {holds the mirror off} 1920 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2420 330 0 0 {name=l42 lab=stack}
C {lab_pin.sym} 2380 300 0 0 {name=l43 lab=pmir}
C {lab_pin.sym} 2420 300 0 0 {name=l44 lab=vdd}
T {feeds the VGS stack} 2340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=stack}
C {lab_pin.sym} 320 630 0 0 {name=l46 lab=stackmid}
C {lab_pin.sym} 280 600 0 0 {name=l47 lab=stack}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=vss}
T {VGS stack, two diodes} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l49 lab=stackmid}
C {lab_pin.sym} 740 630 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 700 600 0 0 {name=l51 lab=stackmid}
C {lab_pin.sym} 740 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 600 0 0 {name=M20 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l53 lab=pmn}
C {lab_pin.sym} 1160 630 0 0 {name=l54 lab=follow}
C {lab_pin.sym} 1120 600 0 0 {name=l55 lab=stack}
C {lab_pin.sym} 1160 600 0 0 {name=l56 lab=vss}
T {follower, same density as the stack} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=R3 w=0.5u l=39u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l57 lab=follow}
C {lab_pin.sym} 1560 630 0 0 {name=l58 lab=vss}
T {one VGS across 20 kohm, flat over corners} 1500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 600 0 0 {name=M21 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2000 630 0 0 {name=l60 lab=pmn}
C {lab_pin.sym} 1960 600 0 0 {name=l61 lab=pmn}
C {lab_pin.sym} 2000 600 0 0 {name=l62 lab=vdd}
T {mirror input} 1920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2420 630 0 0 {name=l64 lab=pmn}
C {lab_pin.sym} 2380 600 0 0 {name=l65 lab=en}
C {lab_pin.sym} 2420 600 0 0 {name=l66 lab=vdd}
T {holds the mirror off} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M10 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 930 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 280 900 0 0 {name=l69 lab=pmn}
C {lab_pin.sym} 320 900 0 0 {name=l70 lab=vdd}
T {5.3 times the follower current} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=M11 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 740 930 0 0 {name=l72 lab=mbias}
C {lab_pin.sym} 700 900 0 0 {name=l73 lab=pmir}
C {lab_pin.sym} 740 900 0 0 {name=l74 lab=vdd}
T {5 units for the integrator replica} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 900 0 0 {name=M12 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 1160 930 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} 1160 900 0 0 {name=l78 lab=vss}
T {LNA input replica, 1/10 of a side} 1080 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 1580 930 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1540 900 0 0 {name=l81 lab=enbuf}
C {lab_pin.sym} 1580 900 0 0 {name=l82 lab=vss}
T {hold switch, long L for low leakage} 1500 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 900 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 870 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 1980 930 0 0 {name=l84 lab=vss}
T {vbn hold, about 2 pF} 1920 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M14 l=0.5u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l85 lab=mbias}
C {lab_pin.sym} 2420 930 0 0 {name=l86 lab=mtail}
C {lab_pin.sym} 2380 900 0 0 {name=l87 lab=mbias}
C {lab_pin.sym} 2420 900 0 0 {name=l88 lab=vss}
T {discharge replica, 9 devices} 2340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M15 l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l89 lab=mtail}
C {lab_pin.sym} 320 1230 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l91 lab=enbuf}
C {lab_pin.sym} 320 1200 0 0 {name=l92 lab=vss}
T {template switch replica} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l93 lab=mbias}
C {lab_pin.sym} 740 1230 0 0 {name=l94 lab=vbmix}
C {lab_pin.sym} 700 1200 0 0 {name=l95 lab=enbuf}
C {lab_pin.sym} 740 1200 0 0 {name=l96 lab=vss}
T {hold switch} 660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1200 0 0 {name=C2 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l97 lab=vbmix}
C {lab_pin.sym} 1140 1230 0 0 {name=l98 lab=vss}
T {vbmix hold, about 4 pF} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 1560 1230 0 0 {name=l100 lab=vss}
T {wire estimate, 3 fF} 1500 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 1200 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 1170 0 0 {name=l101 lab=enbuf}
C {lab_pin.sym} 1980 1230 0 0 {name=l102 lab=vss}
T {wire estimate, 3 fF} 1920 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l103 lab=feed}
C {lab_pin.sym} 2400 1230 0 0 {name=l104 lab=vss}
T {wire estimate, 2 fF} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l105 lab=pka}
C {lab_pin.sym} 300 1530 0 0 {name=l106 lab=vss}
T {wire estimate, 3 fF} 240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1500 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l107 lab=pkb}
C {lab_pin.sym} 720 1530 0 0 {name=l108 lab=vss}
T {wire estimate, 3 fF} 660 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1500 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 0 {name=l109 lab=pmir}
C {lab_pin.sym} 1140 1530 0 0 {name=l110 lab=vss}
T {wire estimate, 5 fF} 1080 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1500 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 0 {name=l111 lab=nbias}
C {lab_pin.sym} 1560 1530 0 0 {name=l112 lab=vss}
T {wire estimate, 5 fF} 1500 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 1500 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1980 1470 0 0 {name=l113 lab=mbias}
C {lab_pin.sym} 1980 1530 0 0 {name=l114 lab=vss}
T {wire estimate, 5 fF} 1920 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l115 lab=mtail}
C {lab_pin.sym} 2400 1530 0 0 {name=l116 lab=vss}
T {wire estimate, 3 fF} 2340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 300 1830 0 0 {name=l118 lab=vss}
T {wire estimate, 20 fF} 240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1800 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l119 lab=vbmix}
C {lab_pin.sym} 720 1830 0 0 {name=l120 lab=vss}
T {wire estimate, 20 fF} 660 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1800 0 0 {name=C22 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 0 {name=l121 lab=stack}
C {lab_pin.sym} 1140 1830 0 0 {name=l122 lab=vss}
T {wire estimate, 3 fF} 1080 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1800 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l123 lab=stackmid}
C {lab_pin.sym} 1560 1830 0 0 {name=l124 lab=vss}
T {wire estimate, 2 fF} 1500 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 1800 0 0 {name=C24 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 1770 0 0 {name=l125 lab=follow}
C {lab_pin.sym} 1980 1830 0 0 {name=l126 lab=vss}
T {wire estimate, 3 fF} 1920 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1800 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l127 lab=pmn}
C {lab_pin.sym} 2400 1830 0 0 {name=l128 lab=vss}
T {wire estimate, 5 fF} 2340 1850 0 0 0.2 0.2 {}
