* gilbert, extracted with resistance, written for the wiring tests
.subckt gilbert RFP RFN SQP SQN VCP VCN VBP OUTP OUTN VDD VSS
X0 OUTN__label11xt0 RFP__label3xt0 ta__label0xt0 VSS__label13xt0 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.2
X1 ta__label0xt1 SQP__label5xt0 VSS__label13xt1 VSS__label13xt1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.18
X2 ta__label0xt2 VCP__label7xt0 ps__label2xt0 ps__label2xt0 sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
Rw0 RFP RFP__label3xn0 0.4
Rw1 RFP__label3xn0 RFP__label3xt0 880.0
Rw2 ta ta__label0xn0 2.5
Rw3 ta__label0xn0 ta__label0xt0 12.0
Rw4 ta__label0xn0 ta__label0xt1 12.0
Rw5 ta__label0xn0 a_512_n80# 3.0
Rw6 ta__label0xn0 ta__label0xt2 9.0
Rw7 VSS VSS__label13xn0 0.2
Cw0 RFP VSS 5e-15
Cw1 RFP__label3xn0 VSS 3e-15
Cw2 RFN VSS 8e-15
Cw3 SQP VSS 7e-15
Cw4 SQN VSS 7e-15
Cw5 ta VSS 2.5e-15
Cw6 ta__label0xn0 VSS__label13xn0 2e-15
Cw7 a_512_n80# VSS 1e-15
Cw8 tb VSS 5.5e-15
Cw9 ps VSS 6e-14
Cw10 OUTP VSS 4e-15
Cw11 OUTN VSS 4e-15
Cw12 ta__label0xn0 ps 1e-14
Cw13 ta tb 2e-15
Cw14 tb ps 1.2e-14
Cw15 OUTP RFN 1e-15
Cw16 RFP RFN 5e-16
Cw17 ps VDD 4e-13
Cw18 VDD VSS 3e-13
Cw19 ta__label0xn0 ta 1e-15
.ends gilbert
