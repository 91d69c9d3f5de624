v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=tmpl}
C {ipin.sym} 40 -280 0 0 {name=p4 lab=rstb}
C {opin.sym} 40 -240 0 0 {name=p5 lab=outp}
C {opin.sym} 40 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} 40 -160 0 0 {name=p7 lab=vbmix}
C {iopin.sym} 40 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 -80 0 0 {name=p9 lab=vss}
T {Clocked correlator and integrator} 40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=gp}
T {coupling, about 100 fF} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 720 30 0 0 {name=l4 lab=gn}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=R1 w=0.5u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l5 lab=vbmix}
C {lab_pin.sym} 1140 30 0 0 {name=l6 lab=gp}
T {gate bias, 8.8 kohm, about 1 ns with the gate} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R2 w=0.5u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l7 lab=vbmix}
C {lab_pin.sym} 1560 30 0 0 {name=l8 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=M1 l=0.3u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 2000 30 0 0 {name=l10 lab=tp}
C {lab_pin.sym} 1960 0 0 0 {name=l11 lab=gp}
C {lab_pin.sym} 2000 0 0 0 {name=l12 lab=vss}
T {discharge, W/L 40 for weak inversion, 3.6 um2 for the offset share} 1920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M2 l=0.3u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 2420 30 0 0 {name=l14 lab=tn}
C {lab_pin.sym} 2380 0 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 320 330 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l19 lab=tmpl}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=vss}
T {template switch, two fingers} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l21 lab=tn}
C {lab_pin.sym} 740 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l23 lab=tmpl}
C {lab_pin.sym} 740 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1160 330 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1120 300 0 0 {name=l27 lab=rstb}
C {lab_pin.sym} 1160 300 0 0 {name=l28 lab=vdd}
T {precharge} 1080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 330 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1540 300 0 0 {name=l31 lab=rstb}
C {lab_pin.sym} 1580 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1980 300 0 0 {name=C3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 270 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1980 330 0 0 {name=l34 lab=vss}
T {integrating cap, about 130 fF} 1920 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C4 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 2400 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l49 lab=tp}
C {lab_pin.sym} 320 930 0 0 {name=l50 lab=tp}
C {lab_pin.sym} 280 900 0 0 {name=l51 lab=tmplb}
C {lab_pin.sym} 320 900 0 0 {name=l52 lab=vss}
T {dummy, half a switch, takes back its charge} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l53 lab=tn}
C {lab_pin.sym} 740 930 0 0 {name=l54 lab=tn}
C {lab_pin.sym} 700 900 0 0 {name=l55 lab=tmplb}
C {lab_pin.sym} 740 900 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 900 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1160 930 0 0 {name=l58 lab=tmplb}
C {lab_pin.sym} 1120 900 0 0 {name=l59 lab=tmpl}
C {lab_pin.sym} 1160 900 0 0 {name=l60 lab=vdd}
T {dummy driver} 1080 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l61 lab=tmplb}
C {lab_pin.sym} 1580 930 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1540 900 0 0 {name=l63 lab=tmpl}
C {lab_pin.sym} 1580 900 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 900 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l65 lab=tp}
C {lab_pin.sym} 2000 930 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1960 900 0 0 {name=l67 lab=vbmix}
C {lab_pin.sym} 2000 900 0 0 {name=l68 lab=vss}
T {keeper, holds tp low so the template start hardly kicks the gate} 1920 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 2420 930 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2380 900 0 0 {name=l71 lab=vbmix}
C {lab_pin.sym} 2420 900 0 0 {name=l72 lab=vss}
