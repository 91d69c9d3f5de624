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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l11 lab=da}
C {lab_pin.sym} 20 630 0 0 {name=l12 lab=stail}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 20 600 0 0 {name=l14 lab=vss}
T {pairs: 6 um2 a device, 1.6 mV sigma Vt, 3.2 mV for the four} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M2 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l15 lab=db}
C {lab_pin.sym} 320 630 0 0 {name=l16 lab=stail}
C {lab_pin.sym} 280 600 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 320 600 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l19 lab=db}
C {lab_pin.sym} 620 630 0 0 {name=l20 lab=ttail}
C {lab_pin.sym} 580 600 0 0 {name=l21 lab=thp}
C {lab_pin.sym} 620 600 0 0 {name=l22 lab=vss}
T {threshold pair equal to the signal pair so the trip tracks its common mode} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M4 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l23 lab=da}
C {lab_pin.sym} 920 630 0 0 {name=l24 lab=ttail}
C {lab_pin.sym} 880 600 0 0 {name=l25 lab=thn}
C {lab_pin.sym} 920 600 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 770 0 0 {name=l27 lab=stail}
C {lab_pin.sym} 170 830 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 130 800 0 0 {name=l29 lab=lclk}
C {lab_pin.sym} 170 800 0 0 {name=l30 lab=vss}
T {own tail a pair: the trip no longer follows the common mode or the kickback; 4 um for 0.48 ns at tt} 190 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l31 lab=ttail}
C {lab_pin.sym} 770 830 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 730 800 0 0 {name=l33 lab=lclk}
C {lab_pin.sym} 770 800 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=oa}
C {lab_pin.sym} 20 430 0 0 {name=l36 lab=da}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=ob}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=vss}
T {cross pair: L above minimum against its own mismatch} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l39 lab=ob}
C {lab_pin.sym} 320 430 0 0 {name=l40 lab=db}
C {lab_pin.sym} 280 400 0 0 {name=l41 lab=oa}
C {lab_pin.sym} 320 400 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l44 lab=oa}
C {lab_pin.sym} -20 200 0 0 {name=l45 lab=ob}
C {lab_pin.sym} 20 200 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M8 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l48 lab=ob}
C {lab_pin.sym} 280 200 0 0 {name=l49 lab=oa}
C {lab_pin.sym} 320 200 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l52 lab=oa}
C {lab_pin.sym} 580 200 0 0 {name=l53 lab=lclk}
C {lab_pin.sym} 620 200 0 0 {name=l54 lab=vdd}
T {precharge: outputs reset in under 0.5 ns} 640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l56 lab=ob}
C {lab_pin.sym} 880 200 0 0 {name=l57 lab=lclk}
C {lab_pin.sym} 920 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l60 lab=da}
C {lab_pin.sym} 1180 200 0 0 {name=l61 lab=lclk}
C {lab_pin.sym} 1220 200 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l64 lab=db}
C {lab_pin.sym} 1480 200 0 0 {name=l65 lab=lclk}
C {lab_pin.sym} 1520 200 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MPs l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1920 230 0 0 {name=l68 lab=set}
C {lab_pin.sym} 1880 200 0 0 {name=l69 lab=oa}
C {lab_pin.sym} 1920 200 0 0 {name=l70 lab=vdd}
T {isolating inverters: the held state never loads oa or ob} 1940 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MNs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l71 lab=set}
C {lab_pin.sym} 1920 430 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1880 400 0 0 {name=l73 lab=oa}
C {lab_pin.sym} 1920 400 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MPr l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2220 230 0 0 {name=l76 lab=reset}
C {lab_pin.sym} 2180 200 0 0 {name=l77 lab=ob}
C {lab_pin.sym} 2220 200 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l79 lab=reset}
C {lab_pin.sym} 2220 430 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l81 lab=ob}
C {lab_pin.sym} 2220 400 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MPhqa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2520 230 0 0 {name=l84 lab=hq_x}
C {lab_pin.sym} 2480 200 0 0 {name=l85 lab=reset}
C {lab_pin.sym} 2520 200 0 0 {name=l86 lab=vdd}
T {set-reset latch} 2540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MPhqb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l87 lab=hq_x}
C {lab_pin.sym} 2720 230 0 0 {name=l88 lab=qi}
C {lab_pin.sym} 2680 200 0 0 {name=l89 lab=qbi}
C {lab_pin.sym} 2720 200 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNhqa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l91 lab=qi}
C {lab_pin.sym} 2520 430 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 2480 400 0 0 {name=l93 lab=reset}
C {lab_pin.sym} 2520 400 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MNhqb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l95 lab=qi}
C {lab_pin.sym} 2720 430 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2680 400 0 0 {name=l97 lab=qbi}
C {lab_pin.sym} 2720 400 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPhqba l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 3020 230 0 0 {name=l100 lab=hqb_x}
C {lab_pin.sym} 2980 200 0 0 {name=l101 lab=set}
C {lab_pin.sym} 3020 200 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MPhqbb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l103 lab=hqb_x}
C {lab_pin.sym} 3220 230 0 0 {name=l104 lab=qbi}
C {lab_pin.sym} 3180 200 0 0 {name=l105 lab=qi}
C {lab_pin.sym} 3220 200 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNhqba l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l107 lab=qbi}
C {lab_pin.sym} 3020 430 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2980 400 0 0 {name=l109 lab=set}
C {lab_pin.sym} 3020 400 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MNhqbb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l111 lab=qbi}
C {lab_pin.sym} 3220 430 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 3180 400 0 0 {name=l113 lab=qi}
C {lab_pin.sym} 3220 400 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 200 0 0 {name=MPva l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3520 230 0 0 {name=l116 lab=vn}
C {lab_pin.sym} 3480 200 0 0 {name=l117 lab=oa}
C {lab_pin.sym} 3520 200 0 0 {name=l118 lab=vdd}
T {decision seen: small, it loads oa and ob} 3540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 200 0 0 {name=MPvb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3720 230 0 0 {name=l120 lab=vn}
C {lab_pin.sym} 3680 200 0 0 {name=l121 lab=ob}
C {lab_pin.sym} 3720 200 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MNva l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 0 {name=l123 lab=vn}
C {lab_pin.sym} 3520 430 0 0 {name=l124 lab=v_x}
C {lab_pin.sym} 3480 400 0 0 {name=l125 lab=oa}
C {lab_pin.sym} 3520 400 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 400 0 0 {name=MNvb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 370 0 0 {name=l127 lab=v_x}
C {lab_pin.sym} 3720 430 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 3680 400 0 0 {name=l129 lab=ob}
C {lab_pin.sym} 3720 400 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=MPq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1920 730 0 0 {name=l132 lab=q}
C {lab_pin.sym} 1880 700 0 0 {name=l133 lab=qbi}
C {lab_pin.sym} 1920 700 0 0 {name=l134 lab=vdd}
T {output buffers} 1940 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=MNq l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l135 lab=q}
C {lab_pin.sym} 1920 930 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1880 900 0 0 {name=l137 lab=qbi}
C {lab_pin.sym} 1920 900 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=MPqb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2220 730 0 0 {name=l140 lab=qb}
C {lab_pin.sym} 2180 700 0 0 {name=l141 lab=qi}
C {lab_pin.sym} 2220 700 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MNqb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l143 lab=qb}
C {lab_pin.sym} 2220 930 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2180 900 0 0 {name=l145 lab=qi}
C {lab_pin.sym} 2220 900 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 700 0 0 {name=MPv1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 670 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2520 730 0 0 {name=l148 lab=vb}
C {lab_pin.sym} 2480 700 0 0 {name=l149 lab=vn}
C {lab_pin.sym} 2520 700 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MNv1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l151 lab=vb}
C {lab_pin.sym} 2520 930 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 2480 900 0 0 {name=l153 lab=vn}
C {lab_pin.sym} 2520 900 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MPv2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2820 730 0 0 {name=l156 lab=valid}
C {lab_pin.sym} 2780 700 0 0 {name=l157 lab=vb}
C {lab_pin.sym} 2820 700 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNv2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l159 lab=valid}
C {lab_pin.sym} 2820 930 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 2780 900 0 0 {name=l161 lab=vb}
C {lab_pin.sym} 2820 900 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l163 lab=inp}
C {lab_pin.sym} 0 1130 0 0 {name=l164 lab=vss}
T {wire estimate, 1 fF} 20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l165 lab=inn}
C {lab_pin.sym} 200 1130 0 0 {name=l166 lab=vss}
T {wire estimate, 1 fF} 220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l167 lab=thp}
C {lab_pin.sym} 400 1130 0 0 {name=l168 lab=vss}
T {wire estimate, 1 fF} 420 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l169 lab=thn}
C {lab_pin.sym} 600 1130 0 0 {name=l170 lab=vss}
T {wire estimate, 1 fF} 620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l171 lab=stail}
C {lab_pin.sym} 800 1130 0 0 {name=l172 lab=vss}
T {wire estimate, 1 fF} 820 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l173 lab=ttail}
C {lab_pin.sym} 1000 1130 0 0 {name=l174 lab=vss}
T {wire estimate, 1 fF} 1020 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l175 lab=da}
C {lab_pin.sym} 1200 1130 0 0 {name=l176 lab=vss}
T {wire estimate, 1 fF} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l177 lab=db}
C {lab_pin.sym} 1400 1130 0 0 {name=l178 lab=vss}
T {wire estimate, 1 fF} 1420 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l179 lab=oa}
C {lab_pin.sym} 1600 1130 0 0 {name=l180 lab=vss}
T {wire estimate, 2 fF} 1620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l181 lab=ob}
C {lab_pin.sym} 1800 1130 0 0 {name=l182 lab=vss}
T {wire estimate, 2 fF} 1820 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1100 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 0 {name=l183 lab=set}
C {lab_pin.sym} 2000 1130 0 0 {name=l184 lab=vss}
T {wire estimate, 1 fF} 2020 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1100 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 1070 0 0 {name=l185 lab=reset}
C {lab_pin.sym} 2200 1130 0 0 {name=l186 lab=vss}
T {wire estimate, 1 fF} 2220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l187 lab=qi}
C {lab_pin.sym} 2400 1130 0 0 {name=l188 lab=vss}
T {wire estimate, 1 fF} 2420 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1100 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2600 1070 0 0 {name=l189 lab=qbi}
C {lab_pin.sym} 2600 1130 0 0 {name=l190 lab=vss}
T {wire estimate, 1 fF} 2620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1100 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 1070 0 0 {name=l191 lab=vn}
C {lab_pin.sym} 2800 1130 0 0 {name=l192 lab=vss}
T {wire estimate, 1 fF} 2820 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1100 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1070 0 0 {name=l193 lab=vb}
C {lab_pin.sym} 3000 1130 0 0 {name=l194 lab=vss}
T {wire estimate, 1 fF} 3020 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1100 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 1070 0 0 {name=l195 lab=q}
C {lab_pin.sym} 3200 1130 0 0 {name=l196 lab=vss}
T {wire estimate, 2 fF} 3220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 1100 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3400 1070 0 0 {name=l197 lab=qb}
C {lab_pin.sym} 3400 1130 0 0 {name=l198 lab=vss}
T {wire estimate, 2 fF} 3420 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1100 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 1070 0 0 {name=l199 lab=valid}
C {lab_pin.sym} 3600 1130 0 0 {name=l200 lab=vss}
T {wire estimate, 2 fF} 3620 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 1100 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3800 1070 0 0 {name=l201 lab=lclk}
C {lab_pin.sym} 3800 1130 0 0 {name=l202 lab=vss}
T {wire estimate, 3 fF} 3820 1090 0 0 0.2 0.2 {}
