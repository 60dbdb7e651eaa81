v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* resistor.sym  poly resistor of either kit, in strips
* ------------------------------------------------------------------------------
}
G {}
K {type=resistor
format="tcleval([pegsize::resistor X@name \{@pinlist \} @w @l @strips ] )"
template="name=R1 w=width l=length strips=count"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 0 -20 7.5 -15 {}
L 4 7.5 -15 -7.5 -7.5 {}
L 4 -7.5 -7.5 7.5 0 {}
L 4 7.5 0 -7.5 7.5 {}
L 4 -7.5 7.5 7.5 15 {}
L 4 7.5 15 0 20 {}
L 4 10 0 20 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 12.5 -22.5 0 0 0.2 0.2 {}
T {tcleval([pegsize::shown @strips ] x [pegsize::shown @w ] / [pegsize::shown @l ] )} 12.5 7.5 0 0 0.15 0.15 {}
