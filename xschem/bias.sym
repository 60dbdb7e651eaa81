v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* bias.sym  symbol of the bias network
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XBIAS"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VRF dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=VSQ dir=out}
B 5 77.5 7.5 82.5 12.5 {name=VBP dir=out}
B 5 77.5 27.5 82.5 32.5 {name=IBAL dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -75 0 0 0.2 0.2 {}
T {IBIAS} -55 -5 0 0 0.2 0.2 {}
T {VRF} 55 -35 0 1 0.2 0.2 {}
T {VSQ} 55 -15 0 1 0.2 0.2 {}
T {VBP} 55 5 0 1 0.2 0.2 {}
T {IBAL} 55 25 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
