drc off
snap internal
load core

# PAINT AND VIAS
# Coordinates are in um, rounded to the kit's 5 nm grid.
proc i {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
  box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
  paint $layer
}

proc hw {layer y x1 x2 {width 0.26}} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vw {layer x y1 y2 {width 0.26}} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Metal1 must pass a via1 by 30 nm on two opposite sides, along a column (v) or along a strap (h).
proc via1 {x y {along v}} {
  if {$along eq "v"} { set dx 0.13; set dy 0.16 } else { set dx 0.16; set dy 0.13 }
  rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
  rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
  rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
  rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Substrate and well taps, a contacted strip along x or y with metal1 on top
proc tap {kind x1 y1 x2 y2 {inset 0.2}} {
  if {$kind eq "p"} { set diff psd; set cut psc } else { set diff nsd; set cut nsc }
  if {abs($x2 - $x1) > abs($y2 - $y1)} {
    set y [expr {($y1 + $y2) / 2.0}]
    set a [expr {min($x1, $x2)}]; set b [expr {max($x1, $x2)}]
    rect $diff $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    rect $cut [expr {$a + 0.12}] [expr {$y - 0.085}] [expr {$b - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$a + 0.04}] [expr {$y - 0.085}] [expr {$b - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$a + 0.14}] [expr {$y - 0.115}] [expr {$b - 0.14}] [expr {$y + 0.115}]
    rect viali [expr {$a + $inset}] [expr {$y - 0.085}] [expr {$b - $inset}] [expr {$y + 0.085}]
  } else {
    set x [expr {($x1 + $x2) / 2.0}]
    set a [expr {min($y1, $y2)}]; set b [expr {max($y1, $y2)}]
    rect $diff [expr {$x - 0.085}] $a [expr {$x + 0.085}] $b
    rect $cut [expr {$x - 0.085}] [expr {$a + 0.12}] [expr {$x + 0.085}] [expr {$b - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$a + 0.04}] [expr {$x + 0.085}] [expr {$b - 0.04}]
    rect m1 [expr {$x - 0.115}] [expr {$a + 0.14}] [expr {$x + 0.115}] [expr {$b - 0.14}]
    rect viali [expr {$x - 0.085}] [expr {$a + $inset}] [expr {$x + 0.085}] [expr {$b - $inset}]
  }
}

proc ring {kind xfrom yfrom xto yto} {
  set x1 [expr {min($xfrom, $xto)}]; set x2 [expr {max($xfrom, $xto)}]
  set y1 [expr {min($yfrom, $yto)}]; set y2 [expr {max($yfrom, $yto)}]
  set xa [expr {$x1 - 0.085}]; set xb [expr {$x2 + 0.085}]
  set ya [expr {$y1 - 0.085}]; set yb [expr {$y2 + 0.085}]
  tap $kind $xa $ya $xb [expr {$y1 + 0.085}]
  tap $kind $xa [expr {$y2 - 0.085}] $xb $yb
  tap $kind $xa $ya [expr {$x1 + 0.085}] $yb 0.4
  tap $kind [expr {$x2 - 0.085}] $ya $xb $yb 0.4
  foreach x [list $x1 $x2] {
    foreach y [list $y1 $y2] {
      rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
      rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    }
  }
}

# A port label on a drawn shape of this cell
proc pin {name layer x y} {
  box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
  label $name c $layer
  port make
}

# KIT DEVICES
# Each size is made once by the kit's generator and placed by its centre.
set made [dict create]
proc device {kind args} {
  global made
  set key "$kind $args"
  if {![dict exists $made $key]} {
    dict set made $key [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    load core
  }
  return [dict get $made $key]
}

proc put {cell x y {orient 0}} {
  box values [i $x] [i $y] [i $x] [i $y]
  getcell $cell $orient child 0 0 parent [i $x] [i $y]
}

# A transistor of nf fingers of width w. Its contact columns, left to right, are kept in cols(NAME): even ones
# are taken as source and odd ones as drain. gate(NAME) holds the centre lines of the top and bottom gate pads.
proc mos {name kind w l nf x y} {
  put [device $kind w $w l $l nf $nf guard 0] $x $y
  set pitch [expr {$l + 0.29}]
  set ::cols($name) {}
  for {set k 0} {$k <= $nf} {incr k} { lappend ::cols($name) [expr {$x + ($k - $nf / 2.0) * $pitch}] }
  set pad [expr {$kind eq "pfet_01v8" ? 0.32 : 0.275}]
  set ::gate($name) [list [expr {$y + $w / 2.0 + $pad}] [expr {$y - $w / 2.0 - $pad}]]
}

proc column {name k} { return [lindex $::cols($name) $k] }
proc first {name} { return [lindex $::cols($name) 0] }
proc last {name} { return [lindex $::cols($name) end] }

# Metal1 strap over the top (0) or bottom (1) gate pads, returning its centre line
proc gate {name side} {
  set y [lindex $::gate($name) $side]
  rect m1 [expr {[first $name] + 0.165}] [expr {$y - 0.115}] [expr {[last $name] - 0.165}] [expr {$y + 0.115}]
  return $y
}

# Via1 on every source (0) or drain (1) column of a device at height y
proc tie {name parity y} {
  set k 0
  foreach x $::cols($name) {
    if {$k % 2 == $parity} { via1 $x $y }
    incr k
  }
}

# INPUT PAIR
# Two rows of five 10-finger units, A (inp, drain foldp) and B (inn, drain foldn) crossed, with a shorted dummy
# at each end of each row. The gates face the channel between the rows, where inp and inn run.
set pairy 92.0
set row1 [expr {$pairy + 6.75}]
set row2 [expr {$pairy - 6.75}]
set unit 13.79
set dummy 36.21
foreach {row y pattern} [list 1 $row1 {A B A B A} 2 $row2 {B A B A B}] {
  for {set k 0} {$k < 5} {incr k} {
    set name pair$row$k
    mos $name pfet_01v8 10 1 10 [expr {($k - 2) * $unit}] $y
    set kind($name) [lindex $pattern $k]
  }
  foreach side {-1 1} {
    set name dummy$row$side
    mos $name pfet_01v8 10 1 2 [expr {$side * $dummy}] $y
  }
}

# channel lines and gate stubs
set inpy [expr {$pairy + 0.45}]
set inny [expr {$pairy - 0.45}]
foreach row {1 2} {
  for {set k 0} {$k < 5} {incr k} {
    set name pair$row$k
    set g [gate $name [expr {$row == 1 ? 1 : 0}]]
    set x [expr {($k - 2) * $unit + ($row == 1 ? -2.5 : 2.5)}]
    set to [expr {$kind($name) eq "A" ? $inpy : $inny}]
    rect m1 [expr {$x - 0.13}] $g [expr {$x + 0.13}] [expr {$to + ($to > $g ? 0.16 : -0.16)}]
    via1 $x $to
  }
}
hw m2 $inpy [expr {-2 * $unit - 2.5}] [expr {2 * $unit + 2.5}]
hw m2 $inny [expr {-2 * $unit - 2.5}] [expr {2 * $unit + 2.5}]

# drain and tail lines, mirrored between the rows
set ring 38.9
foreach {row y dir} [list 1 $row1 1 2 $row2 -1] {
  set taily($row) [expr {$y + 3.5 * $dir}]
  set foldy($row,A) [expr {$y + ($dir > 0 ? 1.0 : 1.5)}]
  set foldy($row,B) [expr {$y - ($dir > 0 ? 1.5 : 1.0)}]
  for {set k 0} {$k < 5} {incr k} {
    set name pair$row$k
    tie $name 0 $taily($row)
    tie $name 1 $foldy($row,$kind($name))
  }
  foreach side {-1 1} {
    set name dummy$row$side
    foreach x $cols($name) { via1 $x $taily($row) }
    set g [gate $name [expr {$row == 1 ? 1 : 0}]]
    set x [column $name 1]
    rect m1 [expr {$x - 0.115}] [expr {min($g, $y) - 0.2}] [expr {$x + 0.115}] [expr {max($g, $y) + 0.2}]
  }
  hw m2 $taily($row) [expr {-$ring - 0.6}] [expr {$ring + 0.6}]
  via1 [expr {-$ring}] $taily($row)
  via1 $ring $taily($row)
}
set foldleft -41.5
set foldright 41.5
foreach row {1 2} {
  hw m2 $foldy($row,A) $foldleft [expr {2 * $unit + 6.45}]
  hw m2 $foldy($row,B) [expr {-2 * $unit - 6.45}] $foldright
}

# tail well, its tap ring and the substrate ring around it
set top [expr {$row1 + 6.4}]
set bottom [expr {$row2 - 6.4}]
ring n [expr {-$ring}] $bottom $ring $top
rect nwell [expr {-$ring - 0.385}] [expr {$bottom - 0.385}] [expr {$ring + 0.385}] [expr {$top + 0.385}]
set guard [expr {$ring + 0.9}]
ring p [expr {-$guard}] [expr {$bottom - 0.9}] $guard [expr {$top + 0.9}]

# TAIL
set taily0 [expr {$top + 7.0}]
mos tail pfet_01v8 5 2 50 0 $taily0
set vbtaily [gate tail 0]
tie tail 0 [expr {$taily0 + 1.2}]
tie tail 1 [expr {$taily0 - 1.2}]
hw m2 [expr {$taily0 + 1.2}] [first tail] [last tail]
hw m2 [expr {$taily0 - 1.2}] [first tail] [last tail]
set vddtap [expr {$taily0 - 3.6}]
tap n -58.7 [expr {$vddtap - 0.085}] 58.7 [expr {$vddtap + 0.085}]
rect nwell [expr {[first tail] - 0.7}] [expr {$vddtap - 0.4}] [expr {[last tail] + 0.7}] [expr {$vbtaily + 0.6}]
foreach side {-1 1} {
  set x [expr {$side * $ring}]
  via2 [expr {$x + 0.6 * $side}] [expr {$taily0 - 1.2}]
  via2 [expr {$x + 0.6 * $side}] $taily(1)
  via2 [expr {$x + 0.6 * $side}] $taily(2)
  vw m3 [expr {$x + 0.6 * $side}] [expr {$taily0 - 1.2}] $taily(2) 0.5
}

# FOLD, MIRROR AND CASCODE OF EACH SIDE
# Fold diode (F) and mirror (M) interdigitated as F M M F, the nfet cascode outside them.
foreach {side sign} {p -1 n 1} {
  set y $pairy
  foreach {k part} {0 F 1 M 2 M 3 F} {
    set name fm$side$k
    mos $name nfet_01v8 5 2 2 [expr {$sign * (47.0 + 5.5 * $k)}] $y
    set role($name) $part
  }
  mos ncas$side nfet_01v8 10 1 2 [expr {$sign * 68.5}] $y
  set fmgate($side) [lindex $gate(fm${side}0) 0]
  rect m1 [expr {$sign * (47.0 - 2.125)}] [expr {$fmgate($side) - 0.115}] [expr {$sign * (63.5 + 2.125)}] [expr {$fmgate($side) + 0.115}]
  via1 [expr {$sign * 47.0}] $fmgate($side) h
  vw m2 [expr {$sign * 47.0}] $fmgate($side) [expr {$y + 1.5}]
  foreach k {0 1 2 3} {
    set name fm$side$k
    if {$role($name) eq "F"} {
      tie $name 1 [expr {$y + 1.5}]
      tie $name 0 [expr {$y - 0.5}]
    } else {
      tie $name 1 [expr {$y + 0.5}]
      tie $name 0 [expr {$y - 1.5}]
    }
  }
  hw m2 [expr {$y + 1.5}] [expr {$sign * 41.5}] [expr {$sign * 63.5}]
  hw m2 [expr {$y + 0.5}] [expr {$sign * 52.5}] [expr {$sign * 69.79}]
  hw m2 [expr {$y - 0.5}] [expr {$sign * 44.71}] [expr {$sign * 74.0}]
  hw m2 [expr {$y - 1.5}] [expr {$sign * 50.21}] [expr {$sign * 75.5}]
  tie ncas$side 0 [expr {$y + 0.5}]
  tie ncas$side 1 [expr {$y + 4.0}]
  hw m2 [expr {$y + 4.0}] [expr {$sign * 68.5}] [expr {$sign * 85.0}]
  set ncasgate($side) [gate ncas$side 0]
  ring p [expr {$sign * 43.6}] [expr {$y - 6.2}] [expr {$sign * 70.9}] [expr {$y + 6.3}]
}

# LOAD AND PFET CASCODE OF EACH SIDE
# The cascode sits in a well of its own, tied to its source (loadp, loadn).
set loady 114.0
foreach {side sign} {p -1 n 1} {
  mos load$side pfet_01v8 10 2 4 [expr {$sign * 66.0}] $loady
  mos pcas$side pfet_01v8 10 1 4 [expr {$sign * 78.0}] $loady
  set loadgate($side) [gate load$side 0]
  set pcasgate($side) [gate pcas$side 0]
  tie load$side 0 [expr {$loady - 2.0}]
  tie load$side 1 [expr {$loady + 2.0}]
  tie pcas$side 0 [expr {$loady + 2.0}]
  tie pcas$side 1 [expr {$loady - 2.0}]
  hw m2 [expr {$loady + 2.0}] [expr {$sign * 61.42}] [expr {$sign * 82.0}]
  hw m2 [expr {$loady - 2.0}] [expr {$sign * 61.42}] [expr {$sign * 72.0}]
  hw m2 [expr {$loady - 2.0}] [expr {$sign * 76.71}] [expr {$sign * 85.0}]
  tap n [expr {$sign * 82.0 - 0.085}] [expr {$loady - 4.5}] [expr {$sign * 82.0 + 0.085}] [expr {$loady + 4.5}]
  via1 [expr {$sign * 82.0}] [expr {$loady + 2.0}]
  rect nwell [expr {$sign * 73.0}] [expr {$loady - 5.6}] [expr {$sign * 82.6}] [expr {$loadgate($side) + 0.6}]
  tap n [expr {$sign * 61.0}] [expr {$loady - 6.2 - 0.085}] [expr {$sign * 71.0}] [expr {$loady - 6.2 + 0.085}]
  rect nwell [expr {$sign * 57.0}] [expr {$loady - 6.7}] [expr {$sign * 71.6}] [expr {$loadgate($side) + 0.6}]
}

# BLEED AND STEERED SINKS
# Two crossed rows of five 3-finger bleed units (P for foldp, N for foldn) and a steered row P N N P.
set bleedy1 73.0
set bleedy2 68.0
set bunit 13.76
# Line heights over each row (foldp, foldn, sbleedp, sbleedn) mirror between the rows with the sides swapped.
foreach {row y pattern offsets} [list 1 $bleedy1 {P N P N P} {0.75 0.25 -0.25 -0.75} \
                                      2 $bleedy2 {N P N P N} {-0.25 -0.75 0.75 0.25}] {
  foreach {fp fn sp sn} $offsets {}
  set bfold($row,P) [expr {$y + $fp}]
  set bfold($row,N) [expr {$y + $fn}]
  set bsource($row,P) [expr {$y + $sp}]
  set bsource($row,N) [expr {$y + $sn}]
  for {set k 0} {$k < 5} {incr k} {
    set name bleed$row$k
    mos $name nfet_01v8 2 4 3 [expr {($k - 2) * $bunit}] $y
    set kind($name) [lindex $pattern $k]
    tie $name 1 $bfold($row,$kind($name))
    tie $name 0 $bsource($row,$kind($name))
  }
  set bgate($row) [lindex $gate(bleed${row}0) [expr {$row == 1 ? 1 : 0}]]
  rect m1 [expr {-2 * $bunit - 6.27}] [expr {$bgate($row) - 0.115}] [expr {2 * $bunit + 6.27}] [expr {$bgate($row) + 0.115}]
  hw m2 $bfold($row,P) -41.5 [expr {2 * $bunit + 6.435}]
  hw m2 $bfold($row,N) [expr {-2 * $bunit - 6.435}] 41.5
  hw m2 $bsource($row,P) -63.2 [expr {2 * $bunit + 2.145}]
  hw m2 $bsource($row,N) [expr {-2 * $bunit - 6.435}] 63.2
}
foreach x {-33.5 33.5} { vw m1 $x $bgate(2) $bgate(1) 0.23 }

set steery 62.0
foreach {k part} {0 P 1 N 2 N 3 P} {
  set name steer$k
  mos $name nfet_01v8 5 4 1 [expr {($k - 1.5) * 5.2}] $steery
  tie $name 1 [expr {$steery + ($part eq "P" ? 1.5 : 0.5)}]
  tie $name 0 [expr {$steery - ($part eq "P" ? 0.5 : 1.5)}]
}
set steergate [lindex $gate(steer0) 0]
rect m1 [expr {-1.5 * 5.2 - 2.125}] [expr {$steergate - 0.115}] [expr {1.5 * 5.2 + 2.125}] [expr {$steergate + 0.115}]
hw m2 [expr {$steery + 1.5}] -41.5 [expr {1.5 * 5.2 + 2.145}]
hw m2 [expr {$steery + 0.5}] [expr {-0.5 * 5.2 + 2.145}] 41.5
hw m2 [expr {$steery - 0.5}] -10.6 [expr {1.5 * 5.2 - 2.145}]
hw m2 [expr {$steery - 1.5}] [expr {-1.5 * 5.2 - 2.145}] 10.6

ring p -38.0 [expr {$steery - 3.8}] 38.0 [expr {$bleedy1 + 2.2}]

# OVERFLOW
# One row above the tail in a well of its own, tied to the tail: the P half (drains on foldp) and the N half
# (drains on foldn), with a shorted dummy at each end. The gates share the bottom strap, vovf.
set ovfy 131.0
mos ovfp pfet_01v8 10 1 25 -18.0 $ovfy
mos ovfn pfet_01v8 10 1 25 18.0 $ovfy
set ovfgate [lindex $gate(ovfp) 1]
rect m1 [expr {[first ovfp] + 0.165}] [expr {$ovfgate - 0.115}] [expr {[last ovfn] - 0.165}] [expr {$ovfgate + 0.115}]
foreach name {ovfp ovfn} {
  tie $name 0 [expr {$ovfy + 1.2}]
  tie $name 1 [expr {$ovfy - 1.2}]
}
foreach side {-1 1} {
  set name ovfdummy$side
  mos $name pfet_01v8 10 1 2 [expr {$side * 36.305}] $ovfy
  foreach x $cols($name) { via1 $x [expr {$ovfy + 1.2}] }
  set g [gate $name 0]
  set x [column $name 1]
  rect m1 [expr {$x - 0.115}] [expr {$ovfy - 0.2}] [expr {$x + 0.115}] [expr {$g + 0.2}]
  via1 [expr {$side * 38.9}] [expr {$ovfy + 1.2}]
}
set ovfbottom [expr {$ovfgate - 0.8}]
set ovftop [expr {[lindex $gate(ovfp) 0] + 0.8}]
ring n -38.9 $ovfbottom 38.9 $ovftop
rect nwell -39.285 [expr {$ovfbottom - 0.385}] 39.285 [expr {$ovftop + 0.385}]
hw m2 [expr {$ovfy + 1.2}] -39.5 39.5
hw m2 [expr {$ovfy - 1.2}] -41.5 [last ovfp]
hw m2 [expr {$ovfy - 1.2}] [column ovfn 1] 41.5
foreach sign {-1 1} {
  via2 [expr {$sign * 39.5}] [expr {$ovfy + 1.2}]
  vw m3 [expr {$sign * 39.5}] [expr {$taily0 - 1.2}] [expr {$ovfy + 1.2}] 0.5
  via2 [expr {$sign * 41.5}] [expr {$ovfy - 1.2}]
  vw m3 [expr {$sign * 41.5}] $foldy(1,[expr {$sign < 0 ? "A" : "B"}]) [expr {$ovfy - 1.2}] 0.4
}

# COMMON-MODE FEEDBACK
# The nfet pair is drawn A B B A (A senses cms, B takes vcm) with its tail below and the diode to the right. The
# pfet loads, also A B B A, and the output mirror share a vdd well to the left.
set cmy 50.5
set cmtaily 43.0
mos cmtail nfet_01v8 2 4 10 0 $cmtaily
set cmtailgate [gate cmtail 1]
tie cmtail 0 [expr {$cmtaily - 0.5}]
tie cmtail 1 [expr {$cmtaily + 0.5}]
hw m2 [expr {$cmtaily - 0.5}] [first cmtail] [last cmtail]
hw m2 [expr {$cmtaily + 0.5}] -17.16 17.16
foreach {k part x} {0 A -5.25 1 B -1.75 2 B 1.75 3 A 5.25} {
  set name cmn$k
  mos $name nfet_01v8 10 1 2 $x $cmy
  tie $name 0 [expr {$cmy - 3.5}]
  if {$part eq "A"} {
    tie $name 1 [expr {$cmy + 1.0}]
    via1 $x [gate $name 1] h
    vw m2 $x [lindex $gate($name) 1] [expr {$cmy - 5.8}]
  } else {
    tie $name 1 [expr {$cmy + 3.0}]
    via1 $x [gate $name 0] h
    vw m2 $x [lindex $gate($name) 0] [expr {$cmy + 5.8}]
  }
}
hw m2 [expr {$cmy - 3.5}] -7.0 7.0
foreach x {-7.0 7.0} { vw m2 $x [expr {$cmtaily + 0.5}] [expr {$cmy - 3.5}] }
set cmsy [expr {$cmy - 5.8}]
set vcmy [expr {$cmy + 5.8}]
hw m2 $cmsy -5.25 5.25
hw m2 $vcmy -1.75 1.75
mos cmd nfet_01v8 5 4 1 18.0 $cmy
set cmdgate [gate cmd 0]
rect m1 [expr {[last cmd] - 0.245}] [expr {$cmy + 2.4}] [expr {[last cmd] + 0.115}] [expr {$cmdgate + 0.115}]
via1 [last cmd] [expr {$cmy - 1.0}]
via1 [first cmd] [expr {$cmy - 2.0}]
ring p -23.8 [expr {$cmtailgate - 0.9}] 23.8 [expr {$cmy + 6.6}]

foreach {k part x} {0 A -42.25 1 B -38.75 2 B -35.25 3 A -31.75} {
  set name cmp$k
  mos $name pfet_01v8 10 1 2 $x $cmy
  tie $name 0 [expr {$cmy - 2.5}]
  if {$part eq "A"} {
    tie $name 1 [expr {$cmy + 1.0}]
    set g [gate $name 1]
    rect m1 [expr {$x - 0.115}] [expr {$g - 0.115}] [expr {$x + 0.115}] [expr {$cmy - 4.9}]
  } else {
    tie $name 1 [expr {$cmy + 3.0}]
    set g [gate $name 0]
    rect m1 [expr {$x - 0.115}] [expr {$cmy + 4.9}] [expr {$x + 0.115}] [expr {$g + 0.115}]
  }
}
mos cmc pfet_01v8 10 1 8 -52.0 $cmy
set cmcgate [gate cmc 0]
via1 -52.0 $cmcgate h
vw m2 -52.0 $cmcgate [expr {$cmy + 3.0}]
tie cmc 0 [expr {$cmy - 2.5}]
tie cmc 1 [expr {$cmy - 1.0}]
hw m2 [expr {$cmy - 2.5}] [first cmc] -29.9
hw m2 [expr {$cmy - 1.0}] [column cmc 1] [last cmd]
hw m2 [expr {$cmy + 1.0}] -42.25 5.25
hw m2 [expr {$cmy + 3.0}] -52.0 1.75
set cmtap [expr {$cmy - 6.1}]
tap n -58.0 [expr {$cmtap - 0.085}] -29.4 [expr {$cmtap + 0.085}]
rect nwell -58.6 [expr {$cmtap - 0.5}] -28.8 [expr {$cmy + 6.0}]
foreach x {-57.8 -29.9} {
  via1 $x $cmtap h
  vw m2 $x $cmtap [expr {$cmy - 2.5}]
}

# RESISTORS
# One array of ten 1/122.7 strips under the sinks. Its rows from the top are rcmd1, bleed P, bleed N, bleed N,
# steer P, bleed P, steer N, bleed P, bleed N and rcmd2.
set resy 31.16
set respitch 1.48
put [device res_high_po_0p35 w 1 l 122.7 nx 10 guard 0] 0 $resy 90
for {set r 0} {$r < 10} {incr r} { set resrow($r) [expr {$resy + (4.5 - $r) * $respitch}] }
tap p -64.5 [expr {$resrow(9) - 0.7}] -64.33 39.99
tap p 64.33 [expr {$resrow(9) - 0.7}] 64.5 39.99
hw m1 39.9 -64.5 64.5 0.23
foreach x {-23.8 23.8} { vw m1 $x 39.9 [expr {$cmtailgate - 0.9}] 0.23 }

# fold, mirror and load degeneration
foreach {side sign} {p -1 n 1} {
  put [device res_high_po_0p35 w 1 l 75.7 nx 2 guard 0] [expr {$sign * 110.0}] 82.0 90
  put [device res_high_po_0p35 w 1 l 60.4 guard 0] [expr {$sign * 110.0}] 104.0 90
}

# SENSE STRINGS
# 22 strips of 0.35/401 with the sides interleaved, P on even rows from the bottom.
set sensey 10.715
put [device res_high_po_0p35 w 0.35 l 401 nx 22 guard 0] 0 $sensey 90
for {set j 0} {$j < 22} {incr j} { set senserow($j) [expr {$sensey + ($j - 10.5) * 0.83}] }

# CAPACITORS
# Compensation 2 x 50x50 a side, bottom-plate contacts outward; sense bypass 22x22 a side.
foreach {side sign orient} {p -1 h n 1 0} {
  foreach y {50.5 103.0} { put [device cap_mim_m3_1 w 50 l 50] [expr {$sign * 179.0}] $y $orient }
  put [device cap_mim_m3_1 w 22 l 22] [expr {$sign * 135.0}] 35.7 $orient
}

# ROUTES
# Metal3 runs vertically and metal2 horizontally. Metal4 carries the outputs to the capacitors, cms along the
# sense strings and vdd along the top.

# fold nodes
foreach {sign lines} [list -1 [list $foldy(1,A) $foldy(2,A) [expr {$pairy + 1.5}] $bfold(1,P) $bfold(2,P) [expr {$steery + 1.5}]] \
                            1 [list $foldy(1,B) $foldy(2,B) [expr {$pairy + 1.5}] $bfold(1,N) $bfold(2,N) [expr {$steery + 0.5}]]] {
  set x [expr {$sign * 41.5}]
  foreach y $lines { via2 $x $y }
  vw m3 $x [expr {$steery + 0.5}] $foldy(1,A) 0.4
}

# fold and mirror sources
foreach sign {-1 1} {
  foreach {x from to} {74.0 91.5 82.74 75.5 90.5 81.26} {
    via2 [expr {$sign * $x}] $from
    vw m3 [expr {$sign * $x}] $from $to 0.4
    via2 [expr {$sign * $x}] $to
    hw m2 $to [expr {$sign * $x}] [expr {$sign * 71.2}]
    via1 [expr {$sign * 71.2}] $to h
  }
}

# load sources
foreach sign {-1 1} {
  via2 [expr {$sign * 72.0}] [expr {$loady - 2.0}]
  vw m3 [expr {$sign * 72.0}] [expr {$loady - 2.0}] 104.0 0.4
  via2 [expr {$sign * 72.0}] 104.0
  hw m2 104.0 [expr {$sign * 72.0}] [expr {$sign * 78.7}]
  via1 [expr {$sign * 78.7}] 104.0 h
}

# outputs
foreach sign {-1 1} {
  set x [expr {$sign * 85.0}]
  via2 $x [expr {$pairy + 4.0}]
  via2 $x [expr {$loady - 2.0}]
  vw m3 $x 22.6 [expr {$loady - 2.0}] 0.5
  foreach y {50.5 103.0} {
    via3 $x $y
    hw m4 $y $x [expr {$sign * 153.3}] 0.5
  }
  hw m3 30.0 $x [expr {$sign * 123.2}] 0.5
  hw m3 22.6 $x [expr {$sign * 203.5}] 0.5
  vw m3 [expr {$sign * 203.5}] 22.6 [expr {$sign < 0 ? $senserow(0) : $senserow(21)}] 0.5
  via2 [expr {$sign * 203.5}] [expr {$sign < 0 ? $senserow(0) : $senserow(21)}]
}
foreach {x row} {-202.0 0 202.0 21} {
  via1 $x $senserow($row) h
  hw m2 $senserow($row) $x [expr {$x < 0 ? -203.5 : 203.5}]
}

# sense string jumpers
# The P chain is jumped on the outer column at each end and the N chain on the inner one.
foreach {x pairs} {-202.0 {2 4 6 8 10 12 14 16 18 20} 202.0 {0 2 4 6 8 10 12 14 16 18}
                   -201.0 {3 5 7 9 11 13 15 17 19 21} 201.0 {1 3 5 7 9 11 13 15 17 19}} {
  foreach {a b} $pairs {
    via1 $x $senserow($a) h
    via1 $x $senserow($b) h
    vw m2 $x $senserow($a) $senserow($b)
  }
}

# cms
set cmsline 21.0
foreach {x row} {-201.0 1 202.0 20} {
  via1 $x $senserow($row) h
  set inner [expr {$x < 0 ? -199.8 : 199.8}]
  hw m2 $senserow($row) $x $inner
  via2 $inner $senserow($row)
  vw m3 $inner $senserow($row) $cmsline 0.4
  via3 $inner $cmsline
}
hw m4 $cmsline -199.8 199.8 0.4
foreach sign {-1 1} { vw m4 [expr {$sign * 135.0}] $cmsline 25.5 0.4 }
via2 0 $cmsy
vw m3 0 $cmsy $cmsline 0.4
via3 0 $cmsline

# sink and cmfb diode strips
foreach {sign rows} {-1 {1 5 7} 1 {2 3 8}} {
  set x [expr {$sign * 63.2}]
  foreach r $rows { via1 $x $resrow($r) h }
  vw m2 $x $resrow([lindex $rows end]) 39.0
  via2 $x 39.0
  vw m3 $x 39.0 $bsource(1,[expr {$sign < 0 ? "P" : "N"}]) 0.4
  via2 $x $bsource(1,[expr {$sign < 0 ? "P" : "N"}])
  via2 $x $bsource(2,[expr {$sign < 0 ? "P" : "N"}])
}
foreach {sign row line} [list -1 4 [expr {$steery - 0.5}] 1 6 [expr {$steery - 1.5}]] {
  set x [expr {$sign * 62.35}]
  via1 $x $resrow($row) h
  vw m2 $x $resrow($row) 39.8
  via2 $x 39.8
  hw m3 39.8 $x [expr {$sign * 10.6}] 0.3
  vw m3 [expr {$sign * 10.6}] 39.8 $line 0.3
  via2 [expr {$sign * 10.6}] $line
}
foreach r {0 9} { via1 -61.5 $resrow($r) h }
vw m2 -61.5 $resrow(9) $resrow(0)
via1 61.5 $resrow(0) h
vw m2 61.5 $resrow(0) 40.5
via2 61.5 40.5
hw m3 40.5 61.5 22.5 0.3
vw m3 22.5 40.5 [expr {$cmy - 2.0}] 0.3
via2 22.5 [expr {$cmy - 2.0}]
hw m2 [expr {$cmy - 2.0}] [first cmd] 22.5

# VSS
# The substrate rings are tied in metal1, and strips that end on vss are bridged to a tap beside them.
foreach sign {-1 1} {
  foreach r [expr {$sign < 0 ? {2 3 6 8} : {1 4 5 7 9}}] {
    rect m1 [expr {$sign * 63.3}] [expr {$resrow($r) - 0.3}] [expr {$sign * 64.5}] [expr {$resrow($r) + 0.3}]
  }
  set x [expr {$sign * 151.0}]
  tap p [expr {$x - 0.085}] 24.0 [expr {$x + 0.085}] 128.0
  foreach y {81.26 82.74} { rect m1 [expr {$sign * 148.8}] [expr {$y - 0.3}] $x [expr {$y + 0.3}] }
  foreach y {40.0 90.0} {
    hw m3 $y [expr {$sign * 153.1}] [expr {$sign * 151.5}] 0.5
    via2 [expr {$sign * 151.5}] $y
    hw m2 $y [expr {$sign * 151.5}] $x
    via1 $x $y
  }
  hw m1 85.0 $x [expr {$sign * 70.9}] 0.23
  vw m1 [expr {$sign * 70.9}] 85.0 [expr {$pairy - 6.2}] 0.23
  hw m1 88.0 [expr {$sign * 39.8}] [expr {$sign * 43.6}] 0.23
  foreach {y1 y2} [list [expr {$bleedy1 + 2.2}] [expr {$bottom - 0.9}] [expr {$cmy + 6.6}] [expr {$steery - 3.8}]] {
    vw m1 [expr {$sign * 20.0}] $y1 $y2 0.23
  }
  via1 [expr {$sign * 21.45}] [expr {$cmtaily - 0.5}]
  vw m2 [expr {$sign * 21.45}] [expr {$cmtaily - 0.5}] [expr {$cmtailgate - 0.9}]
  via1 [expr {$sign * 21.45}] [expr {$cmtailgate - 0.9}] h
}

# VDD
set vddrail 129.0
hw m4 $vddrail -141.2 141.2 0.5
foreach sign {-1 1} {
  set x [expr {$sign * 141.2}]
  via1 $x 104.0 h
  via2 $x 104.0
  vw m3 $x 104.0 $vddrail 0.4
  via3 $x $vddrail
  rect m1 [expr {$sign * 57.6}] [expr {$loady - 6.2 - 0.115}] [expr {$sign * 61.4}] [expr {$vddtap - 0.115}]
  set x [expr {$sign * 58.5}]
  hw m2 [expr {$taily0 + 1.2}] [expr {$sign * 57.0}] $x
  vw m2 $x [expr {$taily0 + 1.2}] $vddtap
  via1 $x $vddtap h
}
via2 -58.5 [expr {$taily0 + 1.2}]
hw m2 [expr {$cmy - 2.5}] -58.5 -29.9
via2 -58.5 [expr {$cmy - 2.5}]
vw m3 -58.5 [expr {$cmy - 2.5}] $vddrail 0.4
via3 -58.5 $vddrail
foreach x {-20.0 0.0 20.0} {
  via2 $x [expr {$taily0 + 1.2}]
  vw m3 $x [expr {$taily0 + 1.2}] $vddrail 0.4
  via3 $x $vddrail
}

# BIAS LINES
foreach sign {-1 1} {
  via1 [expr {$sign * 66.0}] $loadgate(p) h
  vw m2 [expr {$sign * 66.0}] $loadgate(p) 121.0
  via1 [expr {$sign * 78.0}] $pcasgate(p) h
  vw m2 [expr {$sign * 78.0}] $pcasgate(p) 122.0
  via1 [expr {$sign * 68.5}] $ncasgate(p) h
  vw m2 [expr {$sign * 68.5}] $ncasgate(p) 99.0
  hw m2 99.0 [expr {$sign * 68.5}] [expr {$sign * 73.5}]
  via2 [expr {$sign * 73.5}] 99.0
  vw m3 [expr {$sign * 73.5}] 99.0 123.0 0.4
  via2 [expr {$sign * 73.5}] 123.0
}
hw m2 121.0 -66.0 66.0
hw m2 122.0 -78.0 78.0
hw m2 123.0 -73.5 73.5

# PINS
pin vdd m4 0 $vddrail
pin vss m1 0 39.9
pin inp m2 0 $inpy
pin inn m2 0 $inny
pin outp m3 -85.0 60.0
pin outn m3 85.0 60.0
pin vcm m2 0 $vcmy
pin vcmfb m2 0 [expr {$cmy - 1.0}]
pin steer m1 0 $steergate
pin vovf m1 0 $ovfgate
pin vb_tail m1 0 $vbtaily
pin vb_pload m2 0 121.0
pin vb_pcas m2 0 122.0
pin vb_ncas m2 0 123.0
pin vb_bleed m1 0 $bgate(1)
pin vb_cmtail m1 0 $cmtailgate

# OUTPUT
select top cell
gds write core.gds
quit -noprompt
