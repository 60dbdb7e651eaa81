* two-level netlist of the matching tests, SKY130 devices
* ------------------------------------------------------------------------------
* matching_two_level.spice  two pairs and a load under vm_top
* ------------------------------------------------------------------------------
.subckt vm_top IN OUT VDD VSS
XA IN MID VDD VSS pair
XB MID OUT VDD VSS pair
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt pair A B VDD VSS
XM1 B A S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XR1 VDD B VSS sky130_fd_pr__res_high_po_5p73 l=4
XL S VSS leaf
.ends

.subckt leaf T VSS
XM2 T T VSS VSS sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1 T VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
