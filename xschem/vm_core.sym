v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* vm_core.sym  symbol of the vector multiplier core
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XCORE"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCIP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCIN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCQP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCQN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=IBIAS dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=IBAL dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -135 0 0 0.2 0.2 {}
T {INP} -75 -105 0 0 0.2 0.2 {}
T {INN} -75 -85 0 0 0.2 0.2 {}
T {VCIP} -75 -45 0 0 0.2 0.2 {}
T {VCIN} -75 -25 0 0 0.2 0.2 {}
T {VCQP} -75 -5 0 0 0.2 0.2 {}
T {VCQN} -75 15 0 0 0.2 0.2 {}
T {OUTP} 75 -25 0 1 0.2 0.2 {}
T {OUTN} 75 15 0 1 0.2 0.2 {}
T {IBIAS} -75 75 0 0 0.2 0.2 {}
T {IBAL} -75 95 0 0 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 105 0 0 0.2 0.2 {}
