v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a0}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=a1}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=a2}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=a3}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=d0}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=d1}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=d2}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=d3}
C {opin.sym} -150 -300 0 0 {name=p9 lab=y}
C {iopin.sym} -150 -270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -150 -240 0 0 {name=p11 lab=vss}
T {one-hot select, every input sees one NAND2 gate} 0 -120 0 0 0.25 0.25 {}
C {dline_nand2.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l12 sig_type=std_logic lab=a0}
C {lab_pin.sym} -80 0 0 0 {name=l13 sig_type=std_logic lab=d0}
C {lab_pin.sym} 80 -20 0 1 {name=l14 sig_type=std_logic lab=n0}
C {lab_pin.sym} 80 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l17 sig_type=std_logic lab=n0}
C {lab_pin.sym} 250 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire estimate, 1 fF} 270 -10 0 0 0.2 0.2 {}
C {dline_nand2.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} -80 180 0 0 {name=l19 sig_type=std_logic lab=a1}
C {lab_pin.sym} -80 200 0 0 {name=l20 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 180 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 220 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 170 0 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 250 230 0 0 {name=l25 sig_type=std_logic lab=vss}
T {wire estimate, 1 fF} 270 190 0 0 0.2 0.2 {}
C {dline_nand2.sym} 0 400 0 0 {name=x3}
C {lab_pin.sym} -80 380 0 0 {name=l26 sig_type=std_logic lab=a2}
C {lab_pin.sym} -80 400 0 0 {name=l27 sig_type=std_logic lab=d2}
C {lab_pin.sym} 80 380 0 1 {name=l28 sig_type=std_logic lab=n2}
C {lab_pin.sym} 80 400 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 420 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 400 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 370 0 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 250 430 0 0 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate, 1 fF} 270 390 0 0 0.2 0.2 {}
C {dline_nand2.sym} 0 600 0 0 {name=x4}
C {lab_pin.sym} -80 580 0 0 {name=l33 sig_type=std_logic lab=a3}
C {lab_pin.sym} -80 600 0 0 {name=l34 sig_type=std_logic lab=d3}
C {lab_pin.sym} 80 580 0 1 {name=l35 sig_type=std_logic lab=n3}
C {lab_pin.sym} 80 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 620 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 570 0 0 {name=l38 sig_type=std_logic lab=n3}
C {lab_pin.sym} 250 630 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire estimate, 1 fF} 270 590 0 0 0.2 0.2 {}
C {dline_nand4.sym} 600 300 0 0 {name=x5}
C {lab_pin.sym} 520 270 0 0 {name=l40 sig_type=std_logic lab=n0}
C {lab_pin.sym} 520 290 0 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 310 0 0 {name=l42 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 330 0 0 {name=l43 sig_type=std_logic lab=n3}
C {lab_pin.sym} 680 270 0 1 {name=l44 sig_type=std_logic lab=y}
C {lab_pin.sym} 680 290 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 310 0 1 {name=l46 sig_type=std_logic lab=vss}
