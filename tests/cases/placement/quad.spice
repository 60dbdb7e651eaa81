* ------------------------------------------------------------------------------
* quad.spice  quad, control pair and tail of the placement tests
* ------------------------------------------------------------------------------
.subckt quad RFP RFN VCP VCN VBP OUTP OUTN VDD VSS
XMRA1 OUTN RFP TA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 m=2 mult=2
XMRA2 OUTP RFN TA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 m=2 mult=2
XMRB1 OUTP RFP TB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 m=2 mult=2
XMRB2 OUTN RFN TB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 m=2 mult=2
XMC1 TA VCP PS PS sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4
XMC2 TB VCN PS PS sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4
XMT PS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=7 mult=7
.ends
