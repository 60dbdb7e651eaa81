# ------------------------------------------------------------------------------
# pegsize.tcl  kit devices and parameter includes for the cell symbols
# ------------------------------------------------------------------------------
# The device symbols of this folder call these procedures from their format
# strings, so one drawing netlists for either kit. Sizes are parameter names
# of the kit's includes, or expressions of them; a name that no include
# defines is an error, and the netlist is not written.

namespace eval pegsize {
  variable kit     {}
  variable files   {}
  variable errors  {}
  variable loaded  0
  variable values
  array set values {}

  # kit devices
  variable device
  array set device {
    sky130,nfet      sky130_fd_pr__nfet_01v8
    sky130,pfet      sky130_fd_pr__pfet_01v8
    sky130,capacitor sky130_fd_pr__cap_mim_m3_1
    sky130,unit      {}
    sg13g2,nfet      sg13_lv_nmos
    sg13g2,pfet      sg13_lv_pmos
    sg13g2,resistor  rppd
    sg13g2,capacitor cap_cmim
    sg13g2,unit      u
  }

  # res_high_po is drawn in three widths, each a model of its own
  variable strip
  array set strip {
    1.41 sky130_fd_pr__res_high_po_1p41
    2.85 sky130_fd_pr__res_high_po_2p85
    5.73 sky130_fd_pr__res_high_po_5p73
  }
  variable rppd_min_width 0.5

  # diffusion of the kit's own schematic symbols (SKY130)
  variable diffusion 0.29
}

# ------------------------------------------------------------------------------
# Parameter includes
# ------------------------------------------------------------------------------
proc pegsize::use {name includes} {
  variable kit
  variable files
  variable loaded
  variable device
  variable errors
  if {![info exists device($name,nfet)]} {
    error "unknown kit $name; the drawings know sky130 and sg13g2"
  }
  set kit $name
  set files $includes
  set loaded 0
  set errors {}
}

proc pegsize::load {} {
  variable files
  variable values
  variable loaded
  variable kit
  array unset values
  array set values {}
  set loaded 1
  if {$kit eq {}} {
    error "no kit chosen; set PEGSIZE_KIT or call pegsize::use"
  }
  if {![llength $files]} {
    error "no parameter include given for $kit"
  }
  foreach path $files {
    if {![file isfile $path]} {
      error "no parameter include at $path"
    }
    set stream [open $path]
    set count 0
    foreach line [split [read $stream] \n] {
      incr count
      set line [string trim $line]
      if {$line eq {} || [string index $line 0] eq {*}} continue
      if {![regexp {^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)$} $line -> name text]} {
        close $stream
        error "$path:$count: not a .param line: $line"
      }
      if {[info exists values($name)]} {
        close $stream
        error "$path:$count: $name is given twice"
      }
      if {![string is double -strict $text]} {
        close $stream
        error "$path:$count: $name = $text is not a plain number"
      }
      set values($name) $text
    }
    close $stream
  }
}

# Value of a size attribute: a parameter name or an expression of names.
proc pegsize::value {text {what size}} {
  variable values
  variable loaded
  variable files
  if {!$loaded} { load }
  if {[string is double -strict $text]} {
    error "$what $text is a number typed into the drawing; give a parameter of the includes"
  }
  regsub -all {(?:\m\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $text { } stripped
  set names [regexp -all -inline {[A-Za-z_]\w*} $stripped]
  if {![llength $names]} {
    error "$what '$text' names no parameter"
  }
  set expression $text
  foreach name [lsort -unique $names] {
    if {![info exists values($name)]} {
      error "parameter $name is not defined in [join $files {, }]"
    }
    regsub -all "\\m$name\\M" $expression $values($name) expression
  }
  if {[catch {expr $expression} result]} {
    error "$what '$text' does not evaluate: $result"
  }
  return $result
}

proc pegsize::number {value} {
  return [format %.6g $value]
}

proc pegsize::dimensions {name w l} {
  return [list [value $w "width of $name"] [value $l "length of $name"]]
}

proc pegsize::count {text name} {
  set value [value $text "finger count of $name"]
  if {$value != int($value) || $value < 1} {
    error "$name: $text = $value is no whole count"
  }
  return [expr {int($value)}]
}

# Calls from the format strings keep going after an error, so that every
# error of a drawing is listed; the batch netlister refuses the result.
proc pegsize::guard {script} {
  variable errors
  if {[catch {uplevel 1 $script} result] == 1} {
    lappend errors $result
    return "** pegsize error: $result"
  }
  return $result
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Transistor of `fingers` separate fingers of width w, each with the diffusion
# that the kit's tables were made with.
proc pegsize::mosfet {type name w l fingers} {
  guard {
    variable kit
    variable device
    variable diffusion
    lassign [dimensions $name $w $l] width length
    set m [count $fingers $name]
    set multiplier [expr {$m == 1 ? {} : " m=$m"}]
    set model $device($kit,$type)
    if {$kit eq {sky130}} {
      # the kit scales its threshold draw by mult, not by the instance's m
      if {$m != 1} {
        append multiplier " mult=$m"
      }
      set area [number [expr {$width * $diffusion}]]
      set perimeter [number [expr {2 * ($width + $diffusion)}]]
      return "$model w=[number $width] l=[number $length] ad=$area as=$area pd=$perimeter ps=$perimeter$multiplier"
    }
    return "$model w=[number $width]u l=[number $length]u ng=1$multiplier"
  }
}

# Parallel strips of one resistor, named NAMEa, NAMEb ... where there are several.
proc pegsize::resistor {name pins w l strips} {
  guard {
    variable kit
    variable device
    variable strip
    variable rppd_min_width
    lassign [dimensions $name $w $l] width length
    set count [count $strips $name]
    if {$kit eq {sky130}} {
      set key [format %.2f $width]
      if {![info exists strip($key)]} {
        error "$name: $w = [number $width] um is no resistor width of sky130"
      }
      set text "$strip($key) l=[number $length]"
    } else {
      if {$width < $rppd_min_width} {
        error "$name: $w = [number $width] um is no resistor width of sg13g2"
      }
      set text "$device($kit,resistor) w=[number $width]u l=[number $length]u"
    }
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
      set suffix [expr {$count > 1 ? [format %c [expr {97 + $index}]] : {}}]
      lappend lines "$name$suffix $pins $text"
    }
    return [join $lines \n]
  }
}

proc pegsize::capacitor {name w l} {
  guard {
    variable kit
    variable device
    set unit $device($kit,unit)
    lassign [dimensions $name $w $l] width length
    return "$device($kit,capacitor) w=[number $width]$unit l=[number $length]$unit"
  }
}

# Text shown beside a device: the value where the includes give one, else the name.
proc pegsize::shown {text} {
  variable errors
  set before $errors
  if {[catch {value $text} result]} {
    set errors $before
    return $text
  }
  return [number $result]
}

# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------
# The batch scripts take the kit, the includes and the cells from PEGSIZE_KIT,
# PEGSIZE_PARAMS and PEGSIZE_CELLS, and exit 1 with every error on stderr.
proc pegsize::fail {messages} {
  foreach message $messages {
    puts stderr "pegsize: $message"
  }
  exit 1
}

proc pegsize::batch {} {
  global env
  if {[catch {
    use $env(PEGSIZE_KIT) $env(PEGSIZE_PARAMS)
    load
  } message]} {
    fail [list $message]
  }
  return $env(PEGSIZE_CELLS)
}

proc pegsize::drawing {folder cell} {
  set path $folder/$cell.sch
  if {![file isfile $path]} {
    fail [list "no drawing at $path"]
  }
  return $path
}

