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
set devices {
  ref         hv_nmos  2.2   0.5   1  ibias_amp  ibias_amp  vss
  mirror      hv_nmos  2.2   0.5   1  pcas       ibias_amp  vss
  pbias       hv_pmos  1     4     1  pbias      pbias      vdda
  pcas        hv_pmos  2     1     1  pcas       pcas       pbias
  pn          hv_pmos  0.5   4     1  ncas       pbias      vdda
  ncas        hv_nmos  0.5   6     1  ncas       ncas       vss
  in          hv_nmos  20    0.5   4  n1         xamp_g     vss
  nc          hv_nmos  10    0.5   2  out        ncas       n1
  p           hv_pmos  9     4     2  p1         pbias      vdda
  pc          hv_pmos  9     1     2  out        pcas       p1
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
  sensediode  hv_nmos  0.3   2     1  sense      sense      vss
  shunt       hv_nmos  8     0.5   2  out        sense      vss
  cref        lv_nmos  0.5   1     1  ibias_cmp  ibias_cmp  vss
  cmirror     lv_nmos  0.5   1     1  cpbias     ibias_cmp  vss
  cpbias      lv_pmos  1     1     1  cpbias     cpbias     vddl
  cnbias      lv_pmos  1     1     1  nbias      cpbias     vddl
  cndiode     lv_nmos  0.5   1     1  nbias      nbias      vss
  in1         lv_pmos  2     0.5   2  xcmp_first x          vddl
  sink1       lv_nmos  2     1     2  xcmp_first ibias_cmp  vss
  az          lv_nmos  0.3   0.13  1  xcmp_first az_cmp     x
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

# Rows from the bottom edge: kind, then groups of well net and elements
# An element is a device, {edge NAME} with a shorted dummy finger at each end,
# {abba A B} for a matched pair split in single fingers, or a tap.
set rows {
  {pmos_hv {vdda {tap p pbias pn tap}}}
  {pmos_hv {vdda {tap pc tap}} {out {tap sense tap}} {vdda {tap pcas tap}}}
  {nmos_hv {vss {tap col2 col3 col4 gnd2 gnd3 gnd4 reset dummy senseload sensediode tap}}}
  {nmos_hv {vss {tap {edge in} nc shunt ref mirror ncas tap}}}
  array
  {nmos_lv {vss {tap {abba sink1 sink2} cref cmirror cndiode az inv1n inv2n tap}}}
  {pmos_lv {vddl {tap {abba in1 in2} cpbias cnbias az_b inv1p inv2p tap}}}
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
proc place {cell x y} {
  box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
  getcell $cell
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
set center_gap 1.2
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

# Trunks under each active column, one x for each bottom-plate net
set plate_nets {col c2 c3 c4 out ramp}
set fixed [dict create]
foreach net $plate_nets i {0 1 2 3 4 5} {
  dict lappend fixed $net [expr {[lindex $columns 2] + 0.6 + 1.2 * $i}]
  dict lappend fixed $net [expr {[lindex $columns 5] - 0.6 - 1.2 * $i}]
}
dict set fixed xamp_g [list $center]
dict set fixed x [list $center]
dict set fixed vss [list [expr {$edge + $tap_width / 2}]]

# Place the rows along x
set placed {}
foreach row $rows {
  if {$row eq "array"} { lappend placed array; continue }
  set kind [lindex $row 0]
  set cursor $edge
  set parts {}
  set wells {}
  set first 1
  foreach group [lrange $row 1 end] {
    lassign $group well elements
    if {!$first} { set cursor [expr {$cursor + $well_space + 2 * $well_margin - $gap}] }
    set first 0
    set start $cursor
    foreach element $elements {
      foreach p [element_parts $element $kind $well] {
        set core [dict get $p geometry core]
        dict set p x [expr {$cursor - [lindex $core 0]}]
        lappend parts $p
        set cursor [expr {$cursor + [lindex $core 2] - [lindex $core 0] + $gap}]
      }
    }
    lappend wells [list $well $start [expr {$cursor - $gap}]]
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
  lappend placed [dict create kind $kind parts $parts wells $wells height $height]
}

# Collect terminals: strips go to the channel below a row, gates to the channel above
set channels [expr {[llength $placed] + 1}]
for {set c 0} {$c < $channels} {incr c} { set terminals($c) {} }
set index 0
foreach row $placed {
  if {$row ne "array"} {
    foreach p [dict get $row parts] {
      set geometry [dict get $p geometry]
      set base [expr {[dict get $p x]}]
      set bottom [lindex [dict get $geometry core] 1]
      foreach strip [dict get $geometry strips] net [dict get $p nets] {
        lassign $strip x y1 y2
        lappend terminals($index) [list $net [expr {$base + $x}] [expr {$y1 - $bottom}] above]
      }
      foreach pad [dict get $geometry gates] net [dict get $p gate_nets] {
        lassign $pad x y1 y2
        lappend terminals([expr {$index + 1}]) [list $net [expr {$base + $x}] [expr {$y2 - $bottom}] below]
      }
    }
  }
  incr index
}

# Join the two ramp trunks in the channel above the array
set array_index [lsearch -exact $placed array]
set joins [dict create [expr {$array_index + 1}] {ramp}]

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

for {set c 0} {$c < $channels} {incr c} {
  set joined [expr {[dict exists $joins $c] ? [dict get $joins $c] : {}}]
  set tracks($c) [track_order $terminals($c) $joined]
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
  set channel_bottom($c) $y
  set channel_top($c) [expr {$y + $height}]
  set track_y($c) {}
  set i 0
  foreach net $tracks($c) {
    dict set track_y($c) $net [expr {$channel_top($c) - 0.55 - $i * $pitch}]
    incr i
  }
  set y $channel_top($c)
  if {$c < [llength $placed]} {
    set row [lindex $placed $c]
    set row_base($c) $y
    if {$row eq "array"} {
      set array_base $y
      set array_height [expr {2 * $dummy_plate + [llength $array_rows] * ($unit_plate_l + $plate_gap) + $plate_gap}]
      set y [expr {$y + $array_height}]
    } else {
      set y [expr {$y + [dict get $row height]}]
    }
  }
}
set ceiling $y

# Array geometry along y
set unit_y {}
for {set r 0} {$r < [llength $array_rows]} {incr r} {
  lappend unit_y [expr {$array_base + $dummy_plate + $plate_gap + $r * ($unit_plate_l + $plate_gap)}]
}
set top_dummy_y [expr {$array_base + $array_height - $dummy_plate}]

# Bottom-plate connections: one via stack per unit on its net's trunk
set stacks [dict create]
set r 0
foreach row $array_rows {
  lassign $row left right top
  set y0 [lindex $unit_y $r]
  foreach net [list $left $right] side {0 1} {
    set x [lindex [dict get $fixed $net] $side]
    dict lappend stacks $net [list $x [expr {$y0 + $unit_plate_l / 2}]]
  }
  incr r
}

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

# Trunk spans: channels with a track, array connections and edges
set trunk_nets [dict create]
for {set c 0} {$c < $channels} {incr c} {
  dict for {net ty} $track_y($c) { dict lappend trunk_nets $net $ty }
}
dict for {net points} $stacks {
  foreach point $points { dict lappend trunk_nets $net [lindex $point 1] }
}
dict for {net ty} $exits { dict lappend trunk_nets $net $ty }
foreach net $bottom_ports { dict lappend trunk_nets $net $floor }
foreach net $top_ports { dict lappend trunk_nets $net $ceiling }
dict lappend trunk_nets vss $floor $ceiling

set trunks {}
proc clear {x y1 y2} {
  foreach trunk $::trunks {
    lassign $trunk net tx ty1 ty2
    if {abs($tx - $x) < $::pitch - 1e-6 && $y1 < $ty2 + $::pitch && $y2 > $ty1 - $::pitch} { return 0 }
  }
  return 1
}

set auto {}
dict for {net ys} $trunk_nets {
  set channels_used 0
  for {set c 0} {$c < $channels} {incr c} {
    if {[dict exists $track_y($c) $net]} { incr channels_used }
  }
  if {[dict exists $fixed $net]} {
    foreach x [dict get $fixed $net] {
      lappend trunks [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
  } elseif {$channels_used > 1 || $net in $bottom_ports || $net in $top_ports} {
    lappend auto $net
  }
}
foreach net $auto {
  set ys [dict get $trunk_nets $net]
  set y1 [tcl::mathfunc::min {*}$ys]
  set y2 [tcl::mathfunc::max {*}$ys]
  set found ""
  for {set x [expr {$edge + 1.0}]} {$x < $width - $edge} {set x [expr {$x + $pitch / 2}]} {
    if {[clear $x $y1 $y2]} { set found $x; break }
  }
  if {$found eq ""} { error "no room for a trunk of $net" }
  lappend trunks [list $net $found $y1 $y2]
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
    set bottom [lindex [dict get $geometry core] 1]
    set dx [dict get $p x]
    set dy [expr {$base - $bottom}]
    lassign [dict get $geometry whole] x1 y1
    place [dict get $p cell] [expr {$dx + $x1}] [expr {$dy + $y1}]
  }

  # Wells of the pmos groups, grown to cover their taps
  if {[string match pmos* $kind]} {
    foreach well [dict get $row wells] {
      lassign $well net x1 x2
      rect nwell [expr {$x1 - $well_margin}] [expr {$base - $well_margin}] \
          [expr {$x2 + $well_margin}] [expr {$base + [dict get $row height] + $well_margin}]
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

# Stubs, tracks and vias in each channel
set stub_list {}
for {set c 0} {$c < $channels} {incr c} {
  set spans [dict create]
  foreach t $terminals($c) {
    lassign $t net x y side
    set ty [dict get $track_y($c) $net]
    if {$side eq "above"} {
      set row_y $row_base($c)
      set y1 [expr {$ty - $wire / 2}]
      set y2 [expr {$row_y + $y}]
    } else {
      set row_y $row_base([expr {$c - 1}])
      set y1 [expr {$row_y + $y}]
      set y2 [expr {$ty + $wire / 2}]
    }
    rect m1 [expr {$x - $stub / 2}] $y1 [expr {$x + $stub / 2}] $y2
    square via1 $x $ty [expr {$wire / 2}]
    lappend stub_list [list $net $x $y1 $y2 $c]
    dict lappend spans $net $x
  }
  foreach trunk $trunks {
    lassign $trunk net x y1 y2
    if {[dict exists $track_y($c) $net]} {
      dict lappend spans $net $x
      square via2 $x [dict get $track_y($c) $net] [expr {$wire / 2}]
    }
  }
  dict for {net xs} $spans {
    set ty [dict get $track_y($c) $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $wire / 2}]
    set short [expr {max(0, 0.6 - ($x2 - $x1)) / 2}]
    rect m2 [expr {$x1 - $short}] [expr {$ty - $wire / 2}] [expr {$x2 + $short}] [expr {$ty + $wire / 2}]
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

# Trunks on Metal3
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
set top_y [expr {$array_base + $array_height}]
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
set tie_y [expr {$array_base + $dummy_plate + $plate_gap / 2}]
square via5 [expr {([lindex $columns 0] + [lindex $columns 1]) / 2}] $tie_y 0.31
set vss_x [lindex [dict get $fixed vss] 0]
square via3 $vss_x $tie_y 0.2
square via4 $vss_x $tie_y 0.2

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
dict for {net points} $stacks {
  foreach point $points {
    lassign $point x y
    square via4 $x $y 0.2
    square via3 $x $y 0.2
  }
}

# Labels
proc label_on {name layer x y} {
  box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $name c $layer
}
foreach trunk $trunks {
  lassign $trunk net x y1 y2
  if {$net in $bottom_ports || $net eq "vss"} { label_on $net m3 $x $y1 }
  if {$net in $top_ports} { label_on $net m3 $x $y2 }
}
foreach net $inner_labels {
  foreach trunk $trunks {
    lassign $trunk trunk_net x y1 y2
    if {$trunk_net eq $net} { label_on $net m3 $x [expr {($y1 + $y2) / 2}]; break }
  }
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts "core: [format %.2f [expr {$x2 - $x1}]] um wide, [format %.2f [expr {$y2 - $y1}]] um high, [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
gds write core.gds
puts "wrote [file join $out_dir core.gds]"
