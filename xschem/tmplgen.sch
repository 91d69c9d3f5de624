v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tmplgen} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 0 0 0 {name=p2 lab=tmpl}
C {opin.sym} -300 40 0 0 {name=p3 lab=done}
C {iopin.sym} -300 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=slow}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l9 lab=vdd}
T {resets the RC node fast when in falls} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l10 lab=rbot}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l12 lab=in}
C {lab_pin.sym} 20 600 0 0 {name=l13 lab=vss}
T {4 um: on resistance small against Rd} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=Rd w=0.5e-6 l=11.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=slow}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=rbot}
T {Tw: 5.8 kohm rppd with the MIM, RC about 0.65 ns} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=Cd model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l16 lab=slow}
C {lab_pin.sym} 300 430 0 0 {name=l17 lab=vss}
T {97 fF MIM: sets Tw with Rd, poly and MIM track better than gate delay} 320 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=late}
C {lab_pin.sym} 580 200 0 0 {name=l20 lab=slow}
C {lab_pin.sym} 620 200 0 0 {name=l21 lab=vdd}
T {squares the RC edge: strong NMOS trips it near Vtn, which offsets the slower RC at slow} 640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l22 lab=late}
C {lab_pin.sym} 620 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l24 lab=slow}
C {lab_pin.sym} 620 400 0 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=lateb}
C {lab_pin.sym} 880 200 0 0 {name=l28 lab=late}
C {lab_pin.sym} 920 200 0 0 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l30 lab=lateb}
C {lab_pin.sym} 920 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l32 lab=late}
C {lab_pin.sym} 920 400 0 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPna l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=tmplb}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=in}
C {lab_pin.sym} 1220 200 0 0 {name=l37 lab=vdd}
T {short path from in: NAND and one inverter, about 0.1 ns} 1240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPnb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1420 230 0 0 {name=l39 lab=tmplb}
C {lab_pin.sym} 1380 200 0 0 {name=l40 lab=lateb}
C {lab_pin.sym} 1420 200 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNna l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l42 lab=tmplb}
C {lab_pin.sym} 1220 430 0 0 {name=l43 lab=nx}
C {lab_pin.sym} 1180 400 0 0 {name=l44 lab=in}
C {lab_pin.sym} 1220 400 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNnb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l46 lab=nx}
C {lab_pin.sym} 1420 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l48 lab=lateb}
C {lab_pin.sym} 1420 400 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MP3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1720 230 0 0 {name=l51 lab=tmpl}
C {lab_pin.sym} 1680 200 0 0 {name=l52 lab=tmplb}
C {lab_pin.sym} 1720 200 0 0 {name=l53 lab=vdd}
T {drives the two integrator switch gates, about 20 fF} 1740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l54 lab=tmpl}
C {lab_pin.sym} 1720 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1680 400 0 0 {name=l56 lab=tmplb}
C {lab_pin.sym} 1720 400 0 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l59 lab=done1}
C {lab_pin.sym} 1980 200 0 0 {name=l60 lab=lateb}
C {lab_pin.sym} 2020 200 0 0 {name=l61 lab=vdd}
T {done: three stages, lags the template fall} 2040 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l62 lab=done1}
C {lab_pin.sym} 2020 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l64 lab=lateb}
C {lab_pin.sym} 2020 400 0 0 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2320 230 0 0 {name=l67 lab=done2}
C {lab_pin.sym} 2280 200 0 0 {name=l68 lab=done1}
C {lab_pin.sym} 2320 200 0 0 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l70 lab=done2}
C {lab_pin.sym} 2320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2280 400 0 0 {name=l72 lab=done1}
C {lab_pin.sym} 2320 400 0 0 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2620 230 0 0 {name=l75 lab=done}
C {lab_pin.sym} 2580 200 0 0 {name=l76 lab=done2}
C {lab_pin.sym} 2620 200 0 0 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l78 lab=done}
C {lab_pin.sym} 2620 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2580 400 0 0 {name=l80 lab=done2}
C {lab_pin.sym} 2620 400 0 0 {name=l81 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l82 lab=in}
C {lab_pin.sym} 0 1030 0 0 {name=l83 lab=vss}
T {wire estimate, 2 fF} 20 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l84 lab=slow}
C {lab_pin.sym} 200 1030 0 0 {name=l85 lab=vss}
T {wire estimate, 2 fF} 220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l86 lab=rbot}
C {lab_pin.sym} 400 1030 0 0 {name=l87 lab=vss}
T {wire estimate, 1 fF} 420 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l88 lab=late}
C {lab_pin.sym} 600 1030 0 0 {name=l89 lab=vss}
T {wire estimate, 1 fF} 620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l90 lab=lateb}
C {lab_pin.sym} 800 1030 0 0 {name=l91 lab=vss}
T {wire estimate, 1 fF} 820 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l92 lab=tmplb}
C {lab_pin.sym} 1000 1030 0 0 {name=l93 lab=vss}
T {wire estimate, 2 fF} 1020 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l94 lab=nx}
C {lab_pin.sym} 1200 1030 0 0 {name=l95 lab=vss}
T {wire estimate, 1 fF} 1220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l96 lab=tmpl}
C {lab_pin.sym} 1400 1030 0 0 {name=l97 lab=vss}
T {wire estimate, 3 fF} 1420 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l98 lab=done1}
C {lab_pin.sym} 1600 1030 0 0 {name=l99 lab=vss}
T {wire estimate, 1 fF} 1620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l100 lab=done2}
C {lab_pin.sym} 1800 1030 0 0 {name=l101 lab=vss}
T {wire estimate, 1 fF} 1820 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1000 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l102 lab=done}
C {lab_pin.sym} 2000 1030 0 0 {name=l103 lab=vss}
T {wire estimate, 3 fF} 2020 990 0 0 0.2 0.2 {}
