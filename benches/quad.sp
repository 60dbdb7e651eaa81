* quad bench of vm_top
* ------------------------------------------------------------------------------
* quad.sp  I and Q gain vectors over the band
* ------------------------------------------------------------------------------
.include benches/vm_top_conditions.sp

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each setting appends its sweep to quad.dat under its own header, and the post
* script needs each of the four exactly once. The setting is written as a
* vector of the sweep's length, because wrdata writes every column against the
* one frequency scale.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
set settings_i = ( 1 -1 0  0 )
set settings_q = ( 0  0 1 -1 )
foreach index 1 2 3 4
  alterparam ki = $settings_i[$index]
  alterparam kq = $settings_q[$index]
  reset
  ac lin 14 0.7e9 2e9
  let vci = $settings_i[$index] + 0 * real(frequency)
  let vcq = $settings_q[$index] + 0 * real(frequency)
  let vout = v(outp) - v(outn)
  wrdata quad.dat vci vcq vout
end
.endc

.end
