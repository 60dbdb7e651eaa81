# ------------------------------------------------------------------------------
# figures.tcl  batch SVG export of the cells for one kit
# ------------------------------------------------------------------------------
# Run by pegsize.xschem with the same variables as netlist.tcl. The device
# texts show the sizes of the kit's includes.

if {[catch {
  pegsize::use $env(PEGSIZE_KIT) $env(PEGSIZE_PARAMS)
  pegsize::load
} message]} {
  puts stderr "pegsize: $message"
  exit 1
}

foreach cell $env(PEGSIZE_CELLS) {
  xschem load $pegsize_dir/$cell.sch
  xschem zoom_full
  xschem print svg $env(PEGSIZE_OUT)/$cell.svg
}
exit 0
