* ------------------------------------------------------------------------------
* gilbert_schematic.spice  sky130 schematic netlist of the Gilbert cell
* ------------------------------------------------------------------------------
.subckt gilbert RFP RFN SQP SQN VCP VCN VBP OUTP OUTN VDD VSS
*.PININFO RFP:I RFN:I SQP:I SQN:I VCP:I VCN:I VBP:I OUTP:O OUTN:O VDD:B VSS:B
XMRA1 OUTN RFP TA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMRA2 OUTP RFN TA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMRB1 OUTP RFP TB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMRB2 OUTN RFN TB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMSA1 TA SQP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMSA2 TA SQN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMSB1 TB SQP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMSB2 TB SQN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMC1 TA VCP PS PS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
XMC2 TB VCN PS PS sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
XMT PS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=235 mult=235
.ends
