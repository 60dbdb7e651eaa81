v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* bb_mux.sym  symbol of the control multiplexers
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XMUX"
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
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VCIP dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VCIN dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCQP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCQN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TVCIP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TVCIN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TVCQP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TVCQN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TEST dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=CIP dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=CIN dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=CQP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=CQN dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -135 0 0 0.2 0.2 {}
T {VCIP} -75 -105 0 0 0.2 0.2 {}
T {VCIN} -75 -85 0 0 0.2 0.2 {}
T {VCQP} -75 -65 0 0 0.2 0.2 {}
T {VCQN} -75 -45 0 0 0.2 0.2 {}
T {TVCIP} -75 -25 0 0 0.2 0.2 {}
T {TVCIN} -75 -5 0 0 0.2 0.2 {}
T {TVCQP} -75 15 0 0 0.2 0.2 {}
T {TVCQN} -75 35 0 0 0.2 0.2 {}
T {TEST} -75 75 0 0 0.2 0.2 {}
T {CIP} 75 -105 0 1 0.2 0.2 {}
T {CIN} 75 -85 0 1 0.2 0.2 {}
T {CQP} 75 -65 0 1 0.2 0.2 {}
T {CQN} 75 -45 0 1 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 105 0 0 0.2 0.2 {}
