* ppfq bench of ppf3
* ------------------------------------------------------------------------------
* ppfq.sp  quadrature of ppf3 driven by the balun's own source
* ------------------------------------------------------------------------------
.include build/params/sky130/ppf3.spice
.include build/params/sky130/balun.spice
.include build/params/sky130/vm_core.spice

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* Each line is the balun's load resistor in the kit's res_high_po, so that it
* follows the corner, with the sized drain and coupling-plate capacitance on
* its node, then the input coupling capacitor and the bias resistor to VRF (an
* AC ground). The EMF of 0.5 V behind each load stands for the drain current.
* The kit's resistor ignores m and mult, so the two strips of each load
* (bl_rl_n = bl_rs_n = 2) are drawn as two instances, and the cross-check fails
* when the sizer draws another count.
vinp   src_p  0    dc 0  ac 0.5  0
vinn   src_n  0    dc 0  ac 0.5  180
xrlpa  src_p  bop  0  sky130_fd_pr__res_high_po_5p73  l={bl_rl_l}
xrlpb  src_p  bop  0  sky130_fd_pr__res_high_po_5p73  l={bl_rl_l}
xrlna  src_n  bon  0  sky130_fd_pr__res_high_po_5p73  l={bl_rs_l}
xrlnb  src_n  bon  0  sky130_fd_pr__res_high_po_5p73  l={bl_rs_l}
cdp    bop    0    {ppf_cd_p}
cdn    bon    0    {ppf_cd_n}
xcip   inp    bop  sky130_fd_pr__cap_mim_m3_1  w={vc_cin_w}  l={vc_cin_w}
xcin   inn    bon  sky130_fd_pr__cap_mim_m3_1  w={vc_cin_w}  l={vc_cin_w}
xrbp   inp    0    0  sky130_fd_pr__res_high_po_1p41  l={vc_rin_l}
xrbn   inn    0    0  sky130_fd_pr__res_high_po_1p41  l={vc_rin_l}

* ------------------------------------------------------------------------------
* Filter and load
* ------------------------------------------------------------------------------
xdut  inp inn oip oqp oin oqn 0  ppf3

cip   oip  0  {ppf_cload}
cqp   oqp  0  {ppf_cload}
cin   oin  0  {ppf_cload}
cqn   oqn  0  {ppf_cload}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* No figure is printed here, to avoid a value that stands when the post script
* fails. wrdata writes into the working folder, which signoff sets to the run
* folder ($SIGNOFF_DIR).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 27 0.7e9 2e9
wrdata ppfq.dat v(oip) v(oqp) v(oin) v(oqn)
.endc

.end
