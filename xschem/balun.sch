v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* balun.sch  common-gate common-source active balun
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {balun  common-gate common-source active balun} -220 -420 0 0 0.5 0.5 {}
T {replica} 120 -330 0 0 0.3 0.3 {}
C {nfet.sym} 500 -80 0 0 {name=M1 w=bl_w l=bl_l m=bl_m1_nf}
C {nfet.sym} 500 60 0 0 {name=M2 w=bl_w l=bl_l m=bl_m2_nf}
N 170 -110 170 -140 {lab=IBAL}
N 170 -140 110 -140 {lab=IBAL}
N 110 -140 110 -80 {lab=IBAL}
N 110 -80 130 -80 {lab=IBAL}
N 110 -140 60 -140 {lab=IBAL}
C {lab_pin.sym} 60 -140 0 0 {name=l1 sig_type=std_logic lab=IBAL}
N 170 -80 170 -50 {lab=INR}
N 170 -50 170 -10 {lab=INR}
N 170 -10 170 30 {lab=INR}
N 170 -10 110 -10 {lab=INR}
N 110 -10 110 60 {lab=INR}
N 110 60 130 60 {lab=INR}
C {lab_pin.sym} 110 -10 0 0 {name=l2 sig_type=std_logic lab=INR}
N 170 60 170 90 {lab=VSS}
C {nfet.sym} 780 60 0 0 {name=M3 w=bl_w l=bl_l m=bl_m3_nf}
N 170 -140 260 -140 {lab=IBAL}
N 260 -140 260 30 {lab=IBAL}
N 260 -140 400 -140 {lab=IBAL}
N 400 -140 400 -80 {lab=IBAL}
N 400 -80 480 -80 {lab=IBAL}
T {common gate} 460 -330 0 0 0.3 0.3 {}
C {nfet.sym} 150 -80 0 0 {name=M1R w=bl_w l=bl_l m=bl_m1r_nf}
C {nfet.sym} 150 60 0 0 {name=M2R w=bl_w l=bl_l m=bl_m2r_nf}
C {resistor.sym} 520 -200 0 0 {name=RCG w=bl_rl_w l=bl_rl_l strips=bl_rl_n}
N 540 -200 580 -200 {lab=VSS}
C {lab_pin.sym} 580 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 520 -230 520 -280 {lab=VDD}
N 520 -170 520 -140 {lab=OUTP}
N 520 -140 520 -110 {lab=OUTP}
N 520 -140 600 -140 {lab=OUTP}
C {lab_pin.sym} 600 -140 0 1 {name=l4 sig_type=std_logic lab=OUTP}
N 520 -80 520 -50 {lab=RFIN}
N 520 -50 520 -10 {lab=RFIN}
N 520 -10 520 30 {lab=RFIN}
N 520 -10 460 -10 {lab=RFIN}
N 460 -10 460 60 {lab=RFIN}
N 460 60 480 60 {lab=RFIN}
N 460 -10 420 -10 {lab=RFIN}
C {lab_pin.sym} 420 -10 0 0 {name=l5 sig_type=std_logic lab=RFIN}
N 520 60 520 90 {lab=VSS}
T {common source} 740 -330 0 0 0.3 0.3 {}
C {resistor.sym} 800 -200 0 0 {name=RCS w=bl_rs_w l=bl_rs_l strips=bl_rs_n}
C {capacitor.sym} 260 60 0 0 {name=CG w=bl_cg_w l=bl_cg_w}
N 820 -200 860 -200 {lab=VSS}
C {lab_pin.sym} 860 -200 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 800 -230 800 -280 {lab=VDD}
N 800 -170 800 -140 {lab=OUTN}
N 800 -140 800 30 {lab=OUTN}
N 800 -140 880 -140 {lab=OUTN}
C {lab_pin.sym} 880 -140 0 1 {name=l7 sig_type=std_logic lab=OUTN}
N 520 -10 680 -10 {lab=RFIN}
N 680 -10 680 60 {lab=RFIN}
N 680 60 760 60 {lab=RFIN}
N 800 60 800 90 {lab=VSS}
N 60 -280 520 -280 {lab=VDD}
N 520 -280 800 -280 {lab=VDD}
C {lab_pin.sym} 60 -280 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 60 240 170 240 {lab=VSS}
N 170 240 260 240 {lab=VSS}
N 260 240 520 240 {lab=VSS}
N 520 240 800 240 {lab=VSS}
C {lab_pin.sym} 60 240 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 170 90 170 240 {lab=VSS}
N 520 90 520 240 {lab=VSS}
N 800 90 800 240 {lab=VSS}
N 260 90 260 240 {lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=RFIN}
C {opin.sym} 1020 -120 0 0 {name=p2 lab=OUTP}
C {opin.sym} 1020 -80 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=IBAL}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p6 lab=VSS}
