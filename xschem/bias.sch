v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* bias.sch  replica bias network fed from IBIAS
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias  replica bias network fed from IBIAS} -220 -420 0 0 0.5 0.5 {}
T {reference} 60 -330 0 0 0.3 0.3 {}
C {nfet.sym} 100 170 0 1 {name=MN0 w=bs_w l=bs_n_l m=bs_n0_nf}
C {nfet.sym} 200 170 0 0 {name=MN1 w=bs_w l=bs_n_l m=bs_n1_nf}
C {pfet.sym} 200 -180 0 0 {name=MP0 w=bs_w l=bs_p_l m=bs_p0_nf}
N 220 -150 220 -100 {lab=VBP}
N 220 -100 160 -100 {lab=VBP}
N 160 -100 160 -180 {lab=VBP}
N 160 -180 180 -180 {lab=VBP}
N 220 -100 220 -40 {lab=VBP}
N 220 -40 220 140 {lab=VBP}
N 220 -40 280 -40 {lab=VBP}
C {lab_pin.sym} 280 -40 0 1 {name=l1 sig_type=std_logic lab=VBP}
N 80 140 80 100 {lab=IBIAS}
N 80 100 150 100 {lab=IBIAS}
N 150 100 150 170 {lab=IBIAS}
N 120 170 150 170 {lab=IBIAS}
N 150 170 180 170 {lab=IBIAS}
N 80 100 40 100 {lab=IBIAS}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
T {replica} 440 -330 0 0 0.3 0.3 {}
C {pfet.sym} 480 -180 0 0 {name=MPS w=bs_w l=bs_p_l m=bs_ps_nf}
C {pfet.sym} 980 -180 0 0 {name=MPB w=bs_w l=bs_p_l m=bs_pb_nf}
C {nfet.sym} 480 70 0 0 {name=MBR w=bs_w l=bs_rf_l m=bs_rf_nf}
C {nfet.sym} 480 170 0 0 {name=MBS w=bs_w l=bs_sq_l m=bs_sq_nf}
C {lab_pin.sym} 460 -180 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 500 -150 500 -110 {lab=VRF}
N 500 -110 500 -80 {lab=VRF}
N 500 -110 420 -110 {lab=VRF}
N 420 -110 420 70 {lab=VRF}
N 420 70 460 70 {lab=VRF}
N 520 -50 560 -50 {lab=VSS}
C {lab_pin.sym} 560 -50 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 500 -20 500 10 {lab=VSQ}
N 500 10 500 40 {lab=VSQ}
N 500 70 540 70 {lab=VSS}
C {lab_pin.sym} 540 70 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 500 100 500 120 {lab=TR}
N 500 120 500 140 {lab=TR}
N 500 120 540 120 {lab=TR}
C {lab_pin.sym} 540 120 0 1 {name=l6 sig_type=std_logic lab=TR}
C {lab_pin.sym} 460 170 0 0 {name=l7 sig_type=std_logic lab=VSQ}
C {resistor.sym} 500 -50 0 0 {name=RS w=bs_rs_w l=bs_rs_l strips=bs_rs_n}
C {capacitor.sym} 760 170 0 0 {name=CRF w=bs_cd_w l=bs_cd_w}
N 500 10 650 10 {lab=VSQ}
N 650 10 650 140 {lab=VSQ}
N 650 10 700 10 {lab=VSQ}
C {lab_pin.sym} 700 10 0 1 {name=l8 sig_type=std_logic lab=VSQ}
N 500 -110 760 -110 {lab=VRF}
N 760 -110 760 140 {lab=VRF}
N 760 -110 840 -110 {lab=VRF}
C {lab_pin.sym} 840 -110 0 1 {name=l9 sig_type=std_logic lab=VRF}
T {balun gate} 920 -330 0 0 0.3 0.3 {}
C {capacitor.sym} 650 170 0 0 {name=CSQ w=bs_cd_w l=bs_cd_w}
C {lab_pin.sym} 960 -180 0 0 {name=l10 sig_type=std_logic lab=VBP}
N 1000 -150 1000 -100 {lab=IBAL}
C {lab_pin.sym} 1000 -100 0 1 {name=l11 sig_type=std_logic lab=IBAL}
N 220 -180 220 -210 {lab=VDD}
N 220 -210 220 -260 {lab=VDD}
N 500 -180 500 -210 {lab=VDD}
N 500 -210 500 -260 {lab=VDD}
N 1000 -180 1000 -210 {lab=VDD}
N 1000 -210 1000 -260 {lab=VDD}
N 80 170 80 200 {lab=VSS}
N 80 200 80 260 {lab=VSS}
N 220 170 220 200 {lab=VSS}
N 220 200 220 260 {lab=VSS}
N 500 170 500 200 {lab=VSS}
N 500 200 500 260 {lab=VSS}
N 650 200 650 260 {lab=VSS}
N 760 200 760 260 {lab=VSS}
N 40 -260 220 -260 {lab=VDD}
N 220 -260 500 -260 {lab=VDD}
N 500 -260 1000 -260 {lab=VDD}
C {lab_pin.sym} 40 -260 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 40 260 80 260 {lab=VSS}
N 80 260 220 260 {lab=VSS}
N 220 260 500 260 {lab=VSS}
N 500 260 650 260 {lab=VSS}
N 650 260 760 260 {lab=VSS}
C {lab_pin.sym} 40 260 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 1200 -100 0 0 {name=p2 lab=VRF}
C {opin.sym} 1200 -60 0 0 {name=p3 lab=VSQ}
C {opin.sym} 1200 -20 0 0 {name=p4 lab=VBP}
C {opin.sym} 1200 20 0 0 {name=p5 lab=IBAL}
C {iopin.sym} -200 -40 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p7 lab=VSS}
