# apf schematics

# Project paths
set apf_root [file dirname [file dirname [file normalize [info script]]]]
set apf_sizes [file join $apf_root sizes apf.tcl]

# Kit setup, read from the PDK at run time
if {![info exists env(PDK_ROOT)] || ![file isfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "apf: PDK_ROOT does not hold sky130A/libs.tech/xschem/xschemrc"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Project symbols
append XSCHEM_LIBRARY_PATH :[file join $apf_root xschem]

# Device sizes
# Each call reads sizes/apf.tcl afresh in a scratch interpreter, so an edited size shows at the
# next netlist without restarting xschem, and no size becomes a global of xschem's own.
proc apf_size {args} {
  global apf_sizes
  set reader [interp create]
  try {
    $reader eval [list source $apf_sizes]
    set value 1
    foreach name $args {
      set value [expr {$value * [$reader eval [list set $name]]}]
    }
    return [format %.6g $value]
  } finally {
    interp delete $reader
  }
}
