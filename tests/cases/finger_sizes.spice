* ------------------------------------------------------------------------------
* finger_sizes.spice  one finger count for the Tcl device writer
* ------------------------------------------------------------------------------
.param finger_w = 5
.param finger_l = 0.15
.param finger_n = 4
