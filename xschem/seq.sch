v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seq} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=done}
C {opin.sym} -300 0 0 0 {name=p3 lab=rstb}
C {opin.sym} -300 40 0 0 {name=p4 lab=lclk}
C {iopin.sym} -300 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=clkb}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 20 200 0 0 {name=l10 lab=vdd}
T {rstb buffer: drives the two precharge PMOS gates, about 10 fF; two stages, PMOS twice the NMOS for equal edges} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 20 430 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 20 400 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l16 lab=rstb}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l19 lab=rstb}
C {lab_pin.sym} 320 430 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 320 400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l24 lab=doneb}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=done}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l27 lab=doneb}
C {lab_pin.sym} 620 430 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l29 lab=done}
C {lab_pin.sym} 620 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNa1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l31 lab=armb}
C {lab_pin.sym} 920 430 0 0 {name=l32 lab=ax}
C {lab_pin.sym} 880 400 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 920 400 0 0 {name=l34 lab=vss}
T {arm: armb = not(clk and (doneb or arm))} 940 360 0 0 0.2 0.2 {}
T {0.5 um pull-downs, 1 um pull-ups in series: they load only the fire gate, no speed needed} 940 700 0 0 0.2 0.2 {}
T {done and arm inverters: minimum, one gate load each} 600 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNa2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l35 lab=ax}
C {lab_pin.sym} 920 630 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l37 lab=doneb}
C {lab_pin.sym} 920 600 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MNa3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l39 lab=ax}
C {lab_pin.sym} 1120 630 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1080 600 0 0 {name=l41 lab=arm}
C {lab_pin.sym} 1120 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPa1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l44 lab=armb}
C {lab_pin.sym} 880 200 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 920 200 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MPa2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 130 0 0 {name=l48 lab=ay}
C {lab_pin.sym} 1080 100 0 0 {name=l49 lab=doneb}
C {lab_pin.sym} 1120 100 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MPa3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 0 {name=l51 lab=ay}
C {lab_pin.sym} 1120 280 0 0 {name=l52 lab=armb}
C {lab_pin.sym} 1080 250 0 0 {name=l53 lab=arm}
C {lab_pin.sym} 1120 250 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1320 230 0 0 {name=l56 lab=arm}
C {lab_pin.sym} 1280 200 0 0 {name=l57 lab=armb}
C {lab_pin.sym} 1320 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l59 lab=arm}
C {lab_pin.sym} 1320 430 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l61 lab=armb}
C {lab_pin.sym} 1320 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNf1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l63 lab=fireb}
C {lab_pin.sym} 1620 430 0 0 {name=l64 lab=fx}
C {lab_pin.sym} 1580 400 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 1620 400 0 0 {name=l66 lab=vss}
T {fire: fireb = not(clk and (done and arm or lclk))} 1640 360 0 0 0.2 0.2 {}
T {1 um series pull-downs: the done-to-lclk path, about 0.18 ns at tt} 1640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNf2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l67 lab=fx}
C {lab_pin.sym} 1620 630 0 0 {name=l68 lab=fy}
C {lab_pin.sym} 1580 600 0 0 {name=l69 lab=done}
C {lab_pin.sym} 1620 600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNf3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l71 lab=fy}
C {lab_pin.sym} 1620 830 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l73 lab=arm}
C {lab_pin.sym} 1620 800 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNf4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l75 lab=fx}
C {lab_pin.sym} 1820 630 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l77 lab=lclk}
C {lab_pin.sym} 1820 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPf1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1620 230 0 0 {name=l80 lab=fireb}
C {lab_pin.sym} 1580 200 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 1620 200 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MPf2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1820 130 0 0 {name=l84 lab=fz}
C {lab_pin.sym} 1780 100 0 0 {name=l85 lab=done}
C {lab_pin.sym} 1820 100 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MPf3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 130 0 0 {name=l88 lab=fz}
C {lab_pin.sym} 1980 100 0 0 {name=l89 lab=arm}
C {lab_pin.sym} 2020 100 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MPf4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l91 lab=fz}
C {lab_pin.sym} 1820 280 0 0 {name=l92 lab=fireb}
C {lab_pin.sym} 1780 250 0 0 {name=l93 lab=lclk}
C {lab_pin.sym} 1820 250 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2320 230 0 0 {name=l96 lab=lclk}
C {lab_pin.sym} 2280 200 0 0 {name=l97 lab=fireb}
C {lab_pin.sym} 2320 200 0 0 {name=l98 lab=vdd}
T {lclk driver: latch clock devices, about 25 fF} 2340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l99 lab=lclk}
C {lab_pin.sym} 2320 430 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2280 400 0 0 {name=l101 lab=fireb}
C {lab_pin.sym} 2320 400 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l103 lab=clk}
C {lab_pin.sym} 0 1230 0 0 {name=l104 lab=vss}
T {wire estimate, 2 fF} 20 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l105 lab=clkb}
C {lab_pin.sym} 200 1230 0 0 {name=l106 lab=vss}
T {wire estimate, 1 fF} 220 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l107 lab=rstb}
C {lab_pin.sym} 400 1230 0 0 {name=l108 lab=vss}
T {wire estimate, 3 fF} 420 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l109 lab=done}
C {lab_pin.sym} 600 1230 0 0 {name=l110 lab=vss}
T {wire estimate, 2 fF} 620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l111 lab=doneb}
C {lab_pin.sym} 800 1230 0 0 {name=l112 lab=vss}
T {wire estimate, 1 fF} 820 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l113 lab=armb}
C {lab_pin.sym} 1000 1230 0 0 {name=l114 lab=vss}
T {wire estimate, 1 fF} 1020 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l115 lab=ax}
C {lab_pin.sym} 1200 1230 0 0 {name=l116 lab=vss}
T {wire estimate, 1 fF} 1220 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l117 lab=ay}
C {lab_pin.sym} 1400 1230 0 0 {name=l118 lab=vss}
T {wire estimate, 1 fF} 1420 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l119 lab=arm}
C {lab_pin.sym} 1600 1230 0 0 {name=l120 lab=vss}
T {wire estimate, 1 fF} 1620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l121 lab=fireb}
C {lab_pin.sym} 1800 1230 0 0 {name=l122 lab=vss}
T {wire estimate, 1 fF} 1820 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l123 lab=fx}
C {lab_pin.sym} 2000 1230 0 0 {name=l124 lab=vss}
T {wire estimate, 1 fF} 2020 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1200 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l125 lab=fy}
C {lab_pin.sym} 2200 1230 0 0 {name=l126 lab=vss}
T {wire estimate, 1 fF} 2220 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l127 lab=fz}
C {lab_pin.sym} 2400 1230 0 0 {name=l128 lab=vss}
T {wire estimate, 1 fF} 2420 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1200 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l129 lab=lclk}
C {lab_pin.sym} 2600 1230 0 0 {name=l130 lab=vss}
T {wire estimate, 3 fF} 2620 1190 0 0 0.2 0.2 {}
