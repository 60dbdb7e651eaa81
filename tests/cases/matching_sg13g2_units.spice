* SG13G2 sizes in metres, for the matching tests
* ------------------------------------------------------------------------------
* matching_sg13g2_units.spice  one device of each kind
* ------------------------------------------------------------------------------
.subckt vm_top A B VDD VSS
XM1 B A VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=10
XR1 VDD B VSS rppd w=4u l=1.27u
XC1 B VSS cap_cmim w=28.81u l=28.81u
.ends
