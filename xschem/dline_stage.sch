v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=vbn}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=vbp}
C {opin.sym} -100 -200 0 0 {name=p4 lab=out}
C {iopin.sym} -100 -170 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -140 0 0 {name=p6 lab=vss}
T {first inverter: launching fall of m starved by vbn} 0 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l8 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 -100 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {clears m on the fall of in, unstarved, 1.4 um for a 2 ns clear at slow} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 50 0 1 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 20 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 20 0 1 {name=l14 sig_type=std_logic lab=vss}
T {switch, 0.6 um so the starve device sets the current} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNS l=0.25u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 140 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 140 0 1 {name=l18 sig_type=std_logic lab=vss}
T {starve, 5.5/0.25 is 1.4 times the diode, about 63 uA at tt} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l19 sig_type=std_logic lab=m}
C {lab_pin.sym} 300 -70 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wire estimate, 1 fF} 320 -110 0 0 0.2 0.2 {}
T {second inverter: launching rise of out starved by vbp} 600 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPS l=0.25u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 -100 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {starve, 11/0.25 is 0.92 of the pmos diode, about 63 uA at tt} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 0 0 {name=MP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 50 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 20 0 0 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 20 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {switch, 1 um so the starve device sets the current} 660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 140 0 0 {name=l31 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 140 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clears out on the fall of in, unstarved, 1.2 um for a 2 ns clear at slow} 660 130 0 0 0.2 0.2 {}
