v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* pfet.sym  p transistor of either kit
* ------------------------------------------------------------------------------
}
G {}
K {type=pmos
format="tcleval(X@name @pinlist [pegsize::mosfet pfet X@name @w @l @m ] )"
template="name=M1 w=finger_w l=length m=fingers"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -10 0 {}
L 4 5 0 20 0 {}
L 4 10 -5 5 0 {}
L 4 10 5 5 0 {}
A 4 -7.5 0 2.5 0 360 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -22.5 0 0 0.2 0.2 {}
T {tcleval([pegsize::shown @m ] x [pegsize::shown @w ] / [pegsize::shown @l ] )} 25 7.5 0 0 0.15 0.15 {}
