# Column core layout

# Leave Magic with a failure status on any error
if {![info exists building]} {
  set building 1
  if {[catch {source [info script]} problem]} {
    puts stderr "core.tcl: $problem"
    exit 1
  }
  quit -noprompt
}

# Transistors: name, row, model, finger width, l, fingers, origin x and y, strip nets from the left, gate nets
# Row 0 is drawn upside down, so that the amplifier's switch gates face the bottom edge and their
# control lines stay in the edge channel. XMin is drawn in four 9 um fingers rather than its six, with
# a dummy finger at each end, so that its row keeps to the stripe. The comparator's input pair and
# first-stage sinks are ABBA rows of single fingers with a dummy at each end.
set devices {
  col2       0 hv_nmos 1    0.45 1 2.115   6.595    {col c2} gain
  col3       0 hv_nmos 1    0.45 1 3.545   6.595    {col c3} gain
  col4       0 hv_nmos 1    0.45 1 4.975   6.595    {col c4} gain
  gnd2       0 hv_nmos 1    0.45 1 6.405   6.595    {vss c2} gain_b
  gnd3       0 hv_nmos 1    0.45 1 7.835   6.595    {vss c3} gain_b
  gnd4       0 hv_nmos 1    0.45 1 9.265   6.595    {vss c4} gain_b
  reset      0 hv_nmos 0.6  0.45 1 10.695  6.395    {xamp_g out} az_amp
  dummy      0 hv_nmos 0.3  0.45 1 12.125  6.245    {xamp_g xamp_g} az_amp_b
  senseload  0 hv_nmos 0.3  4    1 15.93   6.245    {vss sense} ibias_amp
  sensediode 0 hv_nmos 0.6  2    1 19.91   6.395    {vss sense} sense

  p          1 hv_pmos 8    4    2 6.08    25.225   {vdda p1 vdda} pbias_amp_f
  pbias      1 hv_pmos 2    4    1 13.25   22.225   {vdda pbias_amp} pbias_amp
  pn         1 hv_pmos 0.5  4    1 18.23   21.475   {vdda ncas} pbias_amp

  pc         2 hv_pmos 8    1    2 3.08    42.515   {p1 out p1} pcas
  sense      2 hv_pmos 0.7  2    1 10.19   38.865   {out sense} ibias_amp
  pcas       2 hv_pmos 4    1    1 16.61   40.515   {pbias_amp pcas} pcas

  in         3 hv_nmos 9    0.5  6 4.34    58.845   {vss vss n1 vss n1 vss vss} {vss xamp_g xamp_g xamp_g xamp_g vss}
  nc         3 hv_nmos 5    0.5  2 8.46    56.845   {n1 out n1} ncas
  shunt      3 hv_nmos 4    0.5  2 10.82   56.345   {vss out vss} sense
  ref        3 hv_nmos 4.4  1    1 12.99   56.545   {vss ibias_amp} ibias_amp
  mirror     3 hv_nmos 8.8  1    1 14.97   58.745   {vss pcas} ibias_amp
  ncas       3 hv_nmos 0.5  6    1 19.45   54.595   {vss ncas} ncas

  dummy      5 lv_nmos 1    1    1 2.39    376.155  {vss vss} vss
  sink1      5 lv_nmos 1    1    1 4.37    376.155  {vss xcmp_first} ibias_cmp_f
  sink2      5 lv_nmos 1    1    1 6.35    376.155  {vss second} nbias
  sink2      5 lv_nmos 1    1    1 8.33    376.155  {second vss} nbias
  sink1      5 lv_nmos 1    1    1 10.31   376.155  {xcmp_first vss} ibias_cmp_f
  dummy      5 lv_nmos 1    1    1 12.29   376.155  {vss vss} vss
  cref       5 lv_nmos 0.5  1    1 14.27   375.905  {vss ibias_cmp} ibias_cmp
  cmirror    5 lv_nmos 0.5  1    1 16.25   375.905  {vss cpbias} ibias_cmp
  cndiode    5 lv_nmos 0.5  1    1 18.23   375.905  {vss nbias} nbias

  dummy      6 lv_pmos 1    0.5  1 2.14    390.005  {vddl vddl} vddl
  in1        6 lv_pmos 1    0.5  1 3.62    390.005  {vddl xcmp_first} x
  in2        6 lv_pmos 1    0.5  1 5.1     390.005  {vddl second} xcmp_first
  in2        6 lv_pmos 1    0.5  1 6.58    390.005  {second vddl} xcmp_first
  in1        6 lv_pmos 1    0.5  1 8.06    390.005  {xcmp_first vddl} x
  dummy      6 lv_pmos 1    0.5  1 9.54    390.005  {vddl vddl} vddl
  cpbias     6 lv_pmos 1    1    1 11.27   390.005  {vddl cpbias} cpbias
  cnbias     6 lv_pmos 1    1    1 13.25   390.005  {vddl nbias} cpbias
  az_b       6 lv_pmos 0.3  0.13 1 19.795  389.655  {x xcmp_first} az_cmp_b
  inv1p      6 lv_pmos 0.3  0.13 1 21.505  389.655  {vddl third} second
  inv2p      6 lv_pmos 0.6  0.13 1 22.615  389.805  {vddl cmp} third

  az         7 lv_nmos 0.3  0.5  1 17.24   401.145  {mid xcmp_first} az_cmp
  az_x       7 lv_nmos 0.3  0.13 1 18.535  401.145  {x mid} az_cmp
  tie        7 lv_nmos 0.3  0.13 1 19.645  401.145  {cpbias mid} az_cmp_b
  inv1n      7 lv_nmos 0.15 0.13 1 21.385  401.11   {vss third} second
  inv2n      7 lv_nmos 0.3  0.13 1 22.525  401.145  {vss cmp} third
}
set upside_down {0}

# Substrate and well ties: row, kind, lower edge, then x and net of each
set taps {
  0 nmos_hv 5.82    {0.95 vss 12.99 vss 21.55 vss}
  1 pmos_hv 20.95   {0.95 vdda 20.87 vdda}
  2 pmos_hv 38.24   {0.95 vdda 4.91 vdda 8.25 out 11.83 out 15.17 vdda 17.75 vdda}
  3 nmos_hv 54.07   {0.95 vss 23.09 vss}
  5 nmos_lv 375.38  {0.95 vss 19.37 vss}
  6 pmos_lv 389.23  {0.95 vddl 20.5 vddl 23.32 vddl}
  7 nmos_lv 400.72  {0.95 vss 20.35 vss 23.23 vss}
}

# Metal2 tracks of each channel from the top: net and y
# Channel n lies below row n, and the capacitor array takes the place of row 4. The supplies and
# the vss shields between tracks of different groups run the full width, and every other track
# runs from its first stub or line to its last.
set tracks {
  0 {ibias_amp 5.27 shield 4.54 sense 3.81 shield 3.08 az_amp 2.35 az_amp_b 1.75 gain 1.15 gain_b 0.55}
  1 {p1 20.4 shield 19.67 ncas 18.94 shield 18.21 pbias_amp 17.48 vdda 16.75 c2 15.85 c3 14.95 c4 14.05
     col 13.15 shield 12.25 out 11.35 shield 10.45 sense 9.72 vss 8.99 xamp_g 8.09}
  2 {p1 37.69 shield 36.96 out 36.06 shield 35.16 pcas 34.43 shield 33.7 sense 32.97 vdda 32.24
     pbias_amp 31.51 shield 30.78 pbias_amp_f 30.05}
  3 {n1 53.52 shield 52.79 ncas 52.06 shield 51.33 out 50.43 vss 49.53 ibias_amp 48.8 shield 48.07
     pcas 47.34}
  4 {out 70.52 shield 69.62 ibias_amp 68.89 shield 68.16 ncas 67.43 shield 66.7 sense 65.97 vss 65.24
     xamp_g 64.34}
  5 {cpbias 374.83 shield 374.1 ibias_cmp 373.37 shield 372.64 nbias 371.91 vss 371.18 second 370.45
     shield 369.72 xcmp_first 368.99}
  6 {cpbias 388.68 vddl 387.95 cmp 387.22 second 386.62 third 386.02 shield 385.29 x 384.39
     shield 383.49 xcmp_first 382.76 shield 382.03 ibias_cmp_f 381.3 shield 380.57 nbias 379.84
     shield 379.11 ibias_cmp 378.38 vss 377.65}
  7 {mid 400.17 vss 399.44 cmp 398.71 third 398.11 shield 397.38 cpbias 396.65 shield 395.92 x 395.02
     shield 394.12 xcmp_first 393.39 vddl 392.66 az_cmp_b 391.93 second 391.33}
  8 {az_cmp 404.07 az_cmp_b 403.47 second 402.87 third 402.27}
}

# Vertical Metal3 lines: net, x, from y, to y
# The groups are the edge lines, the amplifier's, the comparator's, the trunks under the input
# capacitors' plates, and the lanes under the side dummies.
set lines {
  vss         1.1    0       404.62
  vss         23.54  0       404.62

  gain        3.54   0       1.15
  gain_b      7.84   0       0.55
  az_amp      10.7   0       2.35
  az_amp_b    12.13  0       1.75
  col         5.05   0       13.15
  p1          2.45   20.4    37.69
  out         9.55   11.35   70.52
  vss         10.45  8.99    71.24
  sense       11.05  9.72    65.97
  vss         11.65  8.99    71.24
  xamp_g      12.32  8.09    77.49
  vss         12.95  8.99    71.24
  ibias_amp   13.55  0       68.89
  vss         14.15  0       71.24
  pbias_amp   14.75  0       31.51
  pcas        14.75  34.43   47.34
  vss         15.35  0       71.24
  pbias_amp_f 15.95  0       30.05
  vss         16.55  0       71.24
  vss         20.19  8.99    71.24
  ncas        20.79  18.94   67.43
  vdda        21.39  0       32.24
  sense       21.99  3.81    9.72

  second      7.04   370.45  386.62
  xcmp_first  9.05   368.99  393.39
  vss         11.7   368.44  399.44
  x           12.32  362.19  395.02
  vss         12.94  368.44  399.44
  cpbias      13.55  374.83  396.65
  vss         14.15  368.44  399.44
  ibias_cmp   14.75  373.37  404.62
  vss         15.35  368.44  404.62
  nbias       15.95  371.91  379.84
  ibias_cmp_f 15.95  381.3   404.62
  vddl        18.6   387.95  404.62
  az_cmp      20.5   404.07  404.62
  az_cmp_b    21.1   391.93  404.62
  second      21.7   386.62  402.87
  third       22.32  386.02  402.27
  cmp         22.94  387.22  404.62

  col         5.05   13.15   91.04
  col         19.59  13.15   219.84
  c2          6.25   15.85   219.84
  c2          18.79  15.85   91.04
  c3          7.45   14.95   123.24
  c3          17.99  14.95   187.64
  c4          8.65   14.05   187.64
  c4          17.19  14.05   123.24

  out         2.45   70.52   237.94
  out         22.19  70.52   334.54
  ramp        2.45   298.34  404.62
}

# Port and probe labels on Metal3
set labels {
  vss 1.1 0   gain 3.54 0   gain_b 7.84 0   az_amp 10.7 0
  az_amp_b 12.13 0   col 5.05 0   ibias_amp 13.55 0   pbias_amp 14.75 0
  pbias_amp_f 15.95 0   vdda 21.39 0   ibias_cmp 14.75 404.62   ibias_cmp_f 15.95 404.62
  vddl 18.6 404.62   az_cmp 20.5 404.62   az_cmp_b 21.1 404.62   cmp 22.94 404.62
  ramp 2.45 404.62   out 9.55 40.935   x 12.32 378.605   xamp_g 12.32 42.79
  xcmp_first 9.05 381.19
}

# NWell of the pmos rows and their joins: x1 y1 x2 y2
set wells {
  0.33 20.33 21.79 30.12
  0.33 37.62 5.83 47.41
  7.63 37.62 12.75 40.11
  14.55 37.62 18.67 43.41
  0.33 388.61 24.24 391.4
  0.33 20.95 5.83 38.34
  14.55 20.95 18.67 38.34
}

# Capacitor array rows from the bottom: bottom-plate net of the left and right unit, top-plate net
# The two halves of each capacitor lie point-symmetric about the center of their block.
set plates {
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

# Lane jumpers into a plate's outer edge: net, lane x, via x, y
set jumpers {
  out  2.45  4.25  141.34
  out  2.45  4.25  237.94
  out  22.19 20.39 141.34
  out  22.19 20.39 270.14
  out  22.19 20.39 334.54
  ramp 2.45  4.25  298.34
  ramp 2.45  4.25  362.74
}

# Metal4 links across a corner of the center gap: net, row and side of the two plates
set links {
  out  7 left  6 right
  ramp 5 right 6 left
  ramp 7 right 8 left
}

# Array geometry (um): lower left of the side dummies, unit columns and the array, row pitch
set dummy_x {0.05 21.39}
set unit_x {3.85 12.92}
set array_base 71.24
set row_pitch 32.2
set center 12.32
set width 24.64
set array_top [expr {$array_base + 2 * 3.2 + 9 * $row_pitch + 1.0}]
proc unit_y {row} { expr {$::array_base + 4.2 + $row * $::row_pitch} }

# Wiring (um)
# The supplies, the signal nets and every capacitor plate's net get tracks wide enough for two cuts.
set wire 0.3
set wide 0.64
set paired {vss vdda vddl out col xamp_g x c2 c3 c4 ramp}

# Write into build/layout
set root [pwd]
set out_dir [file join $root build layout]
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag *.gds]

proc snap {value} {
  format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}

# Paint a via area, which Magic's GDS output fills with as many cuts as fit
proc via {layer x y width height} {
  rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc width_of {net} {
  expr {$net in $::paired ? $::wide : $::wire}
}

# Place a cell by its origin, or by its lower left corner with "ll"
proc place {cell x y {orientation 0} {anchor "0 0"}} {
  box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
  getcell $cell $orientation child {*}$anchor parent [snap $x]um [snap $y]um
  select clear
}

# Draw a Metal1 stub from a terminal edge at y to its net's track in a channel
proc stub {net x y channel} {
  set ty [dict get $::track_y $channel $net]
  set end [expr {$ty < $y ? $ty - $::wire / 2 : $ty + $::wire / 2}]
  rect m1 [expr {$x - 0.13}] [expr {min($y, $end)}] [expr {$x + 0.13}] [expr {max($y, $end)}]
  via via1 $x $ty $::wire [width_of $net]
  lappend ::reach($channel,$net) $x
}

# Make the tie cells
foreach {kind diffusion contact} {nmos_hv hvpsd hvpsc pmos_hv hvnsd hvnsc nmos_lv psd psc pmos_lv nsd nsc} {
  load tie_$kind
  rect $diffusion 0 0 0.3 1.0
  rect $contact 0.07 0.07 0.23 0.93
  rect m1 0.02 0.02 0.28 0.98
  if {[string match pmos* $kind]} { rect nwell -0.62 -0.62 0.92 1.62 }
}

# Make the transistor and capacitor cells
foreach {name row model w l fingers x y strips gates} $devices {
  set key $model/$w/$l/$fingers
  if {![info exists made($key)]} {
    set made($key) [magic::gencell_makecell sg13g2::sg13_$model w $w l $l nf $fingers \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0]
  }
}
foreach {kind w l} {unit 6.67 30 side 2 30 end 6.67 2 corner 2 2} {
  set capacitor($kind) [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
}
load core

# Index the tracks by channel and net
set track_y [dict create]
dict for {channel list} $tracks {
  foreach {net ty} $list { dict set track_y $channel $net $ty }
}

# Place the transistors and run their strips and gates to the channels beside the row
# Strips step by l plus 0.38 um (0.44 um on a finger narrower than 0.3 um, whose contacts widen
# the diffusion). A strip's contacts start 0.25 um inside the cell's outline and a gate's pad
# ends 0.07 um inside it.
foreach {name row model w l fingers x y strips gates} $devices {
  set flip [expr {$row in $upside_down}]
  place $made($model/$w/$l/$fingers) $x $y [expr {$flip ? "v" : "0"}]
  set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
  set half [expr {($w + 0.55) / 2}]
  set sign [expr {$flip ? -1 : 1}]
  set i 0
  foreach net $strips {
    stub $net [expr {$x + ($i - $fingers / 2.0) * $pitch}] [expr {$y - $sign * ($half - 0.25)}] [expr {$row + $flip}]
    incr i
  }
  if {[llength $gates] == 1} { set gates [lrepeat $fingers $gates] }
  set i 0
  foreach net $gates {
    stub $net [expr {$x + ($i + 0.5 - $fingers / 2.0) * $pitch}] [expr {$y + $sign * ($half - 0.07)}] [expr {$row + 1 - $flip}]
    incr i
  }
}

# Place the ties
foreach {row kind y list} $taps {
  set flip [expr {$row in $upside_down}]
  foreach {x net} $list {
    place tie_$kind $x $y
    stub $net [expr {$x + 0.15}] [expr {$y + ($flip ? 0.93 : 0.07)}] [expr {$row + $flip}]
  }
}

# Paint the wells
foreach {x1 y1 x2 y2} $wells { rect nwell $x1 $y1 $x2 $y2 }

# Draw the vertical lines, with a via wherever a line crosses a track or shield of its own net
foreach {net x y1 y2} $lines {
  rect m3 [expr {$x - $wire / 2}] [expr {$y1 - $wire / 2}] [expr {$x + $wire / 2}] [expr {$y2 + $wire / 2}]
  dict for {channel list} $tracks {
    foreach {track ty} $list {
      if {[string map {shield vss} $track] eq $net && $ty >= $y1 - 1e-6 && $ty <= $y2 + 1e-6} {
        via via2 $x $ty $wire [width_of $net]
        lappend reach($channel,$track) $x
      }
    }
  }
}

# Draw the tracks, at least 0.6 um long
dict for {channel list} $tracks {
  foreach {net ty} $list {
    if {$net in {shield vss vdda vddl}} {
      lassign {0.95 23.69} x1 x2
    } else {
      set x1 [expr {[tcl::mathfunc::min {*}$reach($channel,$net)] - $wire / 2}]
      set x2 [expr {[tcl::mathfunc::max {*}$reach($channel,$net)] + $wire / 2}]
      set short [expr {max(0, 0.6 - ($x2 - $x1)) / 2}]
      set x1 [expr {$x1 - $short}]
      set x2 [expr {$x2 + $short}]
    }
    set half [expr {[width_of [string map {shield vss} $net]] / 2}]
    rect m2 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
  }
}

# Capacitor array: units, dummies and their frame
set top_dummy [expr {$array_top - 3.2}]
set rows_y [list $array_base]
for {set r 0} {$r < 9} {incr r} { lappend rows_y [unit_y $r] }
lappend rows_y $top_dummy
foreach y $rows_y {
  set end [expr {$y == $array_base || $y == $top_dummy}]
  foreach x $dummy_x { place $capacitor([expr {$end ? "corner" : "side"}]) $x $y 0 ll }
  foreach x $unit_x { place $capacitor([expr {$end ? "end" : "unit"}]) $x $y 0 ll }
}

# Frame of the dummies on Metal5 and TopMetal1
# The frame's end strips on TopMetal1 reach 1.2 um past the array to land the shield's TopVia2 rows.
rect m5 0 $array_base 3.25 $array_top
rect m5 21.39 $array_base $width $array_top
rect m5 0 $array_base $width [expr {$array_base + 3.2}]
rect m5 0 $top_dummy $width $array_top
rect m6 0.85 [expr {$array_base + 0.78}] 2.75 [expr {$array_top - 0.78}]
rect m6 21.89 [expr {$array_base + 0.78}] 23.79 [expr {$array_top - 0.78}]
rect m6 0.85 [expr {$array_base - 1.2}] 23.79 [expr {$array_base + 2.42}]
rect m6 0.85 [expr {$top_dummy + 0.78}] 23.79 [expr {$array_top + 1.2}]

# Tie the frame to both side vss lines, next to the bottom and the top dummies
foreach y [list [expr {$array_base + 3.7}] [expr {$top_dummy - 0.5}]] {
  foreach {line frame} {1.1 1.65 23.54 22.99} {
    via via5 $frame $y 0.62 1.46
    via via4 $line $y $wire $wide
    via via3 $line $y $wire $wide
  }
}

# Shield lines on Metal5 in every gap between rows and along the center gap between the exits
for {set k 0} {$k < 10} {incr k} {
  set y [expr {$array_base + 3.7 + $k * $row_pitch}]
  rect m5 3.25 [expr {$y - 0.1}] 21.39 [expr {$y + 0.1}]
}
rect m5 [expr {$center - 0.1}] [expr {[unit_y 0] + 3.28}] [expr {$center + 0.1}] [expr {[unit_y 8] + 27.92}]

# Top plates: a TopMetal1 strap along the center gap for each block, with its exit down to Metal3
foreach {net first last exit} [list xamp_g 0 4 [expr {[unit_y 0] + 2.05}] x 5 8 [expr {[unit_y 8] + 29.15}]] {
  rect m6 [expr {$center - 1.4}] [expr {[unit_y $first] + 0.8}] [expr {$center + 1.4}] [expr {[unit_y $last] + 30.4}]
  via via5 $center $exit 0.62 1.46
  via via4 $center $exit $wire $wide
  via via3 $center $exit $wire $wide
}

# Bottom plates of Cin: a via stack at the center of each plate over a trunk of its net
foreach {net x y1 y2} $lines {
  foreach side {0 1} column $unit_x {
    if {$x <= $column || $x >= $column + 7.87} continue
    for {set r 0} {$r < 9} {incr r} {
      set y [expr {[unit_y $r] + 15.6}]
      if {[lindex $plates $r $side] eq $net && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
        via via3 $x $y $wire $wide
        via via4 $x $y $wire $wide
      }
    }
  }
}

# Lane jumpers on Metal3 into the plates' outer edges
foreach {net lane x y} $jumpers {
  rect m3 [expr {min($lane, $x) - $wire / 2}] [expr {$y - $wire / 2}] [expr {max($lane, $x) + $wire / 2}] [expr {$y + $wire / 2}]
  via via3 $x $y $wide $wire
  via via4 $x $y $wide $wire
}

# Corner links on Metal4 from a plate's inner corner, through the center gap, to the diagonal plate
foreach {net row_a side_a row_b side_b} $links {
  set ends {}
  foreach row [list $row_a $row_b] side [list $side_a $side_b] other [list $row_b $row_a] {
    set x [expr {$side eq "left" ? 11.32 : 13.32}]
    set y [expr {$row < $other ? [unit_y $row] + 30.7 : [unit_y $row] + 0.5}]
    via via4 $x $y $wide $wire
    lappend ends $x $y
  }
  lassign $ends xa ya xb yb
  rect m4 [expr {min($xa, $center) - $wire / 2}] [expr {$ya - $wire / 2}] [expr {max($xa, $center) + $wire / 2}] [expr {$ya + $wire / 2}]
  rect m4 [expr {$center - $wire / 2}] [expr {min($ya, $yb) - $wire / 2}] [expr {$center + $wire / 2}] [expr {max($ya, $yb) + $wire / 2}]
  rect m4 [expr {min($xb, $center) - $wire / 2}] [expr {$yb - $wire / 2}] [expr {max($xb, $center) + $wire / 2}] [expr {$yb + $wire / 2}]
}

# Shield of vss on TopMetal2 over both capacitor blocks, on TopVia2 rows over the frame's end strips
# It keeps 2.5 um from the stripe's sides, so that the shields of neighbouring cores lie 5 um apart (TM2.bR).
rect m7 2.5 [expr {$array_base - 1.2}] 22.14 [expr {$array_top + 1.2}]
via via6 $center [expr {$array_base - 0.25}] 19.64 1.9
via via6 $center [expr {$array_top + 0.25}] 19.64 1.9

# Label the ports and probed nets
foreach {net x y} $labels {
  box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $net c m3
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts "core: [format %.2f [expr {$x2 - $x1}]] um wide, [format %.2f [expr {$y2 - $y1}]] um high, [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
gds write core.gds
puts "wrote [file join $out_dir core.gds]"

# Check Magic's feedback from the write
# THKOX is the thick-oxide marker of the hv devices. Where an hv PCell abuts
# the tie or the hv region of the parent, Magic's hierarchical CIF check sees
# the merged marker differ from the child's own, an artefact of its
# interaction check. The written GDS carries the union, which the kit's DRC
# passes and LVS matches, so these entries are harmless. Any other entry fails.
set harmless {
  {CIF error in cell core, layer THKOX: parent and child disagree on CIF}
}
if {[catch {
  feedback save feedback.txt
  set handle [open feedback.txt]
  set entries [read $handle]
  close $handle
} message]} {
  puts "core: cannot read Magic's feedback: $message"
  file delete core.gds
  exit 1
}
set named 0
set unnamed {}
foreach line [split $entries "\n"] {
  if {![regexp {^feedback add "([^"]*)"} $line -> text]} {
    continue
  }
  if {$text in $harmless} {
    incr named
  } else {
    lappend unnamed $text
  }
}
puts "core: $named feedback entries on THKOX, harmless"
if {[llength $unnamed] > 0} {
  foreach text $unnamed {
    puts "core: feedback: $text"
  }
  puts "core: [llength $unnamed] feedback entries that the script does not name"
  file delete core.gds
  exit 1
}
