v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* vm_top.sym  symbol of the vector multiplier
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XVM"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=RFIN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VCIP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCIN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCQP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCQN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TVCIP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TVCIN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TVCQP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TVCQN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TEST dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=IBIAS dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -155 0 0 0.2 0.2 {}
T {RFIN} -75 -125 0 0 0.2 0.2 {}
T {OUTP} 75 -25 0 1 0.2 0.2 {}
T {OUTN} 75 15 0 1 0.2 0.2 {}
T {VCIP} -75 -85 0 0 0.2 0.2 {}
T {VCIN} -75 -65 0 0 0.2 0.2 {}
T {VCQP} -75 -45 0 0 0.2 0.2 {}
T {VCQN} -75 -25 0 0 0.2 0.2 {}
T {TVCIP} -75 -5 0 0 0.2 0.2 {}
T {TVCIN} -75 15 0 0 0.2 0.2 {}
T {TVCQP} -75 35 0 0 0.2 0.2 {}
T {TVCQN} -75 55 0 0 0.2 0.2 {}
T {TEST} -75 75 0 0 0.2 0.2 {}
T {IBIAS} -75 115 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 125 0 0 0.2 0.2 {}
