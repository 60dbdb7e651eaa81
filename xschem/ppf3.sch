v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* ppf3.sch  three-stage Type II RC polyphase filter
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Stage 1} 100 -110 0 0 0.4 0.4 {}
C {resistor.sym} 140 0 3 0 {name=R10 w=ppf_r1_w l=ppf_r1_l strips=ppf_r1_n}
C {lab_pin.sym} 110 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 140 -20 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 170 0 260 0 {lab=n1_0}
N 260 0 260 50 {lab=n1_0}
C {lab_pin.sym} 260 0 0 1 {name=l3 sig_type=std_logic lab=n1_0}
C {resistor.sym} 140 200 3 0 {name=R11 w=ppf_r1_w l=ppf_r1_l strips=ppf_r1_n}
C {lab_pin.sym} 260 110 0 1 {name=l4 sig_type=std_logic lab=INN}
C {resistor.sym} 140 400 3 0 {name=R12 w=ppf_r1_w l=ppf_r1_l strips=ppf_r1_n}
C {lab_pin.sym} 110 200 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 140 180 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 170 200 260 200 {lab=n1_1}
N 260 200 260 250 {lab=n1_1}
C {lab_pin.sym} 260 200 0 1 {name=l7 sig_type=std_logic lab=n1_1}
C {resistor.sym} 140 600 3 0 {name=R13 w=ppf_r1_w l=ppf_r1_l strips=ppf_r1_n}
C {lab_pin.sym} 260 310 0 1 {name=l8 sig_type=std_logic lab=INP}
C {capacitor.sym} 260 80 0 0 {name=C10 w=ppf_c1_w l=ppf_c1_l}
C {lab_pin.sym} 110 400 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 380 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 170 400 260 400 {lab=n1_2}
N 260 400 260 450 {lab=n1_2}
C {lab_pin.sym} 260 400 0 1 {name=l11 sig_type=std_logic lab=n1_2}
C {capacitor.sym} 260 280 0 0 {name=C11 w=ppf_c1_w l=ppf_c1_l}
C {lab_pin.sym} 260 510 0 1 {name=l12 sig_type=std_logic lab=INP}
C {capacitor.sym} 260 480 0 0 {name=C12 w=ppf_c1_w l=ppf_c1_l}
C {lab_pin.sym} 110 600 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 580 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 170 600 260 600 {lab=n1_3}
N 260 600 260 650 {lab=n1_3}
C {lab_pin.sym} 260 600 0 1 {name=l15 sig_type=std_logic lab=n1_3}
C {capacitor.sym} 260 680 0 0 {name=C13 w=ppf_c1_w l=ppf_c1_l}
C {lab_pin.sym} 260 710 0 1 {name=l16 sig_type=std_logic lab=INN}
T {Stage 2} 460 -110 0 0 0.4 0.4 {}
C {resistor.sym} 500 0 3 0 {name=R20 w=ppf_r2_w l=ppf_r2_l strips=ppf_r2_n}
C {lab_pin.sym} 470 0 0 0 {name=l17 sig_type=std_logic lab=n1_0}
C {lab_pin.sym} 500 -20 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 530 0 620 0 {lab=n2_0}
N 620 0 620 50 {lab=n2_0}
C {lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=n2_0}
C {resistor.sym} 500 200 3 0 {name=R21 w=ppf_r2_w l=ppf_r2_l strips=ppf_r2_n}
C {lab_pin.sym} 620 110 0 1 {name=l20 sig_type=std_logic lab=n1_3}
C {resistor.sym} 500 400 3 0 {name=R22 w=ppf_r2_w l=ppf_r2_l strips=ppf_r2_n}
C {lab_pin.sym} 470 200 0 0 {name=l21 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 500 180 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 530 200 620 200 {lab=n2_1}
N 620 200 620 250 {lab=n2_1}
C {lab_pin.sym} 620 200 0 1 {name=l23 sig_type=std_logic lab=n2_1}
C {resistor.sym} 500 600 3 0 {name=R23 w=ppf_r2_w l=ppf_r2_l strips=ppf_r2_n}
C {lab_pin.sym} 620 310 0 1 {name=l24 sig_type=std_logic lab=n1_0}
C {capacitor.sym} 620 80 0 0 {name=C20 w=ppf_c2_w l=ppf_c2_l}
C {lab_pin.sym} 470 400 0 0 {name=l25 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 500 380 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 530 400 620 400 {lab=n2_2}
N 620 400 620 450 {lab=n2_2}
C {lab_pin.sym} 620 400 0 1 {name=l27 sig_type=std_logic lab=n2_2}
C {capacitor.sym} 620 280 0 0 {name=C21 w=ppf_c2_w l=ppf_c2_l}
C {lab_pin.sym} 620 510 0 1 {name=l28 sig_type=std_logic lab=n1_1}
C {capacitor.sym} 620 480 0 0 {name=C22 w=ppf_c2_w l=ppf_c2_l}
C {lab_pin.sym} 470 600 0 0 {name=l29 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 500 580 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 530 600 620 600 {lab=n2_3}
N 620 600 620 650 {lab=n2_3}
C {lab_pin.sym} 620 600 0 1 {name=l31 sig_type=std_logic lab=n2_3}
C {capacitor.sym} 620 680 0 0 {name=C23 w=ppf_c2_w l=ppf_c2_l}
C {lab_pin.sym} 620 710 0 1 {name=l32 sig_type=std_logic lab=n1_2}
T {Stage 3} 820 -110 0 0 0.4 0.4 {}
C {resistor.sym} 860 0 3 0 {name=R30 w=ppf_r3_w l=ppf_r3_l strips=ppf_r3_n}
C {lab_pin.sym} 830 0 0 0 {name=l33 sig_type=std_logic lab=n2_0}
C {lab_pin.sym} 860 -20 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 890 0 980 0 {lab=OIP}
N 980 0 980 50 {lab=OIP}
C {lab_pin.sym} 980 0 0 1 {name=l35 sig_type=std_logic lab=OIP}
C {resistor.sym} 860 200 3 0 {name=R31 w=ppf_r3_w l=ppf_r3_l strips=ppf_r3_n}
C {lab_pin.sym} 980 110 0 1 {name=l36 sig_type=std_logic lab=n2_3}
C {resistor.sym} 860 400 3 0 {name=R32 w=ppf_r3_w l=ppf_r3_l strips=ppf_r3_n}
C {lab_pin.sym} 830 200 0 0 {name=l37 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 860 180 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 890 200 980 200 {lab=OQP}
N 980 200 980 250 {lab=OQP}
C {lab_pin.sym} 980 200 0 1 {name=l39 sig_type=std_logic lab=OQP}
C {resistor.sym} 860 600 3 0 {name=R33 w=ppf_r3_w l=ppf_r3_l strips=ppf_r3_n}
C {lab_pin.sym} 980 310 0 1 {name=l40 sig_type=std_logic lab=n2_0}
C {capacitor.sym} 980 80 0 0 {name=C30 w=ppf_c3_w l=ppf_c3_l}
C {lab_pin.sym} 830 400 0 0 {name=l41 sig_type=std_logic lab=n2_2}
C {lab_pin.sym} 860 380 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 890 400 980 400 {lab=OIN}
N 980 400 980 450 {lab=OIN}
C {lab_pin.sym} 980 400 0 1 {name=l43 sig_type=std_logic lab=OIN}
C {capacitor.sym} 980 280 0 0 {name=C31 w=ppf_c3_w l=ppf_c3_l}
C {lab_pin.sym} 980 510 0 1 {name=l44 sig_type=std_logic lab=n2_1}
C {capacitor.sym} 980 480 0 0 {name=C32 w=ppf_c3_w l=ppf_c3_l}
C {lab_pin.sym} 830 600 0 0 {name=l45 sig_type=std_logic lab=n2_3}
C {lab_pin.sym} 860 580 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 890 600 980 600 {lab=OQN}
N 980 600 980 650 {lab=OQN}
C {lab_pin.sym} 980 600 0 1 {name=l47 sig_type=std_logic lab=OQN}
C {capacitor.sym} 980 680 0 0 {name=C33 w=ppf_c3_w l=ppf_c3_l}
C {lab_pin.sym} 980 710 0 1 {name=l48 sig_type=std_logic lab=n2_2}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {opin.sym} -200 80 0 0 {name=p3 lab=OIP}
C {opin.sym} -200 120 0 0 {name=p4 lab=OQP}
C {opin.sym} -200 160 0 0 {name=p5 lab=OIN}
C {opin.sym} -200 200 0 0 {name=p6 lab=OQN}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
