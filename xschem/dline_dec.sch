v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=s0}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=s1}
C {opin.sym} -150 -300 0 0 {name=p3 lab=d0}
C {opin.sym} -150 -270 0 0 {name=p4 lab=d1}
C {opin.sym} -150 -240 0 0 {name=p5 lab=d2}
C {opin.sym} -150 -210 0 0 {name=p6 lab=d3}
C {iopin.sym} -150 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -150 -150 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=sb0}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {select inverters, static, minimum} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l13 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 20 50 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 20 0 0 {name=l15 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -70 0 1 {name=l18 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 280 -100 0 0 {name=l19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l21 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 320 50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 20 0 0 {name=l23 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 20 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l25 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 600 -70 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire estimate, 1 fF} 620 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l27 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 800 -70 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate, 1 fF} 820 -110 0 0 0.2 0.2 {}
C {dline_nor2.sym} 0 200 0 0 {name=x1}
C {lab_pin.sym} -80 180 0 0 {name=l29 sig_type=std_logic lab=s0}
C {lab_pin.sym} -80 200 0 0 {name=l30 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 180 0 1 {name=l31 sig_type=std_logic lab=d0}
C {lab_pin.sym} 80 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 220 0 1 {name=l33 sig_type=std_logic lab=vss}
C {dline_nor2.sym} 0 340 0 0 {name=x2}
C {lab_pin.sym} -80 320 0 0 {name=l34 sig_type=std_logic lab=sb0}
C {lab_pin.sym} -80 340 0 0 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 320 0 1 {name=l36 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 340 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 360 0 1 {name=l38 sig_type=std_logic lab=vss}
C {dline_nor2.sym} 0 480 0 0 {name=x3}
C {lab_pin.sym} -80 460 0 0 {name=l39 sig_type=std_logic lab=s0}
C {lab_pin.sym} -80 480 0 0 {name=l40 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 80 460 0 1 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 80 480 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 500 0 1 {name=l43 sig_type=std_logic lab=vss}
C {dline_nor2.sym} 0 620 0 0 {name=x4}
C {lab_pin.sym} -80 600 0 0 {name=l44 sig_type=std_logic lab=sb0}
C {lab_pin.sym} -80 620 0 0 {name=l45 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 80 600 0 1 {name=l46 sig_type=std_logic lab=d3}
C {lab_pin.sym} 80 620 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 640 0 1 {name=l48 sig_type=std_logic lab=vss}
