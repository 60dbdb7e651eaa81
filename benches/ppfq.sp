* ppfq bench of ppf3
* ------------------------------------------------------------------------------
* ppfq.sp  quadrature of ppf3 with sized source and load
* ------------------------------------------------------------------------------
.include build/params/sky130/ppf3.spice

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
vinp  src_p  0    dc 0  ac 0.5  0
vinn  src_n  0    dc 0  ac 0.5  180
rsp   src_p  inp  {ppf_rs}
rsn   src_n  inn  {ppf_rs}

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
