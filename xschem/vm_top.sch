v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* vm_top.sch  balun, core and control multiplexers
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {vm_top  balun, core and control multiplexers} -120 -400 0 0 0.5 0.5 {}
C {balun.sym} 400 -240 0 0 {name=XBALUN}
C {bb_mux.sym} 400 60 0 0 {name=XMUX}
C {vm_core.sym} 900 0 0 0 {name=XCORE}
N 320 -260 280 -260 {lab=RFIN}
C {lab_pin.sym} 280 -260 0 0 {name=l1 sig_type=std_logic lab=RFIN}
N 320 -220 280 -220 {lab=IBAL}
C {lab_pin.sym} 280 -220 0 0 {name=l2 sig_type=std_logic lab=IBAL}
N 480 -260 580 -260 {lab=BOP}
N 580 -260 700 -260 {lab=BOP}
N 700 -260 700 -100 {lab=BOP}
N 700 -100 800 -100 {lab=BOP}
C {lab_pin.sym} 580 -260 0 0 {name=l3 sig_type=std_logic lab=BOP}
N 480 -220 580 -220 {lab=BON}
N 580 -220 660 -220 {lab=BON}
N 660 -220 660 -80 {lab=BON}
N 660 -80 800 -80 {lab=BON}
C {lab_pin.sym} 580 -220 0 0 {name=l4 sig_type=std_logic lab=BON}
N 300 -40 260 -40 {lab=VCIP}
C {lab_pin.sym} 260 -40 0 0 {name=l5 sig_type=std_logic lab=VCIP}
N 300 40 260 40 {lab=TVCIP}
C {lab_pin.sym} 260 40 0 0 {name=l6 sig_type=std_logic lab=TVCIP}
N 500 -40 560 -40 {lab=CIP}
N 560 -40 800 -40 {lab=CIP}
C {lab_pin.sym} 560 -40 0 1 {name=l7 sig_type=std_logic lab=CIP}
N 300 -20 260 -20 {lab=VCIN}
C {lab_pin.sym} 260 -20 0 0 {name=l8 sig_type=std_logic lab=VCIN}
N 300 60 260 60 {lab=TVCIN}
C {lab_pin.sym} 260 60 0 0 {name=l9 sig_type=std_logic lab=TVCIN}
N 500 -20 560 -20 {lab=CIN}
N 560 -20 800 -20 {lab=CIN}
C {lab_pin.sym} 560 -20 0 1 {name=l10 sig_type=std_logic lab=CIN}
N 300 0 260 0 {lab=VCQP}
C {lab_pin.sym} 260 0 0 0 {name=l11 sig_type=std_logic lab=VCQP}
N 300 80 260 80 {lab=TVCQP}
C {lab_pin.sym} 260 80 0 0 {name=l12 sig_type=std_logic lab=TVCQP}
N 500 0 560 0 {lab=CQP}
N 560 0 800 0 {lab=CQP}
C {lab_pin.sym} 560 0 0 1 {name=l13 sig_type=std_logic lab=CQP}
N 300 20 260 20 {lab=VCQN}
C {lab_pin.sym} 260 20 0 0 {name=l14 sig_type=std_logic lab=VCQN}
N 300 100 260 100 {lab=TVCQN}
C {lab_pin.sym} 260 100 0 0 {name=l15 sig_type=std_logic lab=TVCQN}
N 500 20 560 20 {lab=CQN}
N 560 20 800 20 {lab=CQN}
C {lab_pin.sym} 560 20 0 1 {name=l16 sig_type=std_logic lab=CQN}
N 300 140 260 140 {lab=TEST}
C {lab_pin.sym} 260 140 0 0 {name=l17 sig_type=std_logic lab=TEST}
N 800 80 760 80 {lab=IBIAS}
C {lab_pin.sym} 760 80 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
N 800 100 760 100 {lab=IBAL}
C {lab_pin.sym} 760 100 0 0 {name=l19 sig_type=std_logic lab=IBAL}
N 1000 -20 1040 -20 {lab=OUTP}
C {lab_pin.sym} 1040 -20 0 1 {name=l20 sig_type=std_logic lab=OUTP}
N 1000 20 1040 20 {lab=OUTN}
C {lab_pin.sym} 1040 20 0 1 {name=l21 sig_type=std_logic lab=OUTN}
N 400 -300 400 -320 {lab=VDD}
C {lab_pin.sym} 400 -320 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 400 -180 400 -160 {lab=VSS}
C {lab_pin.sym} 400 -160 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 400 -80 400 -100 {lab=VDD}
C {lab_pin.sym} 400 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 400 200 400 220 {lab=VSS}
C {lab_pin.sym} 400 220 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 900 -140 900 -160 {lab=VDD}
C {lab_pin.sym} 900 -160 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 900 140 900 160 {lab=VSS}
C {lab_pin.sym} 900 160 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {ipin.sym} -100 -300 0 0 {name=p1 lab=RFIN}
C {opin.sym} 1200 -300 0 0 {name=p2 lab=OUTP}
C {opin.sym} 1200 -260 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -100 -260 0 0 {name=p4 lab=VCIP}
C {ipin.sym} -100 -220 0 0 {name=p5 lab=VCIN}
C {ipin.sym} -100 -180 0 0 {name=p6 lab=VCQP}
C {ipin.sym} -100 -140 0 0 {name=p7 lab=VCQN}
C {ipin.sym} -100 -100 0 0 {name=p8 lab=TVCIP}
C {ipin.sym} -100 -60 0 0 {name=p9 lab=TVCIN}
C {ipin.sym} -100 -20 0 0 {name=p10 lab=TVCQP}
C {ipin.sym} -100 20 0 0 {name=p11 lab=TVCQN}
C {ipin.sym} -100 60 0 0 {name=p12 lab=TEST}
C {ipin.sym} -100 100 0 0 {name=p13 lab=IBIAS}
C {iopin.sym} -100 160 0 0 {name=p14 lab=VDD}
C {iopin.sym} -100 200 0 0 {name=p15 lab=VSS}
