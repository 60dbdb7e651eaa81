# ------------------------------------------------------------------------------
# netlist.tcl  batch netlists of the cells for one kit
# ------------------------------------------------------------------------------
# Run by pegsize.xschem with PEGSIZE_KIT, PEGSIZE_PARAMS (the includes),
# PEGSIZE_CELLS and PEGSIZE_OUT set. Exits 1, with every error on stderr,
# when a drawing cannot be netlisted.

proc fail {messages} {
  foreach message $messages {
    puts stderr "pegsize: $message"
  }
  exit 1
}

if {[catch {
  pegsize::use $env(PEGSIZE_KIT) $env(PEGSIZE_PARAMS)
  pegsize::load
} message]} {
  fail [list $message]
}

set_netlist_dir 1 $env(PEGSIZE_OUT)
foreach cell $env(PEGSIZE_CELLS) {
  set drawing $pegsize_dir/$cell.sch
  if {![file isfile $drawing]} {
    fail [list "no drawing at $drawing"]
  }
  xschem load $drawing
  xschem netlist -noalert $cell.spice
  if {[llength $pegsize::errors]} {
    fail [lsort -unique $pegsize::errors]
  }
}
exit 0
