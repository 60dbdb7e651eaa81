* rc_quad case for the ppfq post script
* ------------------------------------------------------------------------------
* rc_quad.sp  RC-CR quadrature network with source resistance
* ------------------------------------------------------------------------------
.param rs = 50
.param r  = 100
.param c  = 1p

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
vinp  src_p  0    dc 0  ac 0.5  0
vinn  src_n  0    dc 0  ac 0.5  180
rsp   src_p  inp  {rs}
rsn   src_n  inn  {rs}

* ------------------------------------------------------------------------------
* Lowpass to I, highpass to Q
* ------------------------------------------------------------------------------
rip   inp  oip  {r}
cip   oip  0    {c}
cqp   inp  oqp  {c}
rqp   oqp  0    {r}

rin   inn  oin  {r}
cin   oin  0    {c}
cqn   inn  oqn  {c}
rqn   oqn  0    {r}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 27 0.7e9 2e9
wrdata ppfq.dat v(oip) v(oqp) v(oin) v(oqn)
.endc

.end
