* ppf3 wiring case for the parasitics check: the devices of a filter with 14 um MIMs,
* one capacitance to VSS a net and 18 fF beside each MIM, as Magic writes them
.subckt ppf3 INP INN OIP OQP OIN OQN VSS
X0 INP n1_0 VSS sky130_fd_pr__res_high_po_5p73 l=4
X1 INP n1_1 VSS sky130_fd_pr__res_high_po_5p73 l=4
X2 INN n1_2 VSS sky130_fd_pr__res_high_po_5p73 l=4
X3 INN n1_3 VSS sky130_fd_pr__res_high_po_5p73 l=4
X4 n1_0 INN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X5 n1_1 INP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X6 n1_2 INP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X7 n1_3 INN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X8 n1_0 n2_0 VSS sky130_fd_pr__res_high_po_5p73 l=4
X9 n1_1 n2_1 VSS sky130_fd_pr__res_high_po_5p73 l=4
X10 n1_2 n2_2 VSS sky130_fd_pr__res_high_po_5p73 l=4
X11 n1_3 n2_3 VSS sky130_fd_pr__res_high_po_5p73 l=4
X12 n2_0 n1_3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X13 n2_1 n1_0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X14 n2_2 n1_1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X15 n2_3 n1_2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X16 n2_0 OIP VSS sky130_fd_pr__res_high_po_5p73 l=10
X17 n2_1 OQP VSS sky130_fd_pr__res_high_po_5p73 l=10
X18 n2_2 OIN VSS sky130_fd_pr__res_high_po_5p73 l=10
X19 n2_3 OQN VSS sky130_fd_pr__res_high_po_5p73 l=10
X20 OIP n2_3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X21 OQP n2_0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X22 OIN n2_1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X23 OQN n2_2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cw0 INP VSS 4e-14
Cw1 INN VSS 4e-14
Cw2 n1_0 VSS 3.6e-14
Cw3 n2_0 VSS 3.3e-14
Cw4 n1_1 VSS 3.6e-14
Cw5 n2_1 VSS 3.3e-14
Cw6 n1_2 VSS 3.6e-14
Cw7 n2_2 VSS 3.3e-14
Cw8 n1_3 VSS 3.6e-14
Cw9 n2_3 VSS 3.3e-14
Cw10 OIP VSS 2.4e-14
Cw11 OQP VSS 2.4e-14
Cw12 OIN VSS 2.4e-14
Cw13 OQN VSS 2.4e-14
Cw14 n1_0 INN 1.8e-14
Cw15 n1_1 INP 1.8e-14
Cw16 n1_2 INP 1.8e-14
Cw17 n1_3 INN 1.8e-14
Cw18 n2_0 n1_3 1.8e-14
Cw19 n2_1 n1_0 1.8e-14
Cw20 n2_2 n1_1 1.8e-14
Cw21 n2_3 n1_2 1.8e-14
Cw22 OIP n2_3 1.8e-14
Cw23 OQP n2_0 1.8e-14
Cw24 OIN n2_1 1.8e-14
Cw25 OQN n2_2 1.8e-14
Cw99 OIP OQP 3e-16
.ends
