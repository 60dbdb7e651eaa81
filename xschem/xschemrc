# ------------------------------------------------------------------------------
# xschemrc  library path and netlist options of the pegsize drawings
# ------------------------------------------------------------------------------
# Open a cell from the project's root, for example
#   PEGSIZE_KIT=sg13g2 xschem --rcfile xschem/xschemrc xschem/vm_top.sch
# The kit defaults to sky130, and its sizes come from build/params/KIT.

set pegsize_dir [file dirname [file normalize [info script]]]

# project cells and devices first, then xschem's pins and labels, then the kits
set XSCHEM_LIBRARY_PATH $pegsize_dir
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
if {[info exists env(PDK_ROOT)]} {
  append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
  append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
}

# every cell is written as a subcircuit with its symbol's port order
set top_is_subckt 1
set spiceprefix 1

# Undo is kept in memory, because batch runs that start in the same second
# can otherwise exit 1 or cut a hierarchical netlist short.
set undo_type memory
set netlist_dir [pwd]/build/netlist

# figures on a white sheet
set dark_colorscheme 0

source $pegsize_dir/pegsize.tcl

# an interactive session reads the includes that the sizer wrote
if {![info exists env(PEGSIZE_BATCH)]} {
  set pegsize_kit [expr {[info exists env(PEGSIZE_KIT)] ? $env(PEGSIZE_KIT) : {sky130}}]
  if {[catch {pegsize::use $pegsize_kit [lsort [glob -nocomplain build/params/$pegsize_kit/*.spice]]} message]} {
    puts stderr "pegsize: $message"
  }
}
