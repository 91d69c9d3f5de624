v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -800 -570 0 0 {name=p2 lab=sel0}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=sel1}
C {ipin.sym} -800 -510 0 0 {name=p4 lab=sel2}
C {ipin.sym} -800 -480 0 0 {name=p5 lab=sel3}
C {ipin.sym} -800 -450 0 0 {name=p6 lab=en}
C {opin.sym} -650 -600 0 0 {name=p7 lab=out}
C {iopin.sym} -650 -570 0 0 {name=p8 lab=vdd}
C {iopin.sym} -650 -540 0 0 {name=p9 lab=vss}
T {bias mirror with enable} -800 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -250 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -280 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -220 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} -820 -250 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {enable inverter, minimum} -740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -130 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -160 0 1 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} -780 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 -130 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 -130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -280 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -220 0 0 {name=l19 sig_type=std_logic lab=vbn}
T {reference, 0.5 x 30 um rppd, 15.6 kohm for about 46 uA at tt} -270 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -50 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -20 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -320 -50 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -50 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {holds vbn at vdd while en is low, so every starve device conducts} -240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 80 0 0 {name=MND l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 50 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 110 0 1 {name=l25 sig_type=std_logic lab=ds}
C {lab_pin.sym} -320 80 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 80 0 1 {name=l27 sig_type=std_logic lab=vss}
T {diode, 4/0.25 keeps vbn near 0.48 V so R1 takes most of vdd} -240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MNDE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l28 sig_type=std_logic lab=ds}
C {lab_pin.sym} -280 230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 200 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 200 0 1 {name=l31 sig_type=std_logic lab=vss}
T {enable switch, 2 um for a few mV} -240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MNM l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 110 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 80 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 80 0 1 {name=l35 sig_type=std_logic lab=vss}
T {1.5 times the diode, about 69 uA; fully on while en is low, which holds vbp at vss} 360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=MPD l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l36 sig_type=std_logic lab=ps}
C {lab_pin.sym} 320 -20 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -50 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -50 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {pmos diode, 12/0.25 at 69 uA so vbp settles within 5 ns} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -170 0 0 {name=MPDE l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -140 0 1 {name=l41 sig_type=std_logic lab=ps}
C {lab_pin.sym} 280 -170 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 -170 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {enable switch, 3 um for a few mV} 360 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 -220 0 0 {name=l45 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -250 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 -220 0 0 {name=l47 sig_type=std_logic lab=vss}
T {wire estimate, 10 fF} 1120 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -250 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -220 0 0 {name=l49 sig_type=std_logic lab=vss}
T {wire estimate, 10 fF} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -250 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 0 {name=l50 sig_type=std_logic lab=in}
C {lab_pin.sym} 1500 -220 0 0 {name=l51 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -250 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 -280 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 -220 0 0 {name=l53 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1720 -260 0 0 0.2 0.2 {}
T {line: tap 0 is the output of the first stage, so every tap is driven and loaded alike} -800 380 0 0 0.3 0.3 {}
T {the extra stage after tap 15 is a dummy load} -800 420 0 0 0.3 0.3 {}
C {dline_stage.sym} -800 550 0 0 {name=xs0}
C {lab_pin.sym} -880 530 0 0 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} -880 550 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -880 570 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -720 530 0 1 {name=l57 sig_type=std_logic lab=t0}
C {lab_pin.sym} -720 550 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 570 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 570 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -620 540 0 0 {name=l60 sig_type=std_logic lab=t0}
C {lab_pin.sym} -620 600 0 0 {name=l61 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -600 560 0 0 0.2 0.2 {}
C {dline_stage.sym} -500 550 0 0 {name=xs1}
C {lab_pin.sym} -580 530 0 0 {name=l62 sig_type=std_logic lab=t0}
C {lab_pin.sym} -580 550 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -580 570 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -420 530 0 1 {name=l65 sig_type=std_logic lab=t1}
C {lab_pin.sym} -420 550 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 570 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -320 570 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -320 540 0 0 {name=l68 sig_type=std_logic lab=t1}
C {lab_pin.sym} -320 600 0 0 {name=l69 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -300 560 0 0 0.2 0.2 {}
C {dline_stage.sym} -200 550 0 0 {name=xs2}
C {lab_pin.sym} -280 530 0 0 {name=l70 sig_type=std_logic lab=t1}
C {lab_pin.sym} -280 550 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 570 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -120 530 0 1 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} -120 550 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 570 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 570 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l76 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 600 0 0 {name=l77 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 0 560 0 0 0.2 0.2 {}
C {dline_stage.sym} 100 550 0 0 {name=xs3}
C {lab_pin.sym} 20 530 0 0 {name=l78 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 550 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 570 0 0 {name=l80 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 530 0 1 {name=l81 sig_type=std_logic lab=t3}
C {lab_pin.sym} 180 550 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 570 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 570 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 540 0 0 {name=l84 sig_type=std_logic lab=t3}
C {lab_pin.sym} 280 600 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 300 560 0 0 0.2 0.2 {}
C {dline_stage.sym} 400 550 0 0 {name=xs4}
C {lab_pin.sym} 320 530 0 0 {name=l86 sig_type=std_logic lab=t3}
C {lab_pin.sym} 320 550 0 0 {name=l87 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 570 0 0 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 530 0 1 {name=l89 sig_type=std_logic lab=t4}
C {lab_pin.sym} 480 550 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 570 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 570 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 580 540 0 0 {name=l92 sig_type=std_logic lab=t4}
C {lab_pin.sym} 580 600 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 600 560 0 0 0.2 0.2 {}
C {dline_stage.sym} 700 550 0 0 {name=xs5}
C {lab_pin.sym} 620 530 0 0 {name=l94 sig_type=std_logic lab=t4}
C {lab_pin.sym} 620 550 0 0 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 570 0 0 {name=l96 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 530 0 1 {name=l97 sig_type=std_logic lab=t5}
C {lab_pin.sym} 780 550 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 570 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 570 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 540 0 0 {name=l100 sig_type=std_logic lab=t5}
C {lab_pin.sym} 880 600 0 0 {name=l101 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 900 560 0 0 0.2 0.2 {}
C {dline_stage.sym} -800 850 0 0 {name=xs6}
C {lab_pin.sym} -880 830 0 0 {name=l102 sig_type=std_logic lab=t5}
C {lab_pin.sym} -880 850 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -880 870 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -720 830 0 1 {name=l105 sig_type=std_logic lab=t6}
C {lab_pin.sym} -720 850 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 870 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 870 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -620 840 0 0 {name=l108 sig_type=std_logic lab=t6}
C {lab_pin.sym} -620 900 0 0 {name=l109 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -600 860 0 0 0.2 0.2 {}
C {dline_stage.sym} -500 850 0 0 {name=xs7}
C {lab_pin.sym} -580 830 0 0 {name=l110 sig_type=std_logic lab=t6}
C {lab_pin.sym} -580 850 0 0 {name=l111 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -580 870 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -420 830 0 1 {name=l113 sig_type=std_logic lab=t7}
C {lab_pin.sym} -420 850 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 870 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -320 870 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -320 840 0 0 {name=l116 sig_type=std_logic lab=t7}
C {lab_pin.sym} -320 900 0 0 {name=l117 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -300 860 0 0 0.2 0.2 {}
C {dline_stage.sym} -200 850 0 0 {name=xs8}
C {lab_pin.sym} -280 830 0 0 {name=l118 sig_type=std_logic lab=t7}
C {lab_pin.sym} -280 850 0 0 {name=l119 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 870 0 0 {name=l120 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -120 830 0 1 {name=l121 sig_type=std_logic lab=t8}
C {lab_pin.sym} -120 850 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 870 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 870 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l124 sig_type=std_logic lab=t8}
C {lab_pin.sym} -20 900 0 0 {name=l125 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 0 860 0 0 0.2 0.2 {}
C {dline_stage.sym} 100 850 0 0 {name=xs9}
C {lab_pin.sym} 20 830 0 0 {name=l126 sig_type=std_logic lab=t8}
C {lab_pin.sym} 20 850 0 0 {name=l127 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 870 0 0 {name=l128 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 830 0 1 {name=l129 sig_type=std_logic lab=t9}
C {lab_pin.sym} 180 850 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 870 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 870 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 840 0 0 {name=l132 sig_type=std_logic lab=t9}
C {lab_pin.sym} 280 900 0 0 {name=l133 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 300 860 0 0 0.2 0.2 {}
C {dline_stage.sym} 400 850 0 0 {name=xs10}
C {lab_pin.sym} 320 830 0 0 {name=l134 sig_type=std_logic lab=t9}
C {lab_pin.sym} 320 850 0 0 {name=l135 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 870 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 830 0 1 {name=l137 sig_type=std_logic lab=t10}
C {lab_pin.sym} 480 850 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 870 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 870 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 580 840 0 0 {name=l140 sig_type=std_logic lab=t10}
C {lab_pin.sym} 580 900 0 0 {name=l141 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 600 860 0 0 0.2 0.2 {}
C {dline_stage.sym} 700 850 0 0 {name=xs11}
C {lab_pin.sym} 620 830 0 0 {name=l142 sig_type=std_logic lab=t10}
C {lab_pin.sym} 620 850 0 0 {name=l143 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 870 0 0 {name=l144 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 830 0 1 {name=l145 sig_type=std_logic lab=t11}
C {lab_pin.sym} 780 850 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 870 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 870 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 840 0 0 {name=l148 sig_type=std_logic lab=t11}
C {lab_pin.sym} 880 900 0 0 {name=l149 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 900 860 0 0 0.2 0.2 {}
C {dline_stage.sym} -800 1150 0 0 {name=xs12}
C {lab_pin.sym} -880 1130 0 0 {name=l150 sig_type=std_logic lab=t11}
C {lab_pin.sym} -880 1150 0 0 {name=l151 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -880 1170 0 0 {name=l152 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -720 1130 0 1 {name=l153 sig_type=std_logic lab=t12}
C {lab_pin.sym} -720 1150 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 1170 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 1170 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -620 1140 0 0 {name=l156 sig_type=std_logic lab=t12}
C {lab_pin.sym} -620 1200 0 0 {name=l157 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -600 1160 0 0 0.2 0.2 {}
C {dline_stage.sym} -500 1150 0 0 {name=xs13}
C {lab_pin.sym} -580 1130 0 0 {name=l158 sig_type=std_logic lab=t12}
C {lab_pin.sym} -580 1150 0 0 {name=l159 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -580 1170 0 0 {name=l160 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -420 1130 0 1 {name=l161 sig_type=std_logic lab=t13}
C {lab_pin.sym} -420 1150 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 1170 0 1 {name=l163 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -320 1170 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -320 1140 0 0 {name=l164 sig_type=std_logic lab=t13}
C {lab_pin.sym} -320 1200 0 0 {name=l165 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -300 1160 0 0 0.2 0.2 {}
C {dline_stage.sym} -200 1150 0 0 {name=xs14}
C {lab_pin.sym} -280 1130 0 0 {name=l166 sig_type=std_logic lab=t13}
C {lab_pin.sym} -280 1150 0 0 {name=l167 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 1170 0 0 {name=l168 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -120 1130 0 1 {name=l169 sig_type=std_logic lab=t14}
C {lab_pin.sym} -120 1150 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 1170 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 1170 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l172 sig_type=std_logic lab=t14}
C {lab_pin.sym} -20 1200 0 0 {name=l173 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 0 1160 0 0 0.2 0.2 {}
C {dline_stage.sym} 100 1150 0 0 {name=xs15}
C {lab_pin.sym} 20 1130 0 0 {name=l174 sig_type=std_logic lab=t14}
C {lab_pin.sym} 20 1150 0 0 {name=l175 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1170 0 0 {name=l176 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 1130 0 1 {name=l177 sig_type=std_logic lab=t15}
C {lab_pin.sym} 180 1150 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1170 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1170 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 280 1140 0 0 {name=l180 sig_type=std_logic lab=t15}
C {lab_pin.sym} 280 1200 0 0 {name=l181 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 300 1160 0 0 0.2 0.2 {}
C {dline_stage.sym} 400 1150 0 0 {name=xs16}
C {lab_pin.sym} 320 1130 0 0 {name=l182 sig_type=std_logic lab=t15}
C {lab_pin.sym} 320 1150 0 0 {name=l183 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 1170 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 1130 0 1 {name=l185 sig_type=std_logic lab=tdum}
C {lab_pin.sym} 480 1150 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1170 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1170 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 580 1140 0 0 {name=l188 sig_type=std_logic lab=tdum}
C {lab_pin.sym} 580 1200 0 0 {name=l189 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 600 1160 0 0 0.2 0.2 {}
T {balanced 16:1 mux: every path is NAND2, NAND4, NAND2, NAND4} -800 1500 0 0 0.3 0.3 {}
C {dline_dec.sym} -800 1700 0 0 {name=xd0}
C {lab_pin.sym} -880 1650 0 0 {name=l190 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -880 1670 0 0 {name=l191 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -720 1650 0 1 {name=l192 sig_type=std_logic lab=p0}
C {lab_pin.sym} -720 1670 0 1 {name=l193 sig_type=std_logic lab=p1}
C {lab_pin.sym} -720 1690 0 1 {name=l194 sig_type=std_logic lab=p2}
C {lab_pin.sym} -720 1710 0 1 {name=l195 sig_type=std_logic lab=p3}
C {lab_pin.sym} -720 1730 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 1750 0 1 {name=l197 sig_type=std_logic lab=vss}
C {dline_dec.sym} -400 1700 0 0 {name=xd1}
C {lab_pin.sym} -480 1650 0 0 {name=l198 sig_type=std_logic lab=sel2}
C {lab_pin.sym} -480 1670 0 0 {name=l199 sig_type=std_logic lab=sel3}
C {lab_pin.sym} -320 1650 0 1 {name=l200 sig_type=std_logic lab=q0}
C {lab_pin.sym} -320 1670 0 1 {name=l201 sig_type=std_logic lab=q1}
C {lab_pin.sym} -320 1690 0 1 {name=l202 sig_type=std_logic lab=q2}
C {lab_pin.sym} -320 1710 0 1 {name=l203 sig_type=std_logic lab=q3}
C {lab_pin.sym} -320 1730 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1750 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=C30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l206 sig_type=std_logic lab=p0}
C {lab_pin.sym} 0 1730 0 0 {name=l207 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 20 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l208 sig_type=std_logic lab=q0}
C {lab_pin.sym} 600 1730 0 0 {name=l209 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 620 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1700 0 0 {name=C40 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l210 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1200 1730 0 0 {name=l211 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1220 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 1700 0 0 {name=C31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 1670 0 0 {name=l212 sig_type=std_logic lab=p1}
C {lab_pin.sym} 150 1730 0 0 {name=l213 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 170 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1700 0 0 {name=C35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 750 1670 0 0 {name=l214 sig_type=std_logic lab=q1}
C {lab_pin.sym} 750 1730 0 0 {name=l215 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 770 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1700 0 0 {name=C41 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 1670 0 0 {name=l216 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1350 1730 0 0 {name=l217 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1370 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1700 0 0 {name=C32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l218 sig_type=std_logic lab=p2}
C {lab_pin.sym} 300 1730 0 0 {name=l219 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 320 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1700 0 0 {name=C36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l220 sig_type=std_logic lab=q2}
C {lab_pin.sym} 900 1730 0 0 {name=l221 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 920 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1700 0 0 {name=C42 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1670 0 0 {name=l222 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1500 1730 0 0 {name=l223 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1520 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1700 0 0 {name=C33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 1670 0 0 {name=l224 sig_type=std_logic lab=p3}
C {lab_pin.sym} 450 1730 0 0 {name=l225 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 470 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1700 0 0 {name=C37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 1670 0 0 {name=l226 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1050 1730 0 0 {name=l227 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1070 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 1700 0 0 {name=C43 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 1670 0 0 {name=l228 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1650 1730 0 0 {name=l229 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1670 1690 0 0 0.2 0.2 {}
C {dline_mux4.sym} -800 2000 0 0 {name=xm0}
C {lab_pin.sym} -880 1930 0 0 {name=l230 sig_type=std_logic lab=t0}
C {lab_pin.sym} -880 1950 0 0 {name=l231 sig_type=std_logic lab=t1}
C {lab_pin.sym} -880 1970 0 0 {name=l232 sig_type=std_logic lab=t2}
C {lab_pin.sym} -880 1990 0 0 {name=l233 sig_type=std_logic lab=t3}
C {lab_pin.sym} -880 2010 0 0 {name=l234 sig_type=std_logic lab=p0}
C {lab_pin.sym} -880 2030 0 0 {name=l235 sig_type=std_logic lab=p1}
C {lab_pin.sym} -880 2050 0 0 {name=l236 sig_type=std_logic lab=p2}
C {lab_pin.sym} -880 2070 0 0 {name=l237 sig_type=std_logic lab=p3}
C {lab_pin.sym} -720 1930 0 1 {name=l238 sig_type=std_logic lab=g0}
C {lab_pin.sym} -720 1950 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 1970 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 2150 0 0 {name=C50 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 2120 0 0 {name=l241 sig_type=std_logic lab=g0}
C {lab_pin.sym} -600 2180 0 0 {name=l242 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -580 2140 0 0 0.2 0.2 {}
C {dline_mux4.sym} -400 2000 0 0 {name=xm1}
C {lab_pin.sym} -480 1930 0 0 {name=l243 sig_type=std_logic lab=t4}
C {lab_pin.sym} -480 1950 0 0 {name=l244 sig_type=std_logic lab=t5}
C {lab_pin.sym} -480 1970 0 0 {name=l245 sig_type=std_logic lab=t6}
C {lab_pin.sym} -480 1990 0 0 {name=l246 sig_type=std_logic lab=t7}
C {lab_pin.sym} -480 2010 0 0 {name=l247 sig_type=std_logic lab=p0}
C {lab_pin.sym} -480 2030 0 0 {name=l248 sig_type=std_logic lab=p1}
C {lab_pin.sym} -480 2050 0 0 {name=l249 sig_type=std_logic lab=p2}
C {lab_pin.sym} -480 2070 0 0 {name=l250 sig_type=std_logic lab=p3}
C {lab_pin.sym} -320 1930 0 1 {name=l251 sig_type=std_logic lab=g1}
C {lab_pin.sym} -320 1950 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1970 0 1 {name=l253 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 2150 0 0 {name=C51 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 2120 0 0 {name=l254 sig_type=std_logic lab=g1}
C {lab_pin.sym} -200 2180 0 0 {name=l255 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} -180 2140 0 0 0.2 0.2 {}
C {dline_mux4.sym} 0 2000 0 0 {name=xm2}
C {lab_pin.sym} -80 1930 0 0 {name=l256 sig_type=std_logic lab=t8}
C {lab_pin.sym} -80 1950 0 0 {name=l257 sig_type=std_logic lab=t9}
C {lab_pin.sym} -80 1970 0 0 {name=l258 sig_type=std_logic lab=t10}
C {lab_pin.sym} -80 1990 0 0 {name=l259 sig_type=std_logic lab=t11}
C {lab_pin.sym} -80 2010 0 0 {name=l260 sig_type=std_logic lab=p0}
C {lab_pin.sym} -80 2030 0 0 {name=l261 sig_type=std_logic lab=p1}
C {lab_pin.sym} -80 2050 0 0 {name=l262 sig_type=std_logic lab=p2}
C {lab_pin.sym} -80 2070 0 0 {name=l263 sig_type=std_logic lab=p3}
C {lab_pin.sym} 80 1930 0 1 {name=l264 sig_type=std_logic lab=g2}
C {lab_pin.sym} 80 1950 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1970 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2150 0 0 {name=C52 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2120 0 0 {name=l267 sig_type=std_logic lab=g2}
C {lab_pin.sym} 200 2180 0 0 {name=l268 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 220 2140 0 0 0.2 0.2 {}
C {dline_mux4.sym} 400 2000 0 0 {name=xm3}
C {lab_pin.sym} 320 1930 0 0 {name=l269 sig_type=std_logic lab=t12}
C {lab_pin.sym} 320 1950 0 0 {name=l270 sig_type=std_logic lab=t13}
C {lab_pin.sym} 320 1970 0 0 {name=l271 sig_type=std_logic lab=t14}
C {lab_pin.sym} 320 1990 0 0 {name=l272 sig_type=std_logic lab=t15}
C {lab_pin.sym} 320 2010 0 0 {name=l273 sig_type=std_logic lab=p0}
C {lab_pin.sym} 320 2030 0 0 {name=l274 sig_type=std_logic lab=p1}
C {lab_pin.sym} 320 2050 0 0 {name=l275 sig_type=std_logic lab=p2}
C {lab_pin.sym} 320 2070 0 0 {name=l276 sig_type=std_logic lab=p3}
C {lab_pin.sym} 480 1930 0 1 {name=l277 sig_type=std_logic lab=g3}
C {lab_pin.sym} 480 1950 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1970 0 1 {name=l279 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2150 0 0 {name=C53 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2120 0 0 {name=l280 sig_type=std_logic lab=g3}
C {lab_pin.sym} 600 2180 0 0 {name=l281 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 620 2140 0 0 0.2 0.2 {}
C {dline_mux4.sym} 900 2000 0 0 {name=xm4}
C {lab_pin.sym} 820 1930 0 0 {name=l282 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 1950 0 0 {name=l283 sig_type=std_logic lab=g1}
C {lab_pin.sym} 820 1970 0 0 {name=l284 sig_type=std_logic lab=g2}
C {lab_pin.sym} 820 1990 0 0 {name=l285 sig_type=std_logic lab=g3}
C {lab_pin.sym} 820 2010 0 0 {name=l286 sig_type=std_logic lab=q0}
C {lab_pin.sym} 820 2030 0 0 {name=l287 sig_type=std_logic lab=q1}
C {lab_pin.sym} 820 2050 0 0 {name=l288 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 2070 0 0 {name=l289 sig_type=std_logic lab=q3}
C {lab_pin.sym} 980 1930 0 1 {name=l290 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 1950 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1970 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 2150 0 0 {name=C60 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 2120 0 0 {name=l293 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 2180 0 0 {name=l294 sig_type=std_logic lab=vss}
T {wire estimate, 2 fF} 1120 2140 0 0 0.2 0.2 {}
