v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=c}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=d}
C {opin.sym} -100 -200 0 0 {name=p5 lab=y}
C {iopin.sym} -100 -170 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 -140 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {1.2 um each, one device makes the rising edge} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -100 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 520 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -70 0 1 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 -100 0 0 {name=l18 sig_type=std_logic lab=c}
C {lab_pin.sym} 1020 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -70 0 1 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 -100 0 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 1520 -100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l24 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 70 0 1 {name=l25 sig_type=std_logic lab=i1}
C {lab_pin.sym} -20 40 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 40 0 1 {name=l27 sig_type=std_logic lab=vss}
T {1.5 um, four in series clear the output} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l28 sig_type=std_logic lab=i1}
C {lab_pin.sym} 20 190 0 1 {name=l29 sig_type=std_logic lab=i2}
C {lab_pin.sym} -20 160 0 0 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l32 sig_type=std_logic lab=i2}
C {lab_pin.sym} 20 310 0 1 {name=l33 sig_type=std_logic lab=i3}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 280 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l36 sig_type=std_logic lab=i3}
C {lab_pin.sym} 20 430 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l38 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 400 0 1 {name=l39 sig_type=std_logic lab=vss}
