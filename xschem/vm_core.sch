v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* vm_core.sch  filter, Gilbert cells, shared load and bias
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {vm_core  polyphase filter, two Gilbert cells, shared load and bias} -220 -560 0 0 0.5 0.5 {}
C {capacitor.sym} 120 -100 1 0 {name=CINP w=vc_cin_w l=vc_cin_w}
C {capacitor.sym} 120 100 1 0 {name=CINN w=vc_cin_w l=vc_cin_w}
C {resistor.sym} 220 -50 0 0 {name=RBP w=vc_rin_w l=vc_rin_l strips=vc_rin_n}
C {resistor.sym} 220 50 2 0 {name=RBN w=vc_rin_w l=vc_rin_l strips=vc_rin_n}
N 90 -100 50 -100 {lab=INP}
C {lab_pin.sym} 50 -100 0 0 {name=l1 sig_type=std_logic lab=INP}
N 90 100 50 100 {lab=INN}
C {lab_pin.sym} 50 100 0 0 {name=l2 sig_type=std_logic lab=INN}
N 240 -50 280 -50 {lab=VSS}
C {lab_pin.sym} 280 -50 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 200 50 160 50 {lab=VSS}
C {lab_pin.sym} 160 50 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 220 -20 220 0 {lab=VRF}
N 220 0 220 20 {lab=VRF}
N 220 0 280 0 {lab=VRF}
C {lab_pin.sym} 280 0 0 1 {name=l5 sig_type=std_logic lab=VRF}
C {ppf3.sym} 480 0 0 0 {name=XPPF}
N 150 -100 220 -100 {lab=PIP}
N 220 -100 220 -80 {lab=PIP}
N 220 -100 280 -100 {lab=PIP}
N 280 -100 340 -100 {lab=PIP}
N 340 -100 340 -40 {lab=PIP}
N 340 -40 400 -40 {lab=PIP}
C {lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=PIP}
N 150 100 220 100 {lab=PIN}
N 220 100 220 80 {lab=PIN}
N 220 100 280 100 {lab=PIN}
N 280 100 340 100 {lab=PIN}
N 340 100 340 40 {lab=PIN}
N 340 40 400 40 {lab=PIN}
C {lab_pin.sym} 280 100 0 0 {name=l7 sig_type=std_logic lab=PIN}
N 560 -60 600 -60 {lab=OIP}
C {lab_pin.sym} 600 -60 0 1 {name=l8 sig_type=std_logic lab=OIP}
N 560 -20 600 -20 {lab=OQP}
C {lab_pin.sym} 600 -20 0 1 {name=l9 sig_type=std_logic lab=OQP}
N 560 20 600 20 {lab=OIN}
C {lab_pin.sym} 600 20 0 1 {name=l10 sig_type=std_logic lab=OIN}
N 560 60 600 60 {lab=OQN}
C {lab_pin.sym} 600 60 0 1 {name=l11 sig_type=std_logic lab=OQN}
N 480 100 480 130 {lab=VSS}
C {lab_pin.sym} 480 130 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {capacitor.sym} 760 -380 1 0 {name=CSIP w=vc_csq_w l=vc_csq_w}
C {resistor.sym} 840 -350 0 0 {name=RSIP w=vc_rsq_w l=vc_rsq_l strips=vc_rsq_n}
N 730 -380 690 -380 {lab=OIP}
C {lab_pin.sym} 690 -380 0 0 {name=l13 sig_type=std_logic lab=OIP}
N 790 -380 840 -380 {lab=SIP}
N 840 -380 880 -380 {lab=SIP}
C {lab_pin.sym} 880 -380 0 1 {name=l14 sig_type=std_logic lab=SIP}
N 840 -320 840 -300 {lab=VSQ}
C {lab_pin.sym} 840 -300 0 1 {name=l15 sig_type=std_logic lab=VSQ}
N 860 -350 900 -350 {lab=VSS}
C {lab_pin.sym} 900 -350 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {capacitor.sym} 760 -260 1 0 {name=CSIN w=vc_csq_w l=vc_csq_w}
C {resistor.sym} 840 -230 0 0 {name=RSIN w=vc_rsq_w l=vc_rsq_l strips=vc_rsq_n}
N 730 -260 690 -260 {lab=OIN}
C {lab_pin.sym} 690 -260 0 0 {name=l17 sig_type=std_logic lab=OIN}
N 790 -260 840 -260 {lab=SIN}
N 840 -260 880 -260 {lab=SIN}
C {lab_pin.sym} 880 -260 0 1 {name=l18 sig_type=std_logic lab=SIN}
N 840 -200 840 -180 {lab=VSQ}
C {lab_pin.sym} 840 -180 0 1 {name=l19 sig_type=std_logic lab=VSQ}
N 860 -230 900 -230 {lab=VSS}
C {lab_pin.sym} 900 -230 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {capacitor.sym} 760 140 1 0 {name=CSQP w=vc_csq_w l=vc_csq_w}
C {resistor.sym} 840 170 0 0 {name=RSQP w=vc_rsq_w l=vc_rsq_l strips=vc_rsq_n}
N 730 140 690 140 {lab=OQP}
C {lab_pin.sym} 690 140 0 0 {name=l21 sig_type=std_logic lab=OQP}
N 790 140 840 140 {lab=SQP}
N 840 140 880 140 {lab=SQP}
C {lab_pin.sym} 880 140 0 1 {name=l22 sig_type=std_logic lab=SQP}
N 840 200 840 220 {lab=VSQ}
C {lab_pin.sym} 840 220 0 1 {name=l23 sig_type=std_logic lab=VSQ}
N 860 170 900 170 {lab=VSS}
C {lab_pin.sym} 900 170 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {capacitor.sym} 760 260 1 0 {name=CSQN w=vc_csq_w l=vc_csq_w}
C {resistor.sym} 840 290 0 0 {name=RSQN w=vc_rsq_w l=vc_rsq_l strips=vc_rsq_n}
N 730 260 690 260 {lab=OQN}
C {lab_pin.sym} 690 260 0 0 {name=l25 sig_type=std_logic lab=OQN}
N 790 260 840 260 {lab=SQN}
N 840 260 880 260 {lab=SQN}
C {lab_pin.sym} 880 260 0 1 {name=l26 sig_type=std_logic lab=SQN}
N 840 320 840 340 {lab=VSQ}
C {lab_pin.sym} 840 340 0 1 {name=l27 sig_type=std_logic lab=VSQ}
N 860 290 900 290 {lab=VSS}
C {lab_pin.sym} 900 290 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {I} 1020 -420 0 0 0.4 0.4 {}
T {Q} 1020 100 0 0 0.4 0.4 {}
C {gilbert.sym} 1200 -260 0 0 {name=XGI}
N 1100 -320 1060 -320 {lab=OIP}
C {lab_pin.sym} 1060 -320 0 0 {name=l29 sig_type=std_logic lab=OIP}
N 1100 -300 1060 -300 {lab=OIN}
C {lab_pin.sym} 1060 -300 0 0 {name=l30 sig_type=std_logic lab=OIN}
N 1100 -280 1060 -280 {lab=SIP}
C {lab_pin.sym} 1060 -280 0 0 {name=l31 sig_type=std_logic lab=SIP}
N 1100 -260 1060 -260 {lab=SIN}
C {lab_pin.sym} 1060 -260 0 0 {name=l32 sig_type=std_logic lab=SIN}
N 1100 -240 1060 -240 {lab=VCIP}
C {lab_pin.sym} 1060 -240 0 0 {name=l33 sig_type=std_logic lab=VCIP}
N 1100 -220 1060 -220 {lab=VCIN}
C {lab_pin.sym} 1060 -220 0 0 {name=l34 sig_type=std_logic lab=VCIN}
N 1100 -200 1060 -200 {lab=VBP}
C {lab_pin.sym} 1060 -200 0 0 {name=l35 sig_type=std_logic lab=VBP}
N 1200 -360 1200 -380 {lab=VDD}
C {lab_pin.sym} 1200 -380 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1200 -160 1200 -140 {lab=VSS}
C {lab_pin.sym} 1200 -140 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {gilbert.sym} 1200 260 0 0 {name=XGQ}
N 1100 200 1060 200 {lab=OQP}
C {lab_pin.sym} 1060 200 0 0 {name=l38 sig_type=std_logic lab=OQP}
N 1100 220 1060 220 {lab=OQN}
C {lab_pin.sym} 1060 220 0 0 {name=l39 sig_type=std_logic lab=OQN}
N 1100 240 1060 240 {lab=SQP}
C {lab_pin.sym} 1060 240 0 0 {name=l40 sig_type=std_logic lab=SQP}
N 1100 260 1060 260 {lab=SQN}
C {lab_pin.sym} 1060 260 0 0 {name=l41 sig_type=std_logic lab=SQN}
N 1100 280 1060 280 {lab=VCQP}
C {lab_pin.sym} 1060 280 0 0 {name=l42 sig_type=std_logic lab=VCQP}
N 1100 300 1060 300 {lab=VCQN}
C {lab_pin.sym} 1060 300 0 0 {name=l43 sig_type=std_logic lab=VCQN}
N 1100 320 1060 320 {lab=VBP}
C {lab_pin.sym} 1060 320 0 0 {name=l44 sig_type=std_logic lab=VBP}
N 1200 160 1200 140 {lab=VDD}
C {lab_pin.sym} 1200 140 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1200 360 1200 380 {lab=VSS}
C {lab_pin.sym} 1200 380 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {resistor.sym} 1400 -430 0 0 {name=RLP w=vc_rl_w l=vc_rl_l strips=vc_rl_n}
C {resistor.sym} 1520 -430 0 0 {name=RLN w=vc_rl_w l=vc_rl_l strips=vc_rl_n}
N 1400 -460 1400 -500 {lab=VDD}
N 1400 -500 1520 -500 {lab=VDD}
N 1520 -500 1520 -460 {lab=VDD}
N 1400 -500 1360 -500 {lab=VDD}
C {lab_pin.sym} 1360 -500 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1420 -430 1460 -430 {lab=VSS}
C {lab_pin.sym} 1460 -430 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 1540 -430 1580 -430 {lab=VSS}
C {lab_pin.sym} 1580 -430 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1400 -400 1400 -340 {lab=OUTP}
N 1400 -340 1400 -280 {lab=OUTP}
N 1400 -280 1300 -280 {lab=OUTP}
N 1400 -340 1440 -340 {lab=OUTP}
C {lab_pin.sym} 1440 -340 0 1 {name=l50 sig_type=std_logic lab=OUTP}
N 1520 -400 1520 -340 {lab=OUTN}
N 1520 -340 1520 -240 {lab=OUTN}
N 1520 -240 1300 -240 {lab=OUTN}
N 1520 -340 1560 -340 {lab=OUTN}
C {lab_pin.sym} 1560 -340 0 1 {name=l51 sig_type=std_logic lab=OUTN}
N 1300 240 1340 240 {lab=OUTP}
C {lab_pin.sym} 1340 240 0 1 {name=l52 sig_type=std_logic lab=OUTP}
N 1300 280 1340 280 {lab=OUTN}
C {lab_pin.sym} 1340 280 0 1 {name=l53 sig_type=std_logic lab=OUTN}
C {bias.sym} 300 340 0 0 {name=XBIAS}
N 220 340 180 340 {lab=IBIAS}
C {lab_pin.sym} 180 340 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
N 380 310 420 310 {lab=VRF}
C {lab_pin.sym} 420 310 0 1 {name=l55 sig_type=std_logic lab=VRF}
N 380 330 420 330 {lab=VSQ}
C {lab_pin.sym} 420 330 0 1 {name=l56 sig_type=std_logic lab=VSQ}
N 380 350 420 350 {lab=VBP}
C {lab_pin.sym} 420 350 0 1 {name=l57 sig_type=std_logic lab=VBP}
N 380 370 420 370 {lab=IBAL}
C {lab_pin.sym} 420 370 0 1 {name=l58 sig_type=std_logic lab=IBAL}
N 300 260 300 240 {lab=VDD}
C {lab_pin.sym} 300 240 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 300 420 300 440 {lab=VSS}
C {lab_pin.sym} 300 440 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=VCIP}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=VCIN}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=VCQP}
C {ipin.sym} -200 -40 0 0 {name=p6 lab=VCQN}
C {opin.sym} 1760 -240 0 0 {name=p7 lab=OUTP}
C {opin.sym} 1760 -200 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -200 0 0 0 {name=p9 lab=IBIAS}
C {opin.sym} 1760 -160 0 0 {name=p10 lab=IBAL}
C {iopin.sym} -200 60 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p12 lab=VSS}
