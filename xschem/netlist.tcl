# ------------------------------------------------------------------------------
# netlist.tcl  batch netlists of the cells for one kit
# ------------------------------------------------------------------------------
# Run by pegsize.xschem with PEGSIZE_KIT, PEGSIZE_PARAMS (the includes),
# PEGSIZE_CELLS and PEGSIZE_OUT set. Exits 1, with every error on stderr,
# when a drawing cannot be netlisted.

set_netlist_dir 1 $env(PEGSIZE_OUT)
foreach cell [pegsize::batch] {
  xschem load [pegsize::drawing $pegsize_dir $cell]
  xschem netlist -noalert $cell.spice
  if {[llength $pegsize::errors]} {
    pegsize::fail [lsort -unique $pegsize::errors]
  }
}
exit 0
