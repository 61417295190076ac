# Column core layout

# Report any error and leave Magic with a failure status
if {![info exists building]} {
  set building 1
  if {[catch {source [info script]} problem]} {
    puts stderr "core.tcl: $problem"
    exit 1
  }
  quit -noprompt
}

# Transistors of colamp and comparator: model, total w, l (um), drawn fingers, drain gate source
# XMin is drawn in four 9 um fingers rather than its six, so that its row keeps to the stripe.
set devices {
  ref         hv_nmos  4.4   1     1  ibias_amp  ibias_amp  vss
  mirror      hv_nmos  8.8   1     1  pcas       ibias_amp  vss
  pbias       hv_pmos  2     4     1  pbias      pbias      vdda
  pcas        hv_pmos  4     1     1  pcas       pcas       pbias
  pn          hv_pmos  0.5   4     1  ncas       pbias      vdda
  ncas        hv_nmos  0.5   6     1  ncas       ncas       vss
  in          hv_nmos  36    0.5   4  n1         xamp_g     vss
  nc          hv_nmos  10    0.5   2  out        ncas       n1
  p           hv_pmos  16    4     2  p1         pbias      vdda
  pc          hv_pmos  16    1     2  out        pcas       p1
  col2        hv_nmos  1     0.45  1  c2         gain       col
  col3        hv_nmos  1     0.45  1  c3         gain       col
  col4        hv_nmos  1     0.45  1  c4         gain       col
  gnd2        hv_nmos  1     0.45  1  c2         gain_b     vss
  gnd3        hv_nmos  1     0.45  1  c3         gain_b     vss
  gnd4        hv_nmos  1     0.45  1  c4         gain_b     vss
  reset       hv_nmos  0.6   0.45  1  out        az_amp     xamp_g
  dummy       hv_nmos  0.3   0.45  1  xamp_g     az_amp_b   xamp_g
  sense       hv_pmos  0.7   2     1  sense      ibias_amp  out
  senseload   hv_nmos  0.3   4     1  sense      ibias_amp  vss
  sensediode  hv_nmos  0.6   2     1  sense      sense      vss
  shunt       hv_nmos  8     0.5   2  out        sense      vss
  cref        lv_nmos  0.5   1     1  ibias_cmp  ibias_cmp  vss
  cmirror     lv_nmos  0.5   1     1  cpbias     ibias_cmp  vss
  cpbias      lv_pmos  1     1     1  cpbias     cpbias     vddl
  cnbias      lv_pmos  1     1     1  nbias      cpbias     vddl
  cndiode     lv_nmos  0.5   1     1  nbias      nbias      vss
  in1         lv_pmos  2     0.5   2  xcmp_first x          vddl
  sink1       lv_nmos  2     1     2  xcmp_first ibias_cmp  vss
  az          lv_nmos  0.3   0.5   1  xcmp_first az_cmp     mid
  az_x        lv_nmos  0.3   0.13  1  mid        az_cmp     x
  tie         lv_nmos  0.3   0.13  1  mid        az_cmp_b   cpbias
  az_b        lv_pmos  0.3   0.13  1  xcmp_first az_cmp_b   x
  in2         lv_pmos  2     0.5   2  second     xcmp_first vddl
  sink2       lv_nmos  2     1     2  second     nbias      vss
  inv1p       lv_pmos  0.3   0.13  1  third      second     vddl
  inv1n       lv_nmos  0.15  0.13  1  third      second     vss
  inv2p       lv_pmos  0.6   0.13  1  cmp        third      vddl
  inv2n       lv_nmos  0.3   0.13  1  cmp        third      vss
}

# Unit capacitor half (w, l) and the dummies' narrow side
set unit {6.67 30}
set dummy_side 2

# Rows from the bottom edge: kind, "flipped" for gates facing down, then groups of well net and elements
# An element is a device, {edge NAME} with a shorted dummy finger at each end,
# {abba A B} for a matched pair split in single fingers, a tap, or {space W} left empty.
# The amplifier's switches sit in the bottom row with their gates facing the bottom edge,
# and the comparator's switches and inverters in the top row with their gates facing the top
# edge, so that the control lines stay in the edge channels and never pass the bias and signal nets.
set rows {
  {nmos_hv flipped {vss {tap col2 col3 col4 gnd2 gnd3 gnd4 reset dummy tap senseload sensediode tap}}}
  {pmos_hv {vdda {tap p pbias pn tap}}}
  {pmos_hv {vdda {tap pc tap}} {out {tap sense tap}} {vdda {tap pcas tap}}}
  {nmos_hv {vss {tap {edge in} nc shunt ref mirror ncas tap}}}
  array
  {nmos_lv {vss {tap {abba sink1 sink2} cref cmirror cndiode tap}}}
  {pmos_lv {vddl {tap {abba in1 in2} cpbias cnbias {space 5.0} az_b tap inv1p inv2p tap}}}
  {nmos_lv {vss {tap {space 15.1} az az_x tie tap inv1n inv2n tap}}}
}

# Capacitor array rows from the bottom, left and right unit: bottom-plate net (top plate)
# The two halves of each capacitor lie point-symmetric about the center of their block.
set array_rows {
  {col  c2   xamp_g}
  {c3   c4   xamp_g}
  {out  out  xamp_g}
  {c4   c3   xamp_g}
  {c2   col  xamp_g}
  {out  ramp x}
  {ramp out  x}
  {out  ramp x}
  {ramp out  x}
}

# Ports on the bottom and top edges
set bottom_ports {col az_amp az_amp_b gain gain_b ibias_amp vdda}
set top_ports {ramp az_cmp az_cmp_b ibias_cmp cmp vddl}
set inner_labels {out x xamp_g xcmp_first}

# Net groups: tracks of nets in different groups lie apart with a vss line between them.
# Every bias, signal and sense node is a group of its own, because a bias node that one
# device kicks (ibias_amp through the clamp's sense device) would pass the kick on to a slow one.
set supplies {vss vdda vddl}
set groups {
  switching {az_amp az_amp_b gain gain_b az_cmp az_cmp_b cmp ramp second third}
  driven {col c2 c3 c4 n1 p1}
}

# Vertical Metal3 lines outside the array: net, x (um), and the points that the line joins
# (floor, ceiling, a channel's number, base or top of the array, the top plates' exit).
# The array adds the bottom-plate trunks and the lanes in its side dummies.
set lines {
  {vss        1.10 floor ceiling}
  {vss       23.54 floor ceiling}
  {gain       3.54 floor 0}
  {gain_b     7.84 floor 0}
  {az_amp    10.70 floor 0}
  {az_amp_b  12.13 floor 0}
  {col        5.05 floor 1}
  {p1         2.45 1 2}
  {out        9.55 1 4}
  {vss       10.45 1 base}
  {sense     11.05 1 4}
  {vss       11.65 1 base}
  {xamp_g    12.32 1 exit}
  {vss       12.95 1 base}
  {ibias_amp 13.55 floor 4}
  {vss       14.15 1 base}
  {pbias     14.75 1 2}
  {pcas      14.75 2 3}
  {vss       15.35 1 base}
  {vss       20.19 1 base}
  {ncas      20.79 1 4}
  {vdda      21.39 floor 2}
  {sense     21.99 0 1}
  {second     7.04 5 6}
  {xcmp_first 9.05 5 7}
  {vss       11.70 top 7}
  {x         12.32 exit 7}
  {vss       12.94 top 7}
  {cpbias    13.55 5 7}
  {vss       14.15 top 7}
  {ibias_cmp 14.75 5 ceiling}
  {vss       15.35 top 7}
  {nbias     15.95 5 6}
  {vddl      18.60 6 ceiling}
  {az_cmp    20.50 8 ceiling}
  {az_cmp_b  21.10 7 ceiling}
  {second    21.70 6 8}
  {third     22.32 6 8}
  {cmp       22.94 6 ceiling}
}

# Grid and wiring rules (um)
set grid 0.005
set pitch 0.6
set wire 0.3
set stub 0.26
set gap 0.3
set well_margin 0.62
set well_space 1.8
set tap_width 0.3
set tap_height 1.0
set edge 0.95

set root [pwd]
set out_dir [file join $root build layout]
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag *.gds]

proc snap {value} {
  return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a cell with the lower left corner of its whole box at (x, y)
proc place {cell x y {orientation 0}} {
  box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
  getcell $cell $orientation
  select clear
}

proc grow {box x1 y1 x2 y2} {
  lassign $box bx1 by1 bx2 by2
  return [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
}

# Read a generated cell back: its whole box, the box without wells, contact strips and gate pads
proc shapes {cell} {
  writeall force $cell
  set file [open $cell.mag]
  set text [read $file]
  close $file
  set unit 0.01
  if {[regexp -line {^magscale (\d+) (\d+)} $text -> up down]} { set unit [expr {0.01 * $up / $down}] }
  set layer ""
  set core {1e9 1e9 -1e9 -1e9}
  set whole $core
  set strips {}
  set gates {}
  foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
    if {$layer eq "checkpaint"} continue
    lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}] x1 y1 x2 y2
    set whole [grow $whole $x1 $y1 $x2 $y2]
    if {$layer ni {nwell pwell}} { set core [grow $core $x1 $y1 $x2 $y2] }
    if {[regexp {diffc(ont)?$} $layer]} { lappend strips [list [expr {($x1 + $x2) / 2}] $y1 $y2] }
    if {$layer eq "polycont"} { lappend gates [list [expr {($x1 + $x2) / 2}] $y1 $y2] }
  }
  return [dict create core $core whole $whole \
      strips [lsort -real -index 0 $strips] gates [lsort -real -index 0 $gates]]
}

# Make a substrate or well tie cell for a row kind
proc tie {kind} {
  if {![info exists ::made($kind)]} {
    set diffusion [dict get {pmos_hv hvnsd nmos_hv hvpsd pmos_lv nsd nmos_lv psd} $kind]
    set contact [dict get {pmos_hv hvnsc nmos_hv hvpsc pmos_lv nsc nmos_lv psc} $kind]
    set cell tie_$kind
    load $cell
    rect $diffusion 0 0 $::tap_width $::tap_height
    rect $contact 0.07 0.07 0.23 [expr {$::tap_height - 0.07}]
    rect m1 0.02 0.02 0.28 [expr {$::tap_height - 0.02}]
    if {[string match pmos* $kind]} {
      set margin $::well_margin
      rect nwell -$margin -$margin [expr {$::tap_width + $margin}] [expr {$::tap_height + $margin}]
    }
    set ::made($kind) [list $cell [shapes $cell]]
  }
  return $::made($kind)
}

# Make a transistor cell; w is one finger's width
proc transistor {model w l fingers} {
  set key $model/$w/$l/$fingers
  if {![info exists ::made($key)]} {
    set cell [magic::gencell_makecell sg13g2::sg13_$model w $w l $l nf $fingers \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0]
    set ::made($key) [list $cell [shapes $cell]]
  }
  return $::made($key)
}

# One placed part: a cell with a net on each strip and gate
proc part {model w l fingers strips gates} {
  lassign [transistor $model $w $l $fingers] cell geometry
  if {[llength [dict get $geometry strips]] != [llength $strips] ||
      [llength [dict get $geometry gates]] != [llength $gates]} {
    error "$cell: expected [llength $strips] strips and [llength $gates] gates"
  }
  return [dict create cell $cell geometry $geometry nets $strips gate_nets $gates]
}

proc device {name} {
  if {![dict exists $::device_table $name]} { error "no device $name" }
  return [dict get $::device_table $name]
}

# Strips of a device drawn in fingers: source first, then drain and source in turn
proc alternate {drain source fingers} {
  set nets {}
  for {set i 0} {$i <= $fingers} {incr i} {
    lappend nets [expr {$i % 2 ? $drain : $source}]
  }
  return $nets
}

proc element_parts {element kind well} {
  switch -- [lindex $element 0] {
    tap {
      lassign [tie $kind] cell geometry
      return [list [dict create cell $cell geometry $geometry nets [list $well] gate_nets {}]]
    }
    edge {
      lassign [device [lindex $element 1]] model w l fingers drain gate source
      if {$fingers % 2} { error "[lindex $element 1]: an edge dummy needs an even finger count" }
      set strips [list $source {*}[alternate $drain $source $fingers] $source]
      set gates [list $source {*}[lrepeat $fingers $gate] $source]
      return [list [part $model [expr {double($w) / $fingers}] $l [expr {$fingers + 2}] $strips $gates]]
    }
    abba {
      lassign [device [lindex $element 1]] model w l fingers drain_a gate_a source
      lassign [device [lindex $element 2]] model_b w_b l_b fingers_b drain_b gate_b source_b
      if {$fingers != 2 || $fingers_b != 2 || $w != $w_b || $l != $l_b || $source ne $source_b} {
        error "[lrange $element 1 2]: a matched pair needs equal sizes, two fingers and one source"
      }
      set half [expr {$w / 2.0}]
      set parts {}
      foreach {strips gate} [list \
          [list $source $source] $source [list $source $drain_a] $gate_a \
          [list $source $drain_b] $gate_b [list $drain_b $source] $gate_b \
          [list $drain_a $source] $gate_a [list $source $source] $source] {
        lappend parts [part $model $half $l 1 $strips [list $gate]]
      }
      return $parts
    }
    default {
      lassign [device $element] model w l fingers drain gate source
      return [list [part $model [expr {double($w) / $fingers}] $l $fingers \
          [alternate $drain $source $fingers] [lrepeat $fingers $gate]]]
    }
  }
}

# Build the device table
set device_table [dict create]
foreach {name model w l fingers drain gate source} $devices {
  dict set device_table $name [list $model $w $l $fingers $drain $gate $source]
}

# Array geometry across the stripe: plate x ranges of the four columns
lassign $unit unit_w unit_l
set plate_margin 0.6
set plate_gap 0.6
set row_gap 1.0
set center_gap 1.2
set shield_width 0.2
set dummy_plate [expr {$dummy_side + 2 * $plate_margin}]
set unit_plate_w [expr {$unit_w + 2 * $plate_margin}]
set unit_plate_l [expr {$unit_l + 2 * $plate_margin}]
set rim 0.05
set columns [list $rim [expr {$rim + $dummy_plate}]]
set x [expr {$rim + $dummy_plate + $plate_gap}]
lappend columns $x [expr {$x + $unit_plate_w}]
set x [expr {$x + $unit_plate_w + $center_gap}]
lappend columns $x [expr {$x + $unit_plate_w}]
set x [expr {$x + $unit_plate_w + $plate_gap}]
lappend columns $x [expr {$x + $dummy_plate}]
set width [expr {$x + $dummy_plate + $rim}]
set center [expr {([lindex $columns 3] + [lindex $columns 4]) / 2}]
set left_edge [expr {$edge + $tap_width / 2}]
set right_edge [expr {$width - $left_edge}]

# Bottom-plate trunks of the input capacitors, one under each column of plates
set under_plates [dict create]
foreach net {col c2 c3 c4} i {0 1 2 3} {
  dict set under_plates $net [list [expr {[lindex $columns 2] + 1.2 + 1.2 * $i}] \
      [expr {[lindex $columns 5] - 1.2 - 1.2 * $i}]]
}

# Lanes in the side dummies for out and ramp, under the dummies' vss plates
set side_lane [dict create left [expr {$rim + 2.4}] right [expr {$width - $rim - 2.4}]]
set lane_sides {out {left right} ramp left}

# Via stacks at a plate's outer edge (lane jumpers) and at its edge on the center gap (links)
set outer_via [dict create left [expr {[lindex $columns 2] + 0.3}] right [expr {[lindex $columns 5] - 0.3}]]
set inner_via [dict create left [expr {[lindex $columns 3] - 0.3}] right [expr {[lindex $columns 4] + 0.3}]]

# Place the rows along x
set placed {}
foreach row $rows {
  if {$row eq "array"} { lappend placed array; continue }
  set kind [lindex $row 0]
  set flipped [expr {[lindex $row 1] eq "flipped"}]
  set groups_here [lrange $row [expr {1 + $flipped}] end]
  set cursor $edge
  set parts {}
  set wells {}
  set first 1
  foreach group $groups_here {
    lassign $group well elements
    if {!$first} { set cursor [expr {$cursor + $well_space + 2 * $well_margin - $gap}] }
    set first 0
    set start $cursor
    set tallest 0
    foreach element $elements {
      if {[lindex $element 0] eq "space"} {
        set cursor [expr {$cursor + [lindex $element 1]}]
        continue
      }
      foreach p [element_parts $element $kind $well] {
        set core [dict get $p geometry core]
        dict set p x [expr {$cursor - [lindex $core 0]}]
        lappend parts $p
        set cursor [expr {$cursor + [lindex $core 2] - [lindex $core 0] + $gap}]
        set tallest [expr {max($tallest, [lindex $core 3] - [lindex $core 1])}]
      }
    }
    lappend wells [list $well $start [expr {$cursor - $gap}] $tallest]
  }
  puts "row $kind: [format %.2f [expr {$cursor - $gap - $edge}]] um of [format %.2f [expr {$width - 2 * $edge}]]"
  if {$cursor - $gap > $width - $edge} {
    error "row $kind is [format %.2f [expr {$cursor - $gap + $edge}]] um wide, more than $width"
  }
  set height 0
  foreach p $parts {
    lassign [dict get $p geometry core] x1 y1 x2 y2
    set height [expr {max($height, $y2 - $y1)}]
  }
  lappend placed [dict create kind $kind parts $parts wells $wells height $height flipped $flipped]
}

# Refuse a device that the rows leave out or place twice
set names {}
foreach row $rows {
  foreach group [lrange $row 1 end] {
    foreach element [lindex $group 1] {
      switch -- [lindex $element 0] {
        tap - space {}
        edge { lappend names [lindex $element 1] }
        abba { lappend names {*}[lrange $element 1 2] }
        default { lappend names $element }
      }
    }
  }
}
foreach name [dict keys $device_table] {
  set count [llength [lsearch -all -exact $names $name]]
  if {$count != 1} { error "device $name is placed $count times" }
}

# Collect terminals: strips go to the channel below a row, gates to the channel above,
# and the other way round in a flipped row
set channels [expr {[llength $placed] + 1}]
for {set c 0} {$c < $channels} {incr c} { set terminals($c) {} }
set index 0
foreach row $placed {
  if {$row ne "array"} {
    set flipped [dict get $row flipped]
    foreach p [dict get $row parts] {
      set geometry [dict get $p geometry]
      set base [expr {[dict get $p x]}]
      lassign [dict get $geometry core] -> bottom -> top
      foreach strip [dict get $geometry strips] net [dict get $p nets] {
        lassign $strip x y1 y2
        if {$flipped} {
          lappend terminals([expr {$index + 1}]) [list $net [expr {$base + $x}] [expr {$top - $y1}] below]
        } else {
          lappend terminals($index) [list $net [expr {$base + $x}] [expr {$y1 - $bottom}] above]
        }
      }
      foreach pad [dict get $geometry gates] net [dict get $p gate_nets] {
        lassign $pad x y1 y2
        if {$flipped} {
          lappend terminals($index) [list $net [expr {$base + $x}] [expr {$top - $y2}] above]
        } else {
          lappend terminals([expr {$index + 1}]) [list $net [expr {$base + $x}] [expr {$y2 - $bottom}] below]
        }
      }
    }
  }
  incr index
}
set below_array [lsearch -exact $placed array]

# Plates of each net, and which lane, trunk or link reaches each
set plates [dict create]
set r 0
foreach row $array_rows {
  lassign $row left right top
  dict lappend plates $left [list $r left]
  dict lappend plates $right [list $r right]
  incr r
}

proc rows_of {net side} {
  set found {}
  if {[dict exists $::plates $net]} {
    foreach plate [dict get $::plates $net] {
      if {[lindex $plate 1] eq $side} { lappend found [lindex $plate 0] }
    }
  }
  return [lsort -integer $found]
}

# A lane from below takes its net's plates up to the first plate of a lane from above on
# the same side, and the lane from above takes the rest of its own.
set on_lane [dict create]
foreach side {left right} {
  set users {}
  dict for {net sides} $lane_sides {
    if {$side in $sides} { lappend users $net }
  }
  set limit 1e9
  foreach net $users {
    if {$net in $top_ports} {
      set limit [expr {min($limit, [tcl::mathfunc::min 1e9 {*}[rows_of $net $side]])}]
    }
  }
  set highest -1
  foreach net $users {
    if {$net ni $top_ports} {
      foreach r [rows_of $net $side] {
        if {$r < $limit} { dict lappend on_lane $net [list $r $side]; set highest [expr {max($highest, $r)}] }
      }
    }
  }
  foreach net $users {
    if {$net in $top_ports} {
      foreach r [rows_of $net $side] {
        if {$r > $highest} { dict lappend on_lane $net [list $r $side] }
      }
    }
  }
}

# Plates of lane nets that no lane reaches join a diagonal neighbour of their own net
# across a corner of the center gap, one link to a corner
set links {}
set used_corners {}
set reached [dict create]
dict for {net list} $on_lane { foreach plate $list { dict set reached $plate $net } }
set progress 1
while {$progress} {
  set progress 0
  dict for {net sides} $lane_sides {
    foreach plate [dict get $plates $net] {
      if {[dict exists $reached $plate]} continue
      lassign $plate r side
      set other [expr {$side eq "left" ? "right" : "left"}]
      foreach neighbour [list [expr {$r - 1}] [expr {$r + 1}]] {
        set corner [expr {min($r, $neighbour)}]
        if {$corner in $used_corners} continue
        set mate [list $neighbour $other]
        if {[dict exists $reached $mate] && [dict get $reached $mate] eq $net} {
          lappend links [list $net $plate $mate]
          lappend used_corners $corner
          dict set reached $plate $net
          set progress 1
          break
        }
      }
    }
  }
}
dict for {net sides} $lane_sides {
  foreach plate [dict get $plates $net] {
    if {![dict exists $reached $plate]} { error "no lane or link reaches the $net plate at [join $plate { }]" }
  }
}

# Order the tracks of each channel: a net whose stub comes from above must lie
# above every net whose stub comes up from below at the same x.
proc track_order {terminals joined} {
  set nets {}
  set rank [dict create]
  foreach t $terminals {
    lassign $t net x y side
    if {$net ni $nets} { lappend nets $net }
    dict lappend rank $net [expr {$side eq "above" ? 0 : 2}]
  }
  foreach net $joined { if {$net ni $nets} { lappend nets $net; dict lappend rank $net 1 } }
  set over [dict create]
  foreach a $terminals {
    lassign $a net_a xa ya side_a
    if {$side_a ne "above"} continue
    foreach b $terminals {
      lassign $b net_b xb yb side_b
      if {$side_b ne "below" || $net_a eq $net_b} continue
      if {abs($xa - $xb) < $::stub + 0.25} { dict lappend over $net_a $net_b }
    }
  }
  set ordered {}
  set left [lsort -command [list apply {{rank a b} {
      set ra [tcl::mathop::+ {*}[dict get $rank $a]]
      set rb [tcl::mathop::+ {*}[dict get $rank $b]]
      set ra [expr {double($ra) / [llength [dict get $rank $a]]}]
      set rb [expr {double($rb) / [llength [dict get $rank $b]]}]
      if {$ra != $rb} { return [expr {$ra < $rb ? -1 : 1}] }
      set ga [group_of $a]
      set gb [group_of $b]
      if {$ga ne $gb} { return [string compare $ga $gb] }
      return [string compare $a $b]
  }} $rank] $nets]
  while {[llength $left]} {
    set picked ""
    foreach net $left {
      set blocked 0
      foreach other $left {
        if {$other ne $net && [dict exists $over $other] && $net in [dict get $over $other]} { set blocked 1; break }
      }
      if {!$blocked} { set picked $net; break }
    }
    if {$picked eq ""} { error "no track order in a channel for [join $left {, }]" }
    lappend ordered $picked
    set left [lsearch -all -inline -not -exact $left $picked]
  }
  return $ordered
}

proc group_of {net} {
  if {$net in $::supplies} { return supply }
  foreach {group nets} $::groups {
    if {$net in $nets} { return $group }
  }
  return $net
}

# Two tracks side by side need a vss line between them unless they share a group
proc needs_shield {a b} {
  if {$a eq $b || $a in $::supplies || $b in $::supplies} { return 0 }
  return [expr {[group_of $a] ne [group_of $b]}]
}

# Tracks that the vertical lines ask for in channels where their net has no terminal
set joins [dict create]
foreach line $lines {
  set net [lindex $line 0]
  foreach point [lrange $line 2 end] {
    if {[string is integer -strict $point]} { dict lappend joins $point $net }
  }
}
dict for {net sides} $lane_sides {
  if {$net ni $top_ports} { dict lappend joins $below_array $net }
}

# Tracks of each channel from the top down, with vss shields between groups
for {set c 0} {$c < $channels} {incr c} {
  set joined [expr {[dict exists $joins $c] ? [lsort -unique [dict get $joins $c]] : {}}]
  set order [track_order $terminals($c) $joined]
  set tracks($c) {}
  set previous ""
  foreach net $order {
    if {$previous ne "" && [needs_shield $previous $net]} { lappend tracks($c) shield }
    lappend tracks($c) $net
    set previous $net
  }
}

# Channel heights from track counts and the wells on either side
proc row_kind {index} {
  if {$index < 0 || $index >= [llength $::placed]} { return edge }
  set row [lindex $::placed $index]
  if {$row eq "array"} { return array }
  return [dict get $row kind]
}

set floor 0.0
set y $floor
for {set c 0} {$c < $channels} {incr c} {
  set below [row_kind [expr {$c - 1}]]
  set above [row_kind $c]
  set n [llength $tracks($c)]
  set height [expr {$n ? 1.1 + ($n - 1) * $pitch : 1.0}]
  set pair [lsort [list [string range $below 0 3] [string range $above 0 3]]]
  if {$pair eq {nmos pmos}} { set height [expr {max($height, 2.6)}] }
  if {$pair eq {pmos pmos}} { set height [expr {max($height, $well_space + 2 * $well_margin + 0.1)}] }
  set channel_top($c) [expr {$y + $height}]
  set track_y($c) {}
  set shield_y($c) {}
  set i 0
  foreach net $tracks($c) {
    set ty [expr {$channel_top($c) - 0.55 - $i * $pitch}]
    if {$net eq "shield"} { lappend shield_y($c) $ty } else { dict set track_y($c) $net $ty }
    incr i
  }
  set y $channel_top($c)
  if {$c < [llength $placed]} {
    set row [lindex $placed $c]
    set row_base($c) $y
    if {$row eq "array"} {
      set array_base $y
      set array_height [expr {2 * $dummy_plate + [llength $array_rows] * ($unit_plate_l + $row_gap) + $row_gap}]
      set y [expr {$y + $array_height}]
    } else {
      set y [expr {$y + [dict get $row height]}]
    }
  }
}
set ceiling $y
set array_top [expr {$array_base + $array_height}]

# Array geometry along y
set unit_y {}
for {set r 0} {$r < [llength $array_rows]} {incr r} {
  lappend unit_y [expr {$array_base + $dummy_plate + $row_gap + $r * ($unit_plate_l + $row_gap)}]
}
set top_dummy_y [expr {$array_base + $array_height - $dummy_plate}]

# Top-plate exits in the center gap: x at the top of its block, xamp_g at the bottom
set exits [dict create]
set r 0
foreach row $array_rows {
  set top [lindex $row 2]
  set y0 [lindex $unit_y $r]
  if {$top eq "xamp_g" && ![dict exists $exits xamp_g]} {
    dict set exits xamp_g [expr {$y0 + $plate_margin + 0.2 + 0.75}]
  }
  if {$top eq "x"} {
    dict set exits x [expr {$y0 + $unit_plate_l - $plate_margin - 0.2 - 0.75}]
  }
  incr r
}

# Where a line's points lie along y
proc point_y {net point} {
  switch -- $point {
    floor { return $::floor }
    ceiling { return $::ceiling }
    base { return $::array_base }
    top { return $::array_top }
    exit { return [dict get $::exits $net] }
  }
  if {![dict exists $::track_y($point) $net]} { error "$net has no track in channel $point" }
  return [dict get $::track_y($point) $net]
}

# Vertical lines: the table's, the trunks under the plates with a via stack at each
# plate's center, and the side lanes with a jumper into each plate that they reach
set trunks {}
foreach line $lines {
  set net [lindex $line 0]
  set ys [lmap point [lrange $line 2 end] { point_y $net $point }]
  lappend trunks [list $net [lindex $line 1] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

set stacks {}
dict for {net xs} $under_plates {
  set lowest ""
  for {set c 0} {$c < $below_array && $lowest eq ""} {incr c} {
    if {[dict exists $track_y($c) $net]} { set lowest [dict get $track_y($c) $net] }
  }
  foreach side {left right} x $xs {
    set ys {}
    foreach r [rows_of $net $side] {
      set y [expr {[lindex $unit_y $r] + $unit_plate_l / 2}]
      lappend ys $y
      lappend stacks [list $x $y]
    }
    if {[llength $ys]} { lappend trunks [list $net $x $lowest [tcl::mathfunc::max {*}$ys]] }
  }
}

set jumpers {}
dict for {net list} $on_lane {
  foreach side {left right} {
    set ys {}
    foreach plate $list {
      lassign $plate r plate_side
      if {$plate_side ne $side} continue
      set y0 [lindex $unit_y $r]
      set y [expr {$net in $top_ports ? $y0 + $unit_plate_l - 1.5 : $y0 + 1.5}]
      lappend ys $y
      lappend jumpers [list $net [dict get $side_lane $side] [dict get $outer_via $side] $y]
    }
    if {![llength $ys]} continue
    if {$net in $top_ports} {
      lappend trunks [list $net [dict get $side_lane $side] [tcl::mathfunc::min {*}$ys] $ceiling]
    } else {
      lappend trunks [list $net [dict get $side_lane $side] [dict get $track_y($below_array) $net] [tcl::mathfunc::max {*}$ys]]
    }
  }
}

# Refuse lines of different nets that would run too close
foreach a $trunks {
  foreach b $trunks {
    lassign $a net_a xa ya1 ya2
    lassign $b net_b xb yb1 yb2
    if {$net_a eq $net_b} continue
    if {abs($xa - $xb) < $pitch - 1e-6 && $ya1 < $yb2 + $pitch && $yb1 < $ya2 + $pitch} {
      error "lines of $net_a and $net_b meet near x = [snap $xa]"
    }
  }
}

# Make the capacitor cells, then draw into the top cell
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_l doports 0]
set side_cell [magic::gencell_makecell sg13g2::cap_cmim w $dummy_side l $unit_l doports 0]
set end_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $dummy_side doports 0]
set corner_cell [magic::gencell_makecell sg13g2::cap_cmim w $dummy_side l $dummy_side doports 0]
load core

# Paint the rows
set index 0
foreach row $placed {
  if {$row eq "array"} { incr index; continue }
  set kind [dict get $row kind]
  set base $row_base($index)
  foreach p [dict get $row parts] {
    set geometry [dict get $p geometry]
    lassign [dict get $geometry core] -> bottom -> top
    lassign [dict get $geometry whole] x1 y1 -> y2
    set x [expr {[dict get $p x] + $x1}]
    if {[dict get $row flipped]} {
      place [dict get $p cell] $x [expr {$base - ($y2 - $top)}] v
    } else {
      place [dict get $p cell] $x [expr {$base - ($bottom - $y1)}]
    }
  }

  # Wells of the pmos groups, grown to cover their taps
  # A well ends above its own group's parts, not at the row's top, because the clamp's well
  # is out, and the gate line of its sense device would otherwise run over it to the channel.
  if {[string match pmos* $kind]} {
    foreach well [dict get $row wells] {
      lassign $well net x1 x2 tallest
      rect nwell [expr {$x1 - $well_margin}] [expr {$base - $well_margin}] \
          [expr {$x2 + $well_margin}] [expr {$base + $tallest + $well_margin}]
    }
  }
  incr index
}

# Join the wells of stacked pmos rows that share a net
for {set i 1} {$i < [llength $placed]} {incr i} {
  set lower [lindex $placed [expr {$i - 1}]]
  set upper [lindex $placed $i]
  if {$lower eq "array" || $upper eq "array"} continue
  if {![string match pmos* [dict get $lower kind]] || ![string match pmos* [dict get $upper kind]]} continue
  foreach a [dict get $lower wells] {
    foreach b [dict get $upper wells] {
      if {[lindex $a 0] ne [lindex $b 0]} continue
      set x1 [expr {max([lindex $a 1], [lindex $b 1]) - $well_margin}]
      set x2 [expr {min([lindex $a 2], [lindex $b 2]) + $well_margin}]
      if {$x2 > $x1} {
        rect nwell $x1 $row_base([expr {$i - 1}]) $x2 [expr {$row_base($i) + 0.1}]
      }
    }
  }
}

# Stubs, tracks and vias in each channel; supplies and shields run the full width
set stub_list {}
for {set c 0} {$c < $channels} {incr c} {
  set spans [dict create]
  foreach t $terminals($c) {
    lassign $t net x y side
    set ty [dict get $track_y($c) $net]
    if {$side eq "above"} {
      set y1 [expr {$ty - $wire / 2}]
      set y2 [expr {$row_base($c) + $y}]
    } else {
      set y1 [expr {$row_base([expr {$c - 1}]) + $y}]
      set y2 [expr {$ty + $wire / 2}]
    }
    rect m1 [expr {$x - $stub / 2}] $y1 [expr {$x + $stub / 2}] $y2
    square via1 $x $ty [expr {$wire / 2}]
    lappend stub_list [list $net $x $y1 $y2 $c]
    dict lappend spans $net $x
  }
  foreach trunk $trunks {
    lassign $trunk net x y1 y2
    set crossed {}
    if {[dict exists $track_y($c) $net]} { lappend crossed [dict get $track_y($c) $net] }
    if {$net eq "vss"} { lappend crossed {*}$shield_y($c) }
    foreach ty $crossed {
      if {$ty < $y1 - 1e-6 || $ty > $y2 + 1e-6} continue
      square via2 $x $ty [expr {$wire / 2}]
      if {[dict exists $track_y($c) $net] && $ty == [dict get $track_y($c) $net]} { dict lappend spans $net $x }
    }
  }
  dict for {net ty} $track_y($c) {
    if {$net in $supplies} {
      set x1 [expr {$left_edge - $wire / 2}]
      set x2 [expr {$right_edge + $wire / 2}]
    } else {
      if {![dict exists $spans $net]} { error "$net has a track but no connection in channel $c" }
      set xs [dict get $spans $net]
      set x1 [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2}]
      set x2 [expr {[tcl::mathfunc::max {*}$xs] + $wire / 2}]
    }
    set short [expr {max(0, 0.6 - ($x2 - $x1)) / 2}]
    rect m2 [expr {$x1 - $short}] [expr {$ty - $wire / 2}] [expr {$x2 + $short}] [expr {$ty + $wire / 2}]
  }
  foreach ty $shield_y($c) {
    rect m2 [expr {$left_edge - $wire / 2}] [expr {$ty - $wire / 2}] [expr {$right_edge + $wire / 2}] [expr {$ty + $wire / 2}]
  }
}

# Refuse stubs of different nets that would touch
foreach a $stub_list {
  foreach b $stub_list {
    lassign $a net_a xa ya1 ya2
    lassign $b net_b xb yb1 yb2
    if {$net_a eq $net_b} continue
    if {abs($xa - $xb) < $stub + 0.2 && $ya1 < $yb2 + 0.2 && $yb1 < $ya2 + 0.2} {
      error "stubs of $net_a and $net_b meet near x = [snap $xa]"
    }
  }
}

# Vertical lines on Metal3
foreach trunk $trunks {
  lassign $trunk net x y1 y2
  rect m3 [expr {$x - $wire / 2}] [expr {$y1 - $wire / 2}] [expr {$x + $wire / 2}] [expr {$y2 + $wire / 2}]
}

# Capacitor array: units, dummies and their frame
set row_ys [list $array_base {*}$unit_y $top_dummy_y]
set last [expr {[llength $row_ys] - 1}]
set i 0
foreach y $row_ys {
  set end [expr {$i == 0 || $i == $last}]
  place [expr {$end ? $corner_cell : $side_cell}] [lindex $columns 0] $y
  place [expr {$end ? $end_cell : $unit_cell}] [lindex $columns 2] $y
  place [expr {$end ? $end_cell : $unit_cell}] [lindex $columns 4] $y
  place [expr {$end ? $corner_cell : $side_cell}] [lindex $columns 6] $y
  incr i
}

# Dummy frame on Metal5 and TopMetal1, tied to vss
set top_y $array_top
rect m5 0 $array_base [lindex $columns 1] $top_y
rect m5 [lindex $columns 6] $array_base $width $top_y
rect m5 0 $array_base $width [expr {$array_base + $dummy_plate}]
rect m5 0 $top_dummy_y $width $top_y
set inset [expr {$plate_margin + 0.18}]
set outer [expr {$rim + 0.8}]
set inner [expr {[lindex $columns 1] - $plate_margin + 0.1}]
rect m6 $outer [expr {$array_base + $inset}] $inner [expr {$top_y - $inset}]
rect m6 [expr {$width - $inner}] [expr {$array_base + $inset}] [expr {$width - $outer}] [expr {$top_y - $inset}]
rect m6 $outer [expr {$array_base + $inset}] [expr {$width - $outer}] [expr {$array_base + $dummy_plate - $inset}]
rect m6 $outer [expr {$top_dummy_y + $inset}] [expr {$width - $outer}] [expr {$top_y - $inset}]
set tie_y [expr {$array_base + $dummy_plate + $row_gap / 2}]
square via5 [expr {([lindex $columns 0] + [lindex $columns 1]) / 2}] $tie_y 0.31
square via3 $left_edge $tie_y 0.2
square via4 $left_edge $tie_y 0.2

# Shield lines on Metal5 tied to the frame: one in every gap between rows, and one along
# the center gap between the two exits, so that no plate faces a plate of another net
foreach y [list $array_base {*}$unit_y] {
  set middle [expr {$y == $array_base ? $y + $dummy_plate + $row_gap / 2 : $y + $unit_plate_l + $row_gap / 2}]
  rect m5 [lindex $columns 1] [expr {$middle - $shield_width / 2}] [lindex $columns 6] [expr {$middle + $shield_width / 2}]
}
set pad 0.31
rect m5 [expr {$center - $shield_width / 2}] [expr {[dict get $exits xamp_g] + $pad + 0.5}] \
    [expr {$center + $shield_width / 2}] [expr {[dict get $exits x] - $pad - 0.5}]

# Top plates: one TopMetal1 strap along the center gap for each block
set half_strap [expr {($center_gap / 2) + $plate_margin + 0.2}]
foreach net {xamp_g x} {
  set y1 1e9
  set y2 -1e9
  set r 0
  foreach row $array_rows {
    if {[lindex $row 2] eq $net} {
      set y0 [lindex $unit_y $r]
      set y1 [expr {min($y1, $y0 + $plate_margin + 0.2)}]
      set y2 [expr {max($y2, $y0 + $unit_plate_l - $plate_margin - 0.2)}]
    }
    incr r
  }
  rect m6 [expr {$center - $half_strap}] $y1 [expr {$center + $half_strap}] $y2
  set ey [dict get $exits $net]
  square via5 $center $ey 0.31
  square via4 $center $ey 0.2
  square via3 $center $ey 0.2
}

# Bottom plates down to their trunks
foreach point $stacks {
  lassign $point x y
  square via4 $x $y 0.2
  square via3 $x $y 0.2
}

# Lane jumpers on Metal3 into the plates' outer edges
foreach jumper $jumpers {
  lassign $jumper net lane x y
  rect m3 [expr {min($lane, $x) - $wire / 2}] [expr {$y - $wire / 2}] [expr {max($lane, $x) + $wire / 2}] [expr {$y + $wire / 2}]
  square via4 $x $y 0.2
  square via3 $x $y 0.2
}

# Corner links on Metal4 from a plate's inner corner, through the center gap, to the diagonal plate
foreach link $links {
  lassign $link net a b
  set ends {}
  foreach plate [list $a $b] other [list $b $a] {
    lassign $plate r side
    set y0 [lindex $unit_y $r]
    set y [expr {$r < [lindex $other 0] ? $y0 + $unit_plate_l - 0.5 : $y0 + 0.5}]
    lappend ends [list [dict get $inner_via $side] $y]
    square via4 [dict get $inner_via $side] $y 0.2
  }
  lassign $ends end_a end_b
  lassign $end_a xa ya
  lassign $end_b xb yb
  rect m4 [expr {min($xa, $center) - $wire / 2}] [expr {$ya - $wire / 2}] [expr {max($xa, $center) + $wire / 2}] [expr {$ya + $wire / 2}]
  rect m4 [expr {$center - $wire / 2}] [expr {min($ya, $yb) - $wire / 2}] [expr {$center + $wire / 2}] [expr {max($ya, $yb) + $wire / 2}]
  rect m4 [expr {min($xb, $center) - $wire / 2}] [expr {$yb - $wire / 2}] [expr {max($xb, $center) + $wire / 2}] [expr {$yb + $wire / 2}]
}

# Labels
proc label_on {name layer x y} {
  box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $name c $layer
}
set labelled {}
foreach trunk $trunks {
  lassign $trunk net x y1 y2
  if {$net in $labelled} continue
  if {($net in $bottom_ports || $net eq "vss") && abs($y1 - $floor) < 1e-6} { label_on $net m3 $x $y1; lappend labelled $net }
  if {$net in $top_ports && abs($y2 - $ceiling) < 1e-6} { label_on $net m3 $x $y2; lappend labelled $net }
}
foreach net $inner_labels {
  foreach trunk $trunks {
    lassign $trunk trunk_net x y1 y2
    if {$trunk_net eq $net} { label_on $net m3 $x [expr {($y1 + $y2) / 2}]; lappend labelled $net; break }
  }
}
foreach net [list {*}$bottom_ports {*}$top_ports vss {*}$inner_labels] {
  if {$net ni $labelled} { error "no line to label $net on" }
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts "core: [format %.2f [expr {$x2 - $x1}]] um wide, [format %.2f [expr {$y2 - $y1}]] um high, [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
gds write core.gds
puts "wrote [file join $out_dir core.gds]"
