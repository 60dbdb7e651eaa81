# ------------------------------------------------------------------------------
# figures.tcl  batch SVG export of the cells for one kit
# ------------------------------------------------------------------------------
# Run by pegsize.xschem with the same variables as netlist.tcl. The device
# texts show the sizes of the kit's includes.

foreach cell [pegsize::batch] {
  xschem load [pegsize::drawing $pegsize_dir $cell]
  xschem zoom_full
  xschem print svg $env(PEGSIZE_OUT)/$cell.svg
}
exit 0
