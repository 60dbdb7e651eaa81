* ------------------------------------------------------------------------------
* garbled_model.spice  model file with a subcircuit left open
* ------------------------------------------------------------------------------
.param sw_mm_vth0_open = 3.0e-03
.subckt open_fet d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_mm_vth0_open*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
mopen_fet d g s b nshort_model l = {l} w = {w} delvto = {swx_vth*(
