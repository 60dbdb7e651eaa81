v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* capacitor.sym  MIM capacitor of either kit
* ------------------------------------------------------------------------------
}
G {}
K {type=capacitor
format="tcleval(X@name @pinlist [pegsize::capacitor X@name @w @l ] )"
template="name=C1 w=side l=side"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=bottom dir=inout}
T {@name} 12.5 -22.5 0 0 0.2 0.2 {}
T {tcleval([pegsize::shown @w ] x [pegsize::shown @l ] )} 12.5 7.5 0 0 0.15 0.15 {}
