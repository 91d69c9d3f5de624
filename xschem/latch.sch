v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=thp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=thn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=lclk}
C {opin.sym} -300 0 0 0 {name=p6 lab=q}
C {opin.sym} -300 40 0 0 {name=p7 lab=qb}
C {opin.sym} -300 80 0 0 {name=p8 lab=valid}
C {iopin.sym} -300 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=da}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=stail}
C {lab_pin.sym} -20 600 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {pairs: minimum L, whose halo threshold keeps the pair saturated while oa falls; 5.2 um2 a device, 1.7 mV sigma Vt} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l5 lab=db}
C {lab_pin.sym} 320 630 0 0 {name=l6 lab=stail}
C {lab_pin.sym} 280 600 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 320 600 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l9 lab=db}
C {lab_pin.sym} 620 630 0 0 {name=l10 lab=ttail}
C {lab_pin.sym} 580 600 0 0 {name=l11 lab=thp}
C {lab_pin.sym} 620 600 0 0 {name=l12 lab=vss}
T {threshold pair equal to the signal pair, so the two gains match at every corner} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l13 lab=da}
C {lab_pin.sym} 920 630 0 0 {name=l14 lab=ttail}
C {lab_pin.sym} 880 600 0 0 {name=l15 lab=thn}
C {lab_pin.sym} 920 600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=M0 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 770 0 0 {name=l17 lab=stail}
C {lab_pin.sym} 170 830 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 130 800 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 170 800 0 0 {name=l20 lab=vss}
T {own tail a pair, 6 times the diode, on only while deciding: 1 mV resolved within 2 ns at slow} 190 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=M13 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l21 lab=ttail}
C {lab_pin.sym} 770 830 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 730 800 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 770 800 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 800 0 0 {name=MD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 770 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 1070 830 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1030 800 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 1070 800 0 0 {name=l28 lab=vss}
T {mirror diode shared by both tails} 1090 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 800 0 0 {name=R1 w=0.5u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 770 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 1350 830 0 0 {name=l30 lab=nbias}
T {3.6 kohm reference, on only while deciding} 1390 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 600 0 0 {name=MR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 570 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1370 630 0 0 {name=l32 lab=ref}
C {lab_pin.sym} 1330 600 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1370 600 0 0 {name=l34 lab=vdd}
T {reference switch} 1390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 800 0 0 {name=MO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 770 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 1670 830 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1630 800 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 1670 800 0 0 {name=l38 lab=vss}
T {holds the tails off between decisions} 1690 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 400 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1670 430 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1630 400 0 0 {name=l41 lab=lclk}
C {lab_pin.sym} 1670 400 0 0 {name=l42 lab=vdd}
T {enable: lclk high and no decision yet} 1690 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 400 0 0 {name=ME2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1970 430 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1930 400 0 0 {name=l45 lab=validb}
C {lab_pin.sym} 1970 400 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 600 0 0 {name=ME3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 570 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 1670 630 0 0 {name=l48 lab=e_x}
C {lab_pin.sym} 1630 600 0 0 {name=l49 lab=lclk}
C {lab_pin.sym} 1670 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 600 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 570 0 0 {name=l51 lab=e_x}
C {lab_pin.sym} 1970 630 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1930 600 0 0 {name=l53 lab=validb}
C {lab_pin.sym} 1970 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 400 0 0 {name=MV0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2270 430 0 0 {name=l56 lab=validb}
C {lab_pin.sym} 2230 400 0 0 {name=l57 lab=valid}
C {lab_pin.sym} 2270 400 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 600 0 0 {name=MV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 570 0 0 {name=l59 lab=validb}
C {lab_pin.sym} 2270 630 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2230 600 0 0 {name=l61 lab=valid}
C {lab_pin.sym} 2270 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=oa}
C {lab_pin.sym} 20 430 0 0 {name=l64 lab=da}
C {lab_pin.sym} -20 400 0 0 {name=l65 lab=ob}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=vss}
T {cross pair: long for a low threshold, so da stays above stail; 32 um2 against its own mismatch} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M6 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l67 lab=ob}
C {lab_pin.sym} 320 430 0 0 {name=l68 lab=db}
C {lab_pin.sym} 280 400 0 0 {name=l69 lab=oa}
C {lab_pin.sym} 320 400 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.25u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l72 lab=oa}
C {lab_pin.sym} -20 200 0 0 {name=l73 lab=ob}
C {lab_pin.sym} 20 200 0 0 {name=l74 lab=vdd}
T {cross pair: wide, so it takes over early in the fall of oa} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M8 l=0.25u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l76 lab=ob}
C {lab_pin.sym} 280 200 0 0 {name=l77 lab=oa}
C {lab_pin.sym} 320 200 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l80 lab=oa}
C {lab_pin.sym} 580 200 0 0 {name=l81 lab=lclk}
C {lab_pin.sym} 620 200 0 0 {name=l82 lab=vdd}
T {precharge, 2 um: on the drawn latch at slow valid falls 1.4 ns after lclk does, where 1 um took 2.2 ns} 640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l84 lab=ob}
C {lab_pin.sym} 880 200 0 0 {name=l85 lab=lclk}
C {lab_pin.sym} 920 200 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l88 lab=da}
C {lab_pin.sym} 1180 200 0 0 {name=l89 lab=lclk}
C {lab_pin.sym} 1220 200 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l92 lab=db}
C {lab_pin.sym} 1480 200 0 0 {name=l93 lab=lclk}
C {lab_pin.sym} 1520 200 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPs l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2820 230 0 0 {name=l96 lab=set}
C {lab_pin.sym} 2780 200 0 0 {name=l97 lab=oa}
C {lab_pin.sym} 2820 200 0 0 {name=l98 lab=vdd}
T {isolating inverters: the held state never loads oa or ob} 2840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l99 lab=set}
C {lab_pin.sym} 2820 430 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2780 400 0 0 {name=l101 lab=oa}
C {lab_pin.sym} 2820 400 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 200 0 0 {name=MPr l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 3120 230 0 0 {name=l104 lab=reset}
C {lab_pin.sym} 3080 200 0 0 {name=l105 lab=ob}
C {lab_pin.sym} 3120 200 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MNr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l107 lab=reset}
C {lab_pin.sym} 3120 430 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 3080 400 0 0 {name=l109 lab=ob}
C {lab_pin.sym} 3120 400 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MPhqa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3420 230 0 0 {name=l112 lab=hq_x}
C {lab_pin.sym} 3380 200 0 0 {name=l113 lab=reset}
C {lab_pin.sym} 3420 200 0 0 {name=l114 lab=vdd}
T {set-reset latch} 3440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MPhqb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l115 lab=hq_x}
C {lab_pin.sym} 3620 230 0 0 {name=l116 lab=qi}
C {lab_pin.sym} 3580 200 0 0 {name=l117 lab=qbi}
C {lab_pin.sym} 3620 200 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MNhqa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l119 lab=qi}
C {lab_pin.sym} 3420 430 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 3380 400 0 0 {name=l121 lab=reset}
C {lab_pin.sym} 3420 400 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MNhqb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l123 lab=qi}
C {lab_pin.sym} 3620 430 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 3580 400 0 0 {name=l125 lab=qbi}
C {lab_pin.sym} 3620 400 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 200 0 0 {name=MPhqba l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3920 230 0 0 {name=l128 lab=hqb_x}
C {lab_pin.sym} 3880 200 0 0 {name=l129 lab=set}
C {lab_pin.sym} 3920 200 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 200 0 0 {name=MPhqbb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 170 0 0 {name=l131 lab=hqb_x}
C {lab_pin.sym} 4120 230 0 0 {name=l132 lab=qbi}
C {lab_pin.sym} 4080 200 0 0 {name=l133 lab=qi}
C {lab_pin.sym} 4120 200 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 400 0 0 {name=MNhqba l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 370 0 0 {name=l135 lab=qbi}
C {lab_pin.sym} 3920 430 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 3880 400 0 0 {name=l137 lab=set}
C {lab_pin.sym} 3920 400 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 400 0 0 {name=MNhqbb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 370 0 0 {name=l139 lab=qbi}
C {lab_pin.sym} 4120 430 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 4080 400 0 0 {name=l141 lab=qi}
C {lab_pin.sym} 4120 400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2820 730 0 0 {name=l144 lab=q}
C {lab_pin.sym} 2780 700 0 0 {name=l145 lab=qbi}
C {lab_pin.sym} 2820 700 0 0 {name=l146 lab=vdd}
T {output buffers} 2840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l147 lab=q}
C {lab_pin.sym} 2820 930 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 2780 900 0 0 {name=l149 lab=qbi}
C {lab_pin.sym} 2820 900 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 700 0 0 {name=MPqb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 670 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 3120 730 0 0 {name=l152 lab=qb}
C {lab_pin.sym} 3080 700 0 0 {name=l153 lab=qi}
C {lab_pin.sym} 3120 700 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 900 0 0 {name=MNqb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 3120 930 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 3080 900 0 0 {name=l157 lab=qi}
C {lab_pin.sym} 3120 900 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 700 0 0 {name=MX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 670 0 0 {name=l159 lab=x1}
C {lab_pin.sym} 3420 730 0 0 {name=l160 lab=n1}
C {lab_pin.sym} 3380 700 0 0 {name=l161 lab=set}
C {lab_pin.sym} 3420 700 0 0 {name=l162 lab=vdd}
T {valid: exactly one of set and reset, so a common-mode fall of oa and ob is no decision} 3440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 900 0 0 {name=MX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 3420 930 0 0 {name=l164 lab=x1}
C {lab_pin.sym} 3380 900 0 0 {name=l165 lab=reset}
C {lab_pin.sym} 3420 900 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=MX3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l167 lab=n1}
C {lab_pin.sym} 3620 730 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 3580 700 0 0 {name=l169 lab=set}
C {lab_pin.sym} 3620 700 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=MX4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 0 {name=l171 lab=n1}
C {lab_pin.sym} 3620 930 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 3580 900 0 0 {name=l173 lab=reset}
C {lab_pin.sym} 3620 900 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 700 0 0 {name=MX5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 670 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 3820 730 0 0 {name=l176 lab=n2}
C {lab_pin.sym} 3780 700 0 0 {name=l177 lab=set}
C {lab_pin.sym} 3820 700 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 900 0 0 {name=MX6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 870 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3820 930 0 0 {name=l180 lab=n2}
C {lab_pin.sym} 3780 900 0 0 {name=l181 lab=reset}
C {lab_pin.sym} 3820 900 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 700 0 0 {name=MX7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 0 {name=l183 lab=n2}
C {lab_pin.sym} 4020 730 0 0 {name=l184 lab=x2}
C {lab_pin.sym} 3980 700 0 0 {name=l185 lab=set}
C {lab_pin.sym} 4020 700 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 900 0 0 {name=MX8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 870 0 0 {name=l187 lab=x2}
C {lab_pin.sym} 4020 930 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 3980 900 0 0 {name=l189 lab=reset}
C {lab_pin.sym} 4020 900 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 700 0 0 {name=MX9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 4220 730 0 0 {name=l192 lab=a2}
C {lab_pin.sym} 4180 700 0 0 {name=l193 lab=n2}
C {lab_pin.sym} 4220 700 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 900 0 0 {name=MX10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=l195 lab=a2}
C {lab_pin.sym} 4220 930 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 4180 900 0 0 {name=l197 lab=n2}
C {lab_pin.sym} 4220 900 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=MX11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 670 0 0 {name=l199 lab=x3}
C {lab_pin.sym} 4420 730 0 0 {name=l200 lab=valid}
C {lab_pin.sym} 4380 700 0 0 {name=l201 lab=n1}
C {lab_pin.sym} 4420 700 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 900 0 0 {name=MX12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 870 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 4420 930 0 0 {name=l204 lab=x3}
C {lab_pin.sym} 4380 900 0 0 {name=l205 lab=a2}
C {lab_pin.sym} 4420 900 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 700 0 0 {name=MX13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 670 0 0 {name=l207 lab=valid}
C {lab_pin.sym} 4620 730 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 4580 700 0 0 {name=l209 lab=n1}
C {lab_pin.sym} 4620 700 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 900 0 0 {name=MX14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 870 0 0 {name=l211 lab=valid}
C {lab_pin.sym} 4620 930 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 4580 900 0 0 {name=l213 lab=a2}
C {lab_pin.sym} 4620 900 0 0 {name=l214 lab=vss}
