v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* gilbert.sym  symbol of the Gilbert cell
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XGI"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RFP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RFN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SQP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SQN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -95 0 0 0.2 0.2 {}
T {RFP} -75 -65 0 0 0.2 0.2 {}
T {RFN} -75 -45 0 0 0.2 0.2 {}
T {SQP} -75 -25 0 0 0.2 0.2 {}
T {SQN} -75 -5 0 0 0.2 0.2 {}
T {VCP} -75 15 0 0 0.2 0.2 {}
T {VCN} -75 35 0 0 0.2 0.2 {}
T {VBP} -75 55 0 0 0.2 0.2 {}
T {OUTP} 75 -25 0 1 0.2 0.2 {}
T {OUTN} 75 15 0 1 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
