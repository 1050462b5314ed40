# The charge pump's layout, drawn with Magic's sky130 device generators into build/layout

# ---- device table: instance, device, w, l, fingers, drain, gate, source ---------------------------
# Every finger is one device in the extraction, and simulation time follows their count, so each
# schematic device (w times m) is drawn as a few wide fingers of the same total width and length.
# A mirror's fingers are those that its row pattern gives it (checked below).
set devices {
  XMen1  nfet_01v8     0.5   0.15   1  enb   en    vss
  XMen2  pfet_01v8     1     0.15   1  enb   en    vdd
  XMoffp pfet_01v8     2     0.15   1  pg    en    vdd
  XMoffn nfet_01v8     1     0.15   1  ng    enb   vss
  XMoffc nfet_01v8     1     0.15   1  ncg   enb   vss
  XMPr1  pfet_01v8     40    2      2  pr1   pg    vdd
  XMPr3  pfet_01v8     20    0.5    1  pg    iref  pr1
  XMPn1  pfet_01v8     80    2     10  pn1   pg    vdd
  XMPn3  pfet_01v8     66.67 0.5    3  ncg   iref  pn1
  XMNr3  nfet_01v8     50    0.5    2  ng    ncg   nr1
  XMNr1  nfet_01v8     50    2      8  nr1   ng    vss
  XMGun  nfet_01v8     6     0.15   1  gsu   up    vss
  XMGup  pfet_01v8     4     0.15   2  gsu   up    vdd
  XMGin  nfet_01v8     6     0.15   1  gsi   upb   vss
  XMGip  pfet_01v8     4     0.15   2  gsi   upb   vdd
  XMGdp  pfet_01v8     6     0.15   2  gsd   dnb   vdd
  XMGdn  nfet_01v8     4.5   0.15   1  gsd   dnb   vss
  XMGjp  pfet_01v8     6     0.15   2  gsn   dn    vdd
  XMGjn  nfet_01v8     3     0.15   1  gsn   dn    vss
  XMPu1  pfet_01v8     80    2     10  ps    pg    vdd
  XMPcu  pfet_01v8     66.67 0.5    3  pa    iref  ps
  XMPsu  pfet_01v8     20    0.15   1  vctrl gsu   pa
  XMPsi  pfet_01v8     20    0.15   1  vc    gsi   pa
  XMPdu  pfet_01v8     10    0.15   1  vctrl gsi   vctrl
  XMPdi  pfet_01v8     10    0.15   1  vc    gsu   vc
  XMNd1  nfet_01v8     50    2      8  ns    ng    vss
  XMNcd  nfet_01v8     50    0.5    2  na    ncg   ns
  XMNsd  nfet_01v8     10    0.15   1  vctrl gsd   na
  XMNsi  nfet_01v8     10    0.15   1  vc    gsn   na
  XMNdd  nfet_01v8     5     0.15   1  vctrl gsn   vctrl
  XMNdi  nfet_01v8     5     0.15   1  vc    gsd   vc
  XMat   nfet_01v8     40    2      1  ntl   ng    vss
  XMna   nfet_01v8     10    0.5    1  fta   vc    ntl
  XMnb   nfet_01v8     10    0.5    1  ftb   vctrl ntl
  XMpt   pfet_01v8     40    2      2  ptl   pg    vdd
  XMpa   pfet_01v8_lvt 10    0.5    1  fba   vc    ptl
  XMpb   pfet_01v8_lvt 10    0.5    1  fbb   vctrl ptl
  XMta   pfet_01v8     40    2      2  fta   pg    vdd
  XMtb   pfet_01v8     40    2      2  ftb   pg    vdd
  XMtca  pfet_01v8     40    1      1  oa    iref  fta
  XMtcb  pfet_01v8     40    1      1  ob    iref  ftb
  XMbca  nfet_01v8     20    1      1  oa    ncg   fba
  XMbcb  nfet_01v8     20    1      1  ob    ncg   fbb
  XMba   nfet_01v8     20    1      1  fba   oa    vss
  XMbb   nfet_01v8     20    1      1  fbb   oa    vss
  XMo    pfet_01v8     40    0.5    2  vc    ob    vdd
  XMos   nfet_01v8     80    2      6  vc    ng    vss
}

# resistors (top terminal, bottom terminal, body) and MIM units (top plate, bottom plate)
set passives {
  XRp  res_high_po    1    34    pg    iref  vdd
  XRn  res_high_po    4    11.7  ncg   ng    vss
  XRz  res_high_po    1    3     ccz   vc    vss
  XCc  cap_mim_m3_1   28   28    ob    ccz   {}
  XCvc cap_mim_m3_1   30   30    vc    vss   {}
}

# ---- mirror rows: one character a finger, '-' a dummy -------------------------------------------
# Pairs of fingers share a drain. A row is kept to twelve fingers, so that every source and drain
# lies within 15 um of its guard ring (latch-up rules LU.2 and LU.3), and one dummy closes each
# end. The up source and its copy alternate in the two outer PMOS rows, around the reference and
# the amplifier's tails in the middle. The down source and its twin are interleaved symmetrically.
set mirrors {
  MPa {pg vdd {a XMPn1 b XMPu1} {- aa bb aa bb aa -}}
  MPr {pg vdd {r XMPr1 p XMpt x XMta y XMtb} {- xx rr pp yy -}}
  MPb {pg vdd {a XMPn1 b XMPu1} {- bb aa bb aa bb -}}
  MNa {ng vss {r XMNr1 d XMNd1} {- rr dd dd rr -}}
  MNb {ng vss {r XMNr1 d XMNd1} {- rr dd dd rr -}}
}

# ---- floorplan: rows from the top, each with its left and right elements as seen -----------------
# Left elements connect to the left channel of trunks and right ones to the right channel. The up
# and down switch pairs sit mirrored about the middle, between their charge-removal dummies, each
# pair beside the cascode whose drain it steers.
set floorplan {
  {MPa MPr MPb                              | XCc}
  {                                         | XCvc}
  {XMo:bottom XMtca XMtcb XMos XMPcu XMPn3 XMPr3 | XMNcd XMNr3 XMpa XMpb:bottom}
  {XMPdu                                    | XMNdd}
  {XMPsu                                    | XMNsd}
  {XMPsi                                    | XMNsi}
  {XMPdi                                    | XMNdi}
  {XMGup                                    | XMGun}
  {XMGip                                    | XMGin}
  {XMGdp                                    | XMGdn:tie}
  {XMGjp                                    | XMGjn:tie}
  {XMoffp                                   | XMen2}
  {XMen1:tie                                | XMoffn}
  {XMoffc                                   | XRz}
  {XMbca XMbcb                              | XMna XMnb:bottom}
  {XMat XMba XMbb MNa MNb                   | XRn XRp}
}

set ports {vdd vss en iref up upb dn dnb vctrl}

# ---- geometry ------------------------------------------------------------------------------------
set gap 1.5          ;# between elements and between rows
set middle 3.0       ;# between the left and right halves
set pitch 0.8        ;# trunk pitch in a channel
set inset 16.0       ;# from the middle to a channel's first trunk
set trackh 0.36      ;# m2 track height, that of a via1's m2
set slotmin 0.52     ;# track pitch over a device: 0.36 track and 0.16 space
set gatenets {gsu gsi gsd gsn}   ;# the switches' gates: trunks kept apart (channels, below)
set gatespace 2      ;# extra pitches each side of a gate trunk

file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.ext *.gds *.spice] { file delete $f }

proc um {v} { return [format "%.3fum" $v] }
proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc paintbox {layer x1 y1 x2 y2} {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

proc via1 {x y} {
  paintbox via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  paintbox m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
  paintbox m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}

# m2 spreads along the track, so a via2 is no taller than the track
proc via2 {x y} {
  paintbox via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  paintbox m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
  paintbox m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}

proc via3 {x y} {
  paintbox via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  paintbox m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
  paintbox m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
}

# rectangles of one layer in a saved cell, in um
proc rects {cell layer} {
  set f [open $cell.mag]
  set out {}
  set on 0
  set scale 0.01
  foreach line [split [read $f] \n] {
    if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
    if {[regexp {^<< (\S+) >>} $line -> name]} { set on [expr {$name eq $layer}] ; continue }
    if {$on && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
      lappend out [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
    }
  }
  close $f
  return $out
}

proc bbox {list} {
  set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
  foreach r $list {
    lassign $r a b c d
    set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
    set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
  }
  return [list $x1 $y1 $x2 $y2]
}

proc cellbox {cell} {
  set all {}
  foreach layer {nwell pwell pdiff ndiff psubdiff nsubdiff poly metal1 metal3 metal4 locali mimcap
                 xpolycontact ppolyres} {
    set all [concat $all [rects $cell $layer]]
  }
  return [bbox $all]
}

# ---- devices ---------------------------------------------------------------------------------------
foreach {inst type w l units d g s} $devices {
  set dev($inst) [list $type $w $l $units $d $g $s]
}
foreach {inst type w l a b body} $passives {
  set dev($inst) [list $type $w $l 1 $a $b $body]
}

# one cell per element (a mirror row is one device whose drains follow its pattern)
proc draw_mos {cell type w l nf {botc 1}} {
  load $cell
  set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
      [list w $w l $l nf $nf m 1 guard 1 topc 1 botc $botc viagt 100 viagb 100 full_metal 1]]
  sky130::sky130_fd_pr__${type}_draw $p
  save $cell
}

# strips from left to right, gate pads by side, ring lines
proc mos_geometry {cell} {
  set strips {}; set pads {}; set flat {}; set tall {}
  foreach r [rects $cell viali] {
    lassign $r x1 y1 x2 y2
    if {$y2 - $y1 > 0.25} {
      lappend strips [expr {($x1+$x2)/2.0}]
      lappend tall $r
    } else { lappend flat $r }
  }
  lassign [bbox $tall] x1 y1 x2 y2
  set middle [expr {($y1+$y2)/2.0}]
  set ytop -1e9; set ybot 1e9
  foreach r $flat {
    set yc [expr {([lindex $r 1]+[lindex $r 3])/2.0}]
    set ytop [expr {max($ytop,$yc)}]; set ybot [expr {min($ybot,$yc)}]
  }
  set top {}; set bot {}; set ringtop {}; set ringbot {}
  foreach r $flat {
    set yc [expr {([lindex $r 1]+[lindex $r 3])/2.0}]
    if {abs($yc - $ytop) < 0.01} { lappend ringtop $r
    } elseif {abs($yc - $ybot) < 0.01} { lappend ringbot $r
    } elseif {$yc > $middle} { lappend top $r } else { lappend bot $r }
  }
  return [list middle $middle strips [lsort -real $strips] top [lsort -real -index 0 $top] \
      bottom [lsort -real -index 0 $bot] ringtop [bbox $ringtop] ringbottom [bbox $ringbot]]
}

# nets of a mirror pattern's strips (a dummy finger takes its neighbour strip's net)
proc pattern_nets {pattern letters source} {
  set fingers [split [string map {" " ""} $pattern] ""]
  set nf [llength $fingers]
  set nets [lrepeat [expr {$nf+1}] ""]
  # the strip before the first real finger is a source
  set first [lsearch -not -exact $fingers "-"]
  for {set i 0} {$i < $nf} {incr i} {
    set f [lindex $fingers $i]
    if {$f eq "-"} continue
    set drain [lindex $::dev([dict get $letters $f]) 4]
    foreach k [list $i [expr {$i+1}]] {
      set want [expr {($k - $first) % 2 ? $drain : $source}]
      set have [lindex $nets $k]
      if {$have ne "" && $have ne $want} { error "pattern: strip $k is both $have and $want" }
      lset nets $k $want
    }
  }
  for {set pass 0} {$pass < $nf} {incr pass} {
    for {set i 0} {$i < $nf} {incr i} {
      if {[lindex $fingers $i] ne "-"} continue
      set a [lindex $nets $i]; set b [lindex $nets [expr {$i+1}]]
      if {$a eq "" && $b ne ""} { lset nets $i $b }
      if {$b eq "" && $a ne ""} { lset nets [expr {$i+1}] $a }
      if {$a ne "" && $b ne "" && $a ne $b} { error "pattern: dummy finger $i joins $a and $b" }
    }
  }
  for {set k 0} {$k <= $nf} {incr k} {
    if {[lindex $nets $k] eq ""} { lset nets $k $source }
  }
  return $nets
}

# units a mirror pattern gives each device: fingers between a drain and the source
proc pattern_units {nets source} {
  set count {}
  for {set k 0} {$k < [llength $nets]-1} {incr k} {
    set a [lindex $nets $k]; set b [lindex $nets [expr {$k+1}]]
    if {$a eq $b} continue
    set drain [expr {$a eq $source ? $b : $a}]
    dict incr count $drain
  }
  return $count
}

proc element {name} {
  global dev mirrors elem
  set bar top
  regexp {^(.*):(\w+)$} $name -> name bar
  if {[info exists elem($name)]} { return $name }
  if {[dict exists $mirrors $name]} {
    lassign [dict get $mirrors $name] gate source letters pattern
    set first [lindex [dict values $letters] 0]
    lassign $dev($first) type w l
    set nets [pattern_nets $pattern $letters $source]
    draw_mos $name $type $w $l [expr {[llength $nets]-1}]
    set elem($name) [dict create kind mos cell $name w $w l $l gate $gate nets $nets bar top \
        dummies [split [string map {" " ""} $pattern] ""] \
        body $source geo [mos_geometry $name]]
  } else {
    lassign $dev($name) type w l units d g s
    if {[string match res* $type]} {
      load $name
      set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
          [list w $w l $l nx 1 guard 1 viagt 100 viagb 100 full_metal 1 n_guard [expr {$s eq "vdd"}]]]
      sky130::sky130_fd_pr__res_high_po_1p41_draw $p
      save $name
      set ends {}; set flat {}
      foreach r [rects $name viali] {
        if {[lindex $r 3] - [lindex $r 1] > 0.5} { lappend ends $r } else { lappend flat $r }
      }
      set ends [lsort -real -index 1 $ends]
      set ring [lindex [lsort -real -index 1 $flat] end]
      set elem($name) [dict create kind res cell $name top $d bottom $g body $s \
          ends [list [lindex $ends 0] [lindex $ends end]] ring [bbox [list $ring]]]
    } elseif {[string match cap* $type]} {
      load $name
      set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nx 1 ny 1]]
      sky130::sky130_fd_pr__${type}_draw $p
      # the bottom plate is reached by a tab below it, so the side strip of vias goes
      save $name
      lassign [bbox [rects $name via3]] x1 y1 x2 y2
      box values [um [expr {$x1-0.2}]] [um [expr {$y1-0.3}]] [um [expr {$x2+0.2}]] [um [expr {$y2+0.3}]]
      erase via3
      erase m4
      box values [um [expr {$x1-0.1}]] [um $y1] [um [expr {$x2+0.1}]] [um $y2]
      paint m3
      save $name
      set plate [bbox [rects $name metal3]]
      lassign $plate px1 py1 px2 py2
      paintbox m3 [expr {$px1}] [expr {$py1-1.3}] [expr {$px2}] $py1
      save $name
      set elem($name) [dict create kind mim cell $name top $d bottom $g \
          plate $plate contact [bbox [rects $name mimcapcontact]]]
    } else {
      set nf $units
      draw_mos $name $type $w $l $nf [expr {$bar eq "tie" ? 0 : 1}]
      set nets {}
      for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $d : $s}] }
      set body [expr {[string match p* $type] ? "vdd" : "vss"}]
      set elem($name) [dict create kind mos cell $name w $w l $l gate $g nets $nets bar $bar \
          body $body geo [mos_geometry $name]]
    }
  }
  dict set elem($name) box [cellbox $name]
  return $name
}

# ---- mirror units drawn against the table ---------------------------------------------------------
set drawn {}
set mirrored {}
dict for {name spec} $mirrors {
  lassign $spec gate source letters pattern
  dict for {drain n} [pattern_units [pattern_nets $pattern $letters $source] $source] {
    dict incr drawn $drain $n
  }
  foreach inst [dict values $letters] { dict set mirrored $inst [lindex $dev($inst) 4] }
}
dict for {inst drain} $mirrored {
  set want [lindex $dev($inst) 3]
  set got [dict get $drawn $drain]
  if {$got != $want} { error "mirror units: $inst has $got fingers, the table $want" }
}

# ---- placement -----------------------------------------------------------------------------------
# Elements of a row line up on their diffusion's centre (a MIM or resistor on its middle).
set rows {}
foreach row $floorplan {
  set parts [split $row |]
  set left {}; set right {}
  foreach n [lindex $parts 0] { lappend left [element $n] }
  foreach n [lindex $parts 1] { lappend right [element $n] }
  foreach n [concat [lindex $parts 0] [lindex $parts 1]] {
    set bar top
    regexp {^(.*):(\w+)$} $n -> n bar
    dict set elem($n) bar $bar
  }
  lappend rows [list $left $right]
}

proc anchor {n} {
  global elem
  if {[dict get $elem($n) kind] eq "mos"} { return [dict get $elem($n) geo middle] }
  lassign [dict get $elem($n) box] x1 y1 x2 y2
  return [expr {($y1+$y2)/2.0}]
}

load cp
set y 0.0
foreach row $rows {
  lassign $row left right
  set hu 0; set hd 0
  foreach n [concat $left $right] {
    lassign [dict get $elem($n) box] x1 y1 x2 y2
    set a [anchor $n]
    set hu [expr {max($hu, $y2-$a)}]; set hd [expr {max($hd, $a-$y1)}]
  }
  set ya [r2 [expr {$y - $hu}]]
  set x [expr {-$middle/2.0}]
  foreach n [lreverse $left] {
    lassign [dict get $elem($n) box] x1 y1 x2 y2
    set ox [r2 [expr {$x - $x2}]]
    dict set elem($n) at [list $ox [r2 [expr {$ya - [anchor $n]}]]]
    dict set elem($n) side L
    set x [expr {$ox + $x1 - $gap}]
  }
  set x [expr {$middle/2.0}]
  foreach n $right {
    lassign [dict get $elem($n) box] x1 y1 x2 y2
    set ox [r2 [expr {$x - $x1}]]
    dict set elem($n) at [list $ox [r2 [expr {$ya - [anchor $n]}]]]
    dict set elem($n) side R
    set x [expr {$ox + $x2 + $gap}]
  }
  set y [expr {$ya - $hd - $gap}]
}

foreach n [array names elem] {
  lassign [dict get $elem($n) at] ox oy
  box values 0 0 0 0
  getcell $n child 0 0 parent [um $ox] [um $oy]
}

# A mirror row's gate bar runs over each group of real fingers. A group of dummies has its gates
# joined under the row to a strip inside it, so every dummy is shorted on all three terminals.
proc mirror_gates {e ox oy side} {
  global hooks
  set geo [dict get $e geo]
  set strips [dict get $geo strips]
  set fingers [dict get $e dummies]
  set runs {}
  set start 0
  for {set i 1} {$i <= [llength $fingers]} {incr i} {
    set a [expr {[lindex $fingers $start] eq "-"}]
    if {$i == [llength $fingers] || [expr {[lindex $fingers $i] eq "-"}] != $a} {
      lappend runs [list $a $start [expr {$i-1}]]
      set start $i
    }
  }
  foreach run $runs {
    lassign $run dummy first last
    set b [expr {$dummy ? "bottom" : "top"}]
    set pads [lrange [dict get $geo $b] $first $last]
    lassign [bbox $pads] x1 y1 x2 y2
    set yb [expr {$oy + ($y1+$y2)/2.0}]
    paintbox m1 [expr {$ox+$x1-0.06}] [expr {$yb-0.13}] [expr {$ox+$x2+0.06}] [expr {$yb+0.13}]
    if {$dummy} {
      # a dummy at a row end is tied to the row's outer strip
      if {$first == 0} {
        set k 0
      } elseif {$last == [llength $fingers] - 1} {
        set k [llength $fingers]
      } elseif {$last > $first} {
        set k [expr {$first+1}]
      } else {
        error "[dict get $e cell]: a lone dummy finger at $first"
      }
      set xs [expr {$ox + [lindex $strips $k]}]
      paintbox m1 [expr {min($xs-0.115, $ox+$x1-0.06)}] [expr {$yb-0.13}] [expr {max($xs+0.115, $ox+$x2+0.06)}] [expr {$yb+0.13}]
      paintbox m1 [expr {$xs-0.115}] $yb [expr {$xs+0.115}] [expr {$oy + [dict get $geo middle] - [dict get $e w]/2.0 + 0.1}]
    } else {
      set xv [expr {$side eq "L" ? $ox+($x1+0.085) : $ox+($x2-0.085)}]
      via1 $xv $yb
      lappend hooks [list $side [dict get $e gate] $yb $xv m2]
    }
  }
}

# ---- connections: every terminal is a hook {side net y x layer} that a track takes to a trunk -----
set ri 0
foreach row $rows {
  foreach members $row {
    if {$members eq ""} continue
    # slots over the devices: one height a net on this side of the row
    set sdnets {}
    set wmin 1e9
    foreach n $members {
      if {[dict get $elem($n) kind] ne "mos"} continue
      set tie [expr {[dict get $elem($n) bar] eq "tie" ? [dict get $elem($n) body] : ""}]
      foreach net [dict get $elem($n) nets] {
        if {$net ni $sdnets && $net ne $tie} { lappend sdnets $net }
      }
      set wmin [expr {min($wmin, [dict get $elem($n) w])}]
    }
    set slot {}
    if {[llength $sdnets] == 1} {
      dict set slot [lindex $sdnets 0] 0.0
    } elseif {[llength $sdnets] > 1} {
      set ymax [expr {$wmin/2.0 - 0.24}]
      set p [expr {min($pitch, 2.0*$ymax/([llength $sdnets]-1))}]
      if {$p < $slotmin - 1e-6} { error "row $ri: [llength $sdnets] nets do not fit over w=$wmin" }
      set i 0
      foreach net $sdnets {
        dict set slot $net [r2 [expr {($i - ([llength $sdnets]-1)/2.0) * $p}]]
        incr i
      }
    }
    foreach n $members {
      set e $elem($n)
      lassign [dict get $e at] ox oy
      set side [dict get $e side]
      switch [dict get $e kind] {
        mos {
          set geo [dict get $e geo]
          set strips [dict get $geo strips]
          set nets [dict get $e nets]
          # source and drain vias, neighbours on one net and height joined in m1
          set last {}
          set tie [expr {[dict get $e bar] eq "tie" ? [dict get $e body] : ""}]
          for {set k 0} {$k < [llength $strips]} {incr k} {
            set net [lindex $nets $k]
            set xs [expr {$ox + [lindex $strips $k]}]
            if {$net eq $tie} {
              # the source runs down to the guard ring's line, which is the same net
              lassign [dict get $geo ringbottom] x1 y1 x2 y2
              paintbox m1 [expr {$xs-0.115}] [expr {$oy+$y1}] [expr {$xs+0.115}] [expr {$oy+[dict get $geo middle]-[dict get $e w]/2.0+0.1}]
              continue
            }
            set ys [expr {$oy + [dict get $geo middle] + [dict get $slot $net]}]
            via1 $xs $ys
            if {$last ne "" && [lindex $last 0] eq $net} {
              paintbox m1 [lindex $last 1] [expr {$ys-0.13}] $xs [expr {$ys+0.13}]
            }
            set last [list $net $xs]
            lappend hooks [list $side $net $ys $xs m2]
          }
          # gate bars: both sides where the generator alternates its poly contacts
          set bars [dict get $e bar]
          if {$bars eq "tie"} { set bars top }
          set ntop [llength [dict get $geo top]]
          if {$ntop > 0 && [llength [dict get $geo bottom]] > 0 && $ntop < [llength $strips] - 1} {
            set bars {top bottom}
          }
          if {[dict exists $e dummies]} {
            mirror_gates $e $ox $oy $side
          } else {
            foreach b {top bottom} {
              set pads [dict get $geo $b]
              if {$pads eq ""} continue
              lassign [bbox $pads] x1 y1 x2 y2
              set yb [expr {$oy + ($y1+$y2)/2.0}]
              # a lone pad's bar is widened to the minimum m1 area
              set grow [expr {max(0.06, (0.42 - ($x2-$x1))/2.0)}]
              paintbox m1 [expr {$ox+$x1-$grow}] [expr {$yb-0.13}] [expr {$ox+$x2+$grow}] [expr {$yb+0.13}]
              if {$b ni $bars} continue
              set xv [expr {$side eq "L" ? $ox+($x1+0.085) : $ox+($x2-0.085)}]
              via1 $xv $yb
              lappend hooks [list $side [dict get $e gate] $yb $xv m2]
            }
          }
          # body: the guard ring's line away from the gate bar
          set rb [expr {"bottom" in $bars && "top" ni $bars ? "ringtop" : "ringbottom"}]
          if {[llength $bars] == 2} { set rb ringtop }
          lassign [dict get $geo $rb] x1 y1 x2 y2
          set yr [expr {$oy + ($y1+$y2)/2.0}]
          set xv [expr {$side eq "L" ? $ox+$x1+0.2 : $ox+$x2-0.2}]
          via1 $xv $yr
          lappend hooks [list $side [dict get $e body] $yr $xv m2]
        }
        res {
          set nets [list [dict get $e bottom] [dict get $e top]]
          foreach r [dict get $e ends] net $nets {
            lassign $r x1 y1 x2 y2
            set xv [expr {$ox + ($x1+$x2)/2.0}]
            set yv [r2 [expr {$oy + ($y1+$y2)/2.0}]]
            via1 $xv $yv
            lappend hooks [list $side $net $yv $xv m2]
          }
          lassign [dict get $e ring] x1 y1 x2 y2
          set yr [expr {$oy + ($y1+$y2)/2.0}]
          set xv [expr {$side eq "L" ? $ox+$x1+0.2 : $ox+$x2-0.2}]
          via1 $xv $yr
          lappend hooks [list $side [dict get $e body] $yr $xv m2]
        }
        mim {
          lassign [dict get $e contact] x1 y1 x2 y2
          set yv [r2 [expr {$oy + ($y1+$y2)/2.0}]]
          set xv [expr {$side eq "L" ? $ox+$x1+0.5 : $ox+$x2-0.5}]
          lappend hooks [list $side [dict get $e top] $yv $xv m4]
          lassign [dict get $e plate] x1 y1 x2 y2
          set yv [r2 [expr {$oy + $y1 - 0.65}]]
          set xv [expr {$side eq "L" ? $ox+$x1+0.5 : $ox+$x2-0.5}]
          via3 $xv $yv
          lappend hooks [list $side [dict get $e bottom] $yv $xv m4]
        }
      }
    }
  }
  incr ri
}

# ---- channels ------------------------------------------------------------------------------------
# The channels sit just outside the small devices and run over the wide ones (m3 over m2 and m1).
# Nets that reach a MIM take the outer trunks, which clear the MIM's plate.
set order(L) {}; set order(R) {}
set outside {}
foreach h $hooks {
  lassign $h side net y x layer
  if {$net ni $order($side)} { lappend order($side) $net }
  if {$layer eq "m4"} { lappend outside $net }
}
foreach side {L R} {
  set i 0
  set names {}
  foreach n $order($side) { if {$n in $ports && $n ni $outside} { lappend names $n } }
  foreach n $order($side) { if {$n ni $ports && $n ni $outside} { lappend names $n } }
  foreach n $order($side) { if {$n in $outside} { lappend names $n } }
  set prev {}
  foreach net $names {
    # a switch's gate trunk keeps three pitches from every other trunk: at one pitch the up pair's
    # gates took 6.7 fF from each other and 8.2 fF from the cascode gate, the down pair's 9.3 fF from
    # each other and 9 fF from the amplifier, which slowed their edges
    if {$net in $gatenets || $prev in $gatenets} { incr i $gatespace }
    set off [expr {$middle/2.0 + $inset + $i*$pitch}]
    set trunk($side,$net) [r2 [expr {$side eq "L" ? -$off : $off}]]
    incr i
    set prev $net
  }
}

# tracks, one for each net and height on a side, kept apart from other nets
set tracks {}
foreach h $hooks {
  lassign $h side net y x layer
  set key [list $side $net $y $layer]
  if {[dict exists $tracks $key]} {
    lassign [dict get $tracks $key] lo hi
    dict set tracks $key [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
  } else {
    dict set tracks $key [list $x $x]
  }
}
set keys [dict keys $tracks]
for {set i 0} {$i < [llength $keys]} {incr i} {
  lassign [lindex $keys $i] s1 n1 y1 l1
  for {set j [expr {$i+1}]} {$j < [llength $keys]} {incr j} {
    lassign [lindex $keys $j] s2 n2 y2 l2
    if {$s1 eq $s2 && $l1 eq $l2 && $n1 ne $n2 && abs($y1-$y2) < $trackh + 0.14 - 1e-6} {
      error "tracks $n1 and $n2 too close at y=$y1 / $y2 ($s1)"
    }
  }
}
set span {}
dict for {key range} $tracks {
  lassign $key side net y layer
  lassign $range lo hi
  set xt $trunk($side,$net)
  if {$layer eq "m2"} {
    set a [expr {min($xt-0.19, $lo-0.13)}]; set b [expr {max($xt+0.19, $hi+0.13)}]
    paintbox m2 $a [expr {$y-$trackh/2}] $b [expr {$y+$trackh/2}]
    via2 $xt $y
  } else {
    set a [expr {min($xt-0.2, $lo-0.2)}]; set b [expr {max($xt+0.2, $hi+0.2)}]
    paintbox m4 $a [expr {$y-0.2}] $b [expr {$y+0.2}]
    via3 $xt $y
  }
  dict lappend span "$side $net" $y
}

# Nets with trunks on both sides are joined by m4 across the middle, at the height of one of their
# tracks, away from the MIMs and from each other.
set mimrows {}
foreach n [array names elem] {
  if {[dict get $elem($n) kind] ne "mim"} continue
  lassign [dict get $elem($n) box] x1 y1 x2 y2
  lassign [dict get $elem($n) at] ox oy
  lappend mimrows [list [expr {$oy+$y1-1.0}] [expr {$oy+$y2+1.0}] [expr {$ox+$x1-0.5}] [expr {$ox+$x2+0.5}]]
}
set joins {}
foreach net [lsort [array names trunk L,*]] {
  set net [string range $net 2 end]
  if {![info exists trunk(R,$net)]} continue
  set found {}
  foreach yj [lsort -real -unique [concat [dict get $span "L $net"] [dict get $span "R $net"]]] {
    set ok 1
    foreach m $mimrows { if {$yj > [lindex $m 0] && $yj < [lindex $m 1]} { set ok 0 } }
    foreach other $joins { if {abs($yj - $other) < 0.75} { set ok 0 } }
    if {$ok} { set found $yj ; break }
  }
  if {$found eq ""} { error "no height to join $net across the middle" }
  lappend joins $found
  paintbox m4 [expr {$trunk(L,$net)-0.2}] [expr {$found-0.2}] [expr {$trunk(R,$net)+0.2}] [expr {$found+0.2}]
  via3 $trunk(L,$net) $found
  via3 $trunk(R,$net) $found
  dict lappend span "L $net" $found
  dict lappend span "R $net" $found
}

# no trunk may cross a MIM's plate
dict for {key ys} $span {
  lassign $key side net
  set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
  foreach m $mimrows {
    lassign $m my1 my2 mx1 mx2
    if {$y2 > $my1 && $y1 < $my2 && $trunk($side,$net) > $mx1 && $trunk($side,$net) < $mx2} {
      error "trunk $net crosses a MIM"
    }
  }
}

dict for {key ys} $span {
  lassign $key side net
  set xt $trunk($side,$net)
  set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
  set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
  # a short trunk is kept to the minimum m3 area
  if {$y2 - $y1 < 0.6} { set y1 [expr {$y1 - 0.1}]; set y2 [expr {$y2 + 0.1}] }
  paintbox m3 [expr {$xt-0.21}] $y1 [expr {$xt+0.21}] $y2
  # every net is named on metal, so probes of inner nodes find it, and a port is made a port
  if {![info exists labelled($net)]} {
    set labelled($net) 1
    box values [um [expr {$xt-0.21}]] [um [expr {$y2-0.6}]] [um [expr {$xt+0.21}]] [um $y2]
    label $net c metal3
    if {$net in $ports} { port make }
  }
}
foreach net $ports {
  if {![info exists labelled($net)]} { error "port $net has no trunk" }
}

set f [open cp.place w]
foreach n [lsort [array names elem]] {
  puts $f "$n [dict get $elem($n) side] [dict get $elem($n) at] [dict get $elem($n) box]"
}
foreach k [lsort [array names trunk]] { puts $f "trunk $k $trunk($k)" }
close $f
save cp
gds write cp.gds
puts "cp: [llength [array names elem]] elements, [llength $hooks] hooks"
quit -noprompt
