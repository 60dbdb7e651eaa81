v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* bb_mux.sch  transmission-gate multiplexers of the baseband controls
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bb_mux  transmission-gate multiplexers of the controls} -240 -300 0 0 0.5 0.5 {}
T {TEST inverter} 20 -200 0 0 0.3 0.3 {}
C {nfet.sym} 100 80 0 0 {name=MINVN w=mx_w l=mx_l m=mx_inv_n_nf}
C {pfet.sym} 100 -40 0 0 {name=MINVP w=mx_w l=mx_l m=mx_inv_p_nf}
N 120 -40 120 -70 {lab=VDD}
N 120 -70 120 -100 {lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 120 80 120 110 {lab=VSS}
N 120 110 120 140 {lab=VSS}
C {lab_pin.sym} 120 140 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 120 -10 120 20 {lab=TESTB}
N 120 20 120 50 {lab=TESTB}
N 120 20 180 20 {lab=TESTB}
C {lab_pin.sym} 180 20 0 1 {name=l3 sig_type=std_logic lab=TESTB}
N 80 -40 60 -40 {lab=TEST}
N 60 -40 60 20 {lab=TEST}
N 60 20 60 80 {lab=TEST}
N 60 80 80 80 {lab=TEST}
N 60 20 20 20 {lab=TEST}
C {lab_pin.sym} 20 20 0 0 {name=l4 sig_type=std_logic lab=TEST}
T {CIP} 220 -110 0 0 0.3 0.3 {}
C {nfet.sym} 400 0 0 1 {name=MFCIPN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 600 0 2 1 {name=MFCIPP w=mx_w l=mx_l m=mx_p_nf}
N 380 0 300 0 {lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 620 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=TEST}
N 380 -30 380 -60 {lab=CIP}
N 380 -60 620 -60 {lab=CIP}
N 620 -60 620 -30 {lab=CIP}
N 380 30 380 60 {lab=VCIP}
N 380 60 620 60 {lab=VCIP}
N 620 60 620 30 {lab=VCIP}
N 380 60 340 60 {lab=VCIP}
C {lab_pin.sym} 340 60 0 0 {name=l9 sig_type=std_logic lab=VCIP}
C {nfet.sym} 980 0 0 1 {name=MTCIPN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 1180 0 2 1 {name=MTCIPP w=mx_w l=mx_l m=mx_p_nf}
N 960 0 880 0 {lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 1200 0 1280 0 {lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l12 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1160 0 0 0 {name=l13 sig_type=std_logic lab=TESTB}
N 960 -30 960 -60 {lab=CIP}
N 960 -60 1200 -60 {lab=CIP}
N 1200 -60 1200 -30 {lab=CIP}
N 960 30 960 60 {lab=TVCIP}
N 960 60 1200 60 {lab=TVCIP}
N 1200 60 1200 30 {lab=TVCIP}
N 960 60 920 60 {lab=TVCIP}
C {lab_pin.sym} 920 60 0 0 {name=l14 sig_type=std_logic lab=TVCIP}
N 620 -60 960 -60 {lab=CIP}
N 1200 -60 1280 -60 {lab=CIP}
C {lab_pin.sym} 1280 -60 0 1 {name=l15 sig_type=std_logic lab=CIP}
T {CIN} 220 130 0 0 0.3 0.3 {}
C {nfet.sym} 400 240 0 1 {name=MFCINN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 600 240 2 1 {name=MFCINP w=mx_w l=mx_l m=mx_p_nf}
N 380 240 300 240 {lab=VSS}
C {lab_pin.sym} 300 240 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 620 240 700 240 {lab=VDD}
C {lab_pin.sym} 700 240 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 240 0 1 {name=l18 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 580 240 0 0 {name=l19 sig_type=std_logic lab=TEST}
N 380 210 380 180 {lab=CIN}
N 380 180 620 180 {lab=CIN}
N 620 180 620 210 {lab=CIN}
N 380 270 380 300 {lab=VCIN}
N 380 300 620 300 {lab=VCIN}
N 620 300 620 270 {lab=VCIN}
N 380 300 340 300 {lab=VCIN}
C {lab_pin.sym} 340 300 0 0 {name=l20 sig_type=std_logic lab=VCIN}
C {nfet.sym} 980 240 0 1 {name=MTCINN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 1180 240 2 1 {name=MTCINP w=mx_w l=mx_l m=mx_p_nf}
N 960 240 880 240 {lab=VSS}
C {lab_pin.sym} 880 240 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 1200 240 1280 240 {lab=VDD}
C {lab_pin.sym} 1280 240 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 240 0 1 {name=l23 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1160 240 0 0 {name=l24 sig_type=std_logic lab=TESTB}
N 960 210 960 180 {lab=CIN}
N 960 180 1200 180 {lab=CIN}
N 1200 180 1200 210 {lab=CIN}
N 960 270 960 300 {lab=TVCIN}
N 960 300 1200 300 {lab=TVCIN}
N 1200 300 1200 270 {lab=TVCIN}
N 960 300 920 300 {lab=TVCIN}
C {lab_pin.sym} 920 300 0 0 {name=l25 sig_type=std_logic lab=TVCIN}
N 620 180 960 180 {lab=CIN}
N 1200 180 1280 180 {lab=CIN}
C {lab_pin.sym} 1280 180 0 1 {name=l26 sig_type=std_logic lab=CIN}
T {CQP} 220 370 0 0 0.3 0.3 {}
C {nfet.sym} 400 480 0 1 {name=MFCQPN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 600 480 2 1 {name=MFCQPP w=mx_w l=mx_l m=mx_p_nf}
N 380 480 300 480 {lab=VSS}
C {lab_pin.sym} 300 480 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 620 480 700 480 {lab=VDD}
C {lab_pin.sym} 700 480 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l29 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 580 480 0 0 {name=l30 sig_type=std_logic lab=TEST}
N 380 450 380 420 {lab=CQP}
N 380 420 620 420 {lab=CQP}
N 620 420 620 450 {lab=CQP}
N 380 510 380 540 {lab=VCQP}
N 380 540 620 540 {lab=VCQP}
N 620 540 620 510 {lab=VCQP}
N 380 540 340 540 {lab=VCQP}
C {lab_pin.sym} 340 540 0 0 {name=l31 sig_type=std_logic lab=VCQP}
C {nfet.sym} 980 480 0 1 {name=MTCQPN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 1180 480 2 1 {name=MTCQPP w=mx_w l=mx_l m=mx_p_nf}
N 960 480 880 480 {lab=VSS}
C {lab_pin.sym} 880 480 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1200 480 1280 480 {lab=VDD}
C {lab_pin.sym} 1280 480 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 480 0 1 {name=l34 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1160 480 0 0 {name=l35 sig_type=std_logic lab=TESTB}
N 960 450 960 420 {lab=CQP}
N 960 420 1200 420 {lab=CQP}
N 1200 420 1200 450 {lab=CQP}
N 960 510 960 540 {lab=TVCQP}
N 960 540 1200 540 {lab=TVCQP}
N 1200 540 1200 510 {lab=TVCQP}
N 960 540 920 540 {lab=TVCQP}
C {lab_pin.sym} 920 540 0 0 {name=l36 sig_type=std_logic lab=TVCQP}
N 620 420 960 420 {lab=CQP}
N 1200 420 1280 420 {lab=CQP}
C {lab_pin.sym} 1280 420 0 1 {name=l37 sig_type=std_logic lab=CQP}
T {CQN} 220 610 0 0 0.3 0.3 {}
C {nfet.sym} 400 720 0 1 {name=MFCQNN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 600 720 2 1 {name=MFCQNP w=mx_w l=mx_l m=mx_p_nf}
N 380 720 300 720 {lab=VSS}
C {lab_pin.sym} 300 720 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 620 720 700 720 {lab=VDD}
C {lab_pin.sym} 700 720 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 720 0 1 {name=l40 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 580 720 0 0 {name=l41 sig_type=std_logic lab=TEST}
N 380 690 380 660 {lab=CQN}
N 380 660 620 660 {lab=CQN}
N 620 660 620 690 {lab=CQN}
N 380 750 380 780 {lab=VCQN}
N 380 780 620 780 {lab=VCQN}
N 620 780 620 750 {lab=VCQN}
N 380 780 340 780 {lab=VCQN}
C {lab_pin.sym} 340 780 0 0 {name=l42 sig_type=std_logic lab=VCQN}
C {nfet.sym} 980 720 0 1 {name=MTCQNN w=mx_w l=mx_l m=mx_n_nf}
C {pfet.sym} 1180 720 2 1 {name=MTCQNP w=mx_w l=mx_l m=mx_p_nf}
N 960 720 880 720 {lab=VSS}
C {lab_pin.sym} 880 720 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1200 720 1280 720 {lab=VDD}
C {lab_pin.sym} 1280 720 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 720 0 1 {name=l45 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1160 720 0 0 {name=l46 sig_type=std_logic lab=TESTB}
N 960 690 960 660 {lab=CQN}
N 960 660 1200 660 {lab=CQN}
N 1200 660 1200 690 {lab=CQN}
N 960 750 960 780 {lab=TVCQN}
N 960 780 1200 780 {lab=TVCQN}
N 1200 780 1200 750 {lab=TVCQN}
N 960 780 920 780 {lab=TVCQN}
C {lab_pin.sym} 920 780 0 0 {name=l47 sig_type=std_logic lab=TVCQN}
N 620 660 960 660 {lab=CQN}
N 1200 660 1280 660 {lab=CQN}
C {lab_pin.sym} 1280 660 0 1 {name=l48 sig_type=std_logic lab=CQN}
C {ipin.sym} -220 -60 0 0 {name=p1 lab=VCIP}
C {ipin.sym} -220 -20 0 0 {name=p2 lab=VCIN}
C {ipin.sym} -220 20 0 0 {name=p3 lab=VCQP}
C {ipin.sym} -220 60 0 0 {name=p4 lab=VCQN}
C {ipin.sym} -220 100 0 0 {name=p5 lab=TVCIP}
C {ipin.sym} -220 140 0 0 {name=p6 lab=TVCIN}
C {ipin.sym} -220 180 0 0 {name=p7 lab=TVCQP}
C {ipin.sym} -220 220 0 0 {name=p8 lab=TVCQN}
C {ipin.sym} -220 260 0 0 {name=p9 lab=TEST}
C {opin.sym} 1480 -60 0 0 {name=p10 lab=CIP}
C {opin.sym} 1480 -20 0 0 {name=p11 lab=CIN}
C {opin.sym} 1480 20 0 0 {name=p12 lab=CQP}
C {opin.sym} 1480 60 0 0 {name=p13 lab=CQN}
C {iopin.sym} -220 320 0 0 {name=p14 lab=VDD}
C {iopin.sym} -220 360 0 0 {name=p15 lab=VSS}
