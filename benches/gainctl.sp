* gainctl bench of vm_top
* ------------------------------------------------------------------------------
* gainctl.sp  gain at 1 GHz on the 5 x 5 control grid
* ------------------------------------------------------------------------------
.include benches/vm_top_conditions.sp

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* One row a setting is appended to gainctl.dat, each under its own header, and
* the post script needs every one of the 25 settings exactly once.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach setting_i -1 -0.5 0 0.5 1
  foreach setting_q -1 -0.5 0 0.5 1
    alterparam ki = $setting_i
    alterparam kq = $setting_q
    reset
    ac lin 1 1e9 1e9
    let vci = $setting_i
    let vcq = $setting_q
    let vout = v(outp) - v(outn)
    wrdata gainctl.dat vci vcq vout
  end
end
.endc

.end
