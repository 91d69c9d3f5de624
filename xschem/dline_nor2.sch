v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=b}
C {opin.sym} -100 -200 0 0 {name=p3 lab=y}
C {iopin.sym} -100 -170 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=i}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {static select decode, small} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l10 sig_type=std_logic lab=i}
C {lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 20 0 0 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 50 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 20 0 0 {name=l16 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 20 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 1 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 20 0 0 {name=l20 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 20 0 1 {name=l21 sig_type=std_logic lab=vss}
