v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* ppf3.sym  symbol of the polyphase filter
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XPPF"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=OIP dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=OQP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OIN dir=out}
B 5 77.5 57.5 82.5 62.5 {name=OQN dir=out}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {INP} -55 -45 0 0 0.2 0.2 {}
T {INN} -55 35 0 0 0.2 0.2 {}
T {OIP} 55 -65 0 1 0.2 0.2 {}
T {OQP} 55 -25 0 1 0.2 0.2 {}
T {OIN} 55 15 0 1 0.2 0.2 {}
T {OQN} 55 55 0 1 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
