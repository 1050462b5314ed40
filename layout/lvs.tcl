# LVS of the pump: Magic extracts build/layout/cp.mag, netgen compares it with blocks/cp.spice

# Both netlists lose their shorted transistors (the rows' end dummies, the charge-removal
# dummies) and the schematic its wire loads (Ccw_*), as in signoff's LVS. netgen reads a trailing
# ';' as parameters, so those comments go too.
proc prepare {from to} {
  set f [open $from]
  set text [read $f]
  close $f
  regsub -all -line {\s*;.*$} $text "" text
  set out {}
  foreach line [split $text \n] {
    if {[regexp {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet} $line -> d s] && $d eq $s} {
      continue
    }
    if {[regexp -nocase {^Ccw_} $line]} continue
    lappend out $line
  }
  set f [open $to w]
  puts $f [join $out \n]
  close $f
}

proc lvs {} {
  global env
  set root [pwd]
  cd build/layout
  load cp
  select top cell
  extract no all
  extract do local
  extract all
  ext2spice lvs
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice -o cp.spice
  cd $root

  prepare build/layout/cp.spice build/layout/cp_layout.spice
  prepare blocks/cp.spice build/layout/cp_schematic.spice

  set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
  set report build/layout/lvs.out
  file delete $report
  catch {exec netgen -batch lvs "build/layout/cp_layout.spice cp" "build/layout/cp_schematic.spice cp" \
      $setup $report >@ stdout}
  set f [open $report]
  set text [read $f]
  close $f
  if {![regexp {Final result: Circuits match uniquely} $text] || [regexp {Property errors} $text]} {
    error "cp does not match blocks/cp.spice (see $report)"
  }
}

# Magic exits 0 after a script error, so every failure leaves through exit 1
if {[catch lvs err]} {
  puts "LVS: $err"
  exit 1
}
puts "LVS: cp matches blocks/cp.spice"
quit -noprompt
