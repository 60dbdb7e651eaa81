* ac bench of vm_top
* ------------------------------------------------------------------------------
* ac.sp  gain against frequency at maximum gain
* ------------------------------------------------------------------------------
.include benches/vm_top_conditions.sp

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* No figure is printed here, so that none stands when the post script fails.
* The source's EMF is 1 V, and vout is the differential output.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 0.1e9 5e9
let vout = v(outp) - v(outn)
wrdata ac.dat vout
.endc

.end
