v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* balun.sym  symbol of the active balun
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XBALUN"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFIN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=IBAL dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -55 0 0 0.2 0.2 {}
T {RFIN} -55 -25 0 0 0.2 0.2 {}
T {OUTP} 55 -25 0 1 0.2 0.2 {}
T {OUTN} 55 15 0 1 0.2 0.2 {}
T {IBAL} -55 15 0 0 0.2 0.2 {}
T {VDD} 5 -35 0 0 0.2 0.2 {}
T {VSS} 5 25 0 0 0.2 0.2 {}
