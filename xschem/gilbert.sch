v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* gilbert.sch  folded Gilbert cell with squaring-pair tails
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {gilbert  folded Gilbert cell with squaring-pair tails} -270 -400 0 0 0.5 0.5 {}
T {tail A} 180 -240 0 0 0.3 0.3 {}
T {tail B} 680 -240 0 0 0.3 0.3 {}
C {nfet.sym} 100 -40 0 0 {name=MRA1 w=gc_w l=gc_rf_l m=gc_rf_nf}
C {nfet.sym} 340 -40 0 1 {name=MRA2 w=gc_w l=gc_rf_l m=gc_rf_nf}
C {nfet.sym} 600 -40 0 0 {name=MRB1 w=gc_w l=gc_rf_l m=gc_rf_nf}
C {nfet.sym} 840 -40 0 1 {name=MRB2 w=gc_w l=gc_rf_l m=gc_rf_nf}
C {lab_pin.sym} 80 -40 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 360 -40 0 1 {name=l2 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 80 120 0 0 {name=l3 sig_type=std_logic lab=SQP}
C {lab_pin.sym} 360 120 0 1 {name=l4 sig_type=std_logic lab=SQN}
N 120 -40 160 -40 {lab=VSS}
C {lab_pin.sym} 160 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 320 -40 280 -40 {lab=VSS}
C {lab_pin.sym} 280 -40 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 120 -10 120 20 {lab=TA}
N 120 20 220 20 {lab=TA}
N 220 20 320 20 {lab=TA}
N 320 -10 320 20 {lab=TA}
C {lab_pin.sym} 220 20 0 0 {name=l7 sig_type=std_logic lab=TA}
N 120 20 120 90 {lab=TA}
N 320 20 320 90 {lab=TA}
N 120 120 120 150 {lab=VSS}
N 120 150 120 240 {lab=VSS}
N 320 120 320 150 {lab=VSS}
N 320 150 320 240 {lab=VSS}
C {nfet.sym} 100 120 0 0 {name=MSA1 w=gc_w l=gc_sq_l m=gc_sq_nf}
C {nfet.sym} 340 120 0 1 {name=MSA2 w=gc_w l=gc_sq_l m=gc_sq_nf}
C {nfet.sym} 600 120 0 0 {name=MSB1 w=gc_w l=gc_sq_l m=gc_sq_nf}
C {nfet.sym} 840 120 0 1 {name=MSB2 w=gc_w l=gc_sq_l m=gc_sq_nf}
C {lab_pin.sym} 580 -40 0 0 {name=l8 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 860 -40 0 1 {name=l9 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 580 120 0 0 {name=l10 sig_type=std_logic lab=SQP}
C {lab_pin.sym} 860 120 0 1 {name=l11 sig_type=std_logic lab=SQN}
N 620 -40 660 -40 {lab=VSS}
C {lab_pin.sym} 660 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 820 -40 780 -40 {lab=VSS}
C {lab_pin.sym} 780 -40 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 620 -10 620 20 {lab=TB}
N 620 20 720 20 {lab=TB}
N 720 20 820 20 {lab=TB}
N 820 -10 820 20 {lab=TB}
C {lab_pin.sym} 720 20 0 0 {name=l14 sig_type=std_logic lab=TB}
N 620 20 620 90 {lab=TB}
N 820 20 820 90 {lab=TB}
N 620 120 620 150 {lab=VSS}
N 620 150 620 240 {lab=VSS}
N 820 120 820 150 {lab=VSS}
N 820 150 820 240 {lab=VSS}
N 120 -70 120 -180 {lab=OUTN}
N 320 -70 320 -140 {lab=OUTP}
N 620 -70 620 -140 {lab=OUTP}
N 820 -70 820 -180 {lab=OUTN}
N 320 -140 620 -140 {lab=OUTP}
N 120 -180 820 -180 {lab=OUTN}
N 620 -140 700 -140 {lab=OUTP}
C {lab_pin.sym} 700 -140 0 1 {name=l15 sig_type=std_logic lab=OUTP}
N 820 -180 900 -180 {lab=OUTN}
C {lab_pin.sym} 900 -180 0 1 {name=l16 sig_type=std_logic lab=OUTN}
N 40 240 120 240 {lab=VSS}
N 120 240 320 240 {lab=VSS}
N 320 240 620 240 {lab=VSS}
N 620 240 820 240 {lab=VSS}
C {lab_pin.sym} 40 240 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {control pair} 1060 60 0 0 0.3 0.3 {}
C {pfet.sym} 1000 -80 0 0 {name=MC1 w=gc_w l=gc_ctl_l m=gc_ctl_nf}
C {pfet.sym} 1240 -80 0 1 {name=MC2 w=gc_w l=gc_ctl_l m=gc_ctl_nf}
C {pfet.sym} 1100 -230 0 0 {name=MT w=gc_w l=gc_tail_l m=gc_tail_nf}
C {lab_pin.sym} 1080 -230 0 0 {name=l18 sig_type=std_logic lab=VBP}
N 1120 -230 1120 -260 {lab=VDD}
N 1120 -260 1120 -300 {lab=VDD}
N 1120 -300 1060 -300 {lab=VDD}
C {lab_pin.sym} 1060 -300 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 1120 -200 1120 -170 {lab=PS}
N 1120 -170 1120 -140 {lab=PS}
N 1120 -170 1160 -170 {lab=PS}
C {lab_pin.sym} 1160 -170 0 1 {name=l20 sig_type=std_logic lab=PS}
N 1020 -110 1020 -140 {lab=PS}
N 1020 -140 1120 -140 {lab=PS}
N 1120 -140 1220 -140 {lab=PS}
N 1220 -140 1220 -110 {lab=PS}
N 1020 -80 1020 -110 {lab=PS}
N 1220 -80 1220 -110 {lab=PS}
C {lab_pin.sym} 980 -80 0 0 {name=l21 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1260 -80 0 1 {name=l22 sig_type=std_logic lab=VCN}
N 1020 -50 1020 -10 {lab=TA}
C {lab_pin.sym} 1020 -10 0 0 {name=l23 sig_type=std_logic lab=TA}
N 1220 -50 1220 -10 {lab=TB}
C {lab_pin.sym} 1220 -10 0 1 {name=l24 sig_type=std_logic lab=TB}
C {ipin.sym} -250 -220 0 0 {name=p1 lab=RFP}
C {ipin.sym} -250 -180 0 0 {name=p2 lab=RFN}
C {ipin.sym} -250 -140 0 0 {name=p3 lab=SQP}
C {ipin.sym} -250 -100 0 0 {name=p4 lab=SQN}
C {ipin.sym} -250 -60 0 0 {name=p5 lab=VCP}
C {ipin.sym} -250 -20 0 0 {name=p6 lab=VCN}
C {ipin.sym} -250 20 0 0 {name=p7 lab=VBP}
C {opin.sym} 1440 -220 0 0 {name=p8 lab=OUTP}
C {opin.sym} 1440 -180 0 0 {name=p9 lab=OUTN}
C {iopin.sym} -250 80 0 0 {name=p10 lab=VDD}
C {iopin.sym} -250 120 0 0 {name=p11 lab=VSS}
