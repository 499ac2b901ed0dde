# Replica layout: writes replica.mag and replica.gds in the working folder

# gate string, unit sizes in um (a design variant may change them)
set string_width 2
set string_outer_length 5.80
set string_inner_length 13.88
set string_inner_units 10

# loads, two adjacent strips
set load_width 2
set load_length 15.3

# finger widths in um; the cascodes run narrower to match the RF cascode's density
set finger_width 2
set cascode_width 1.5

# transistor grid
set pitch 1.2
set rail_half 0.15
set via_half 0.1

# device columns, left to right: the pair row is dummy, ABBAABBA, dummy,
# and the cascode and MC rows are centred above it
set pair_row    {dummy m1a m2a m2b m1b m1c m2c m2d m1d dummy}
set cascode_row {{} {} dummy c1a c2a c2b c1b dummy {} {}}
set mc_row      {{} {} dummy mca mcb mcc mcd dummy {} {}}

# channel centres of the three rows
set pair_y 0
set cascode_y 5.2
set mc_y 9.64

# metal3 rails (centre y)
array set rail {
    pair_dummy_gate -2.42
    g2              -1.82
    g1              -1.22
    pair_source      1.4
    x1               2.0
    inj              2.6
    d1               3.2
    d2               3.8
    cascode_dummy    4.5
    vcas             6.42
    gate_dummy       7.02
    mc_source        7.62
    mc               8.22
    mc_gate         10.86
    mc_dummy_gate   11.46
}

# guard ring, inner edge
set ring_left   -1.6
set ring_right  12.4
set ring_bottom -3.2
set ring_top    12.1
set ring_width   0.6

# resistors: strip columns and the y of every bottom contact head
set load_x {15.5 18.3}
set string_x0 21.1
set string_pitch 2.8
set head_y -3.35
set head_offset 0.24
set head_edge 0.19
set head_half 0.185
set head_width 1.86

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc column {index} { return [expr {$index * $::pitch}] }

proc via {type x y} {
    set h $::via_half
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hrail {name x1 x2} {
    set y $::rail($name)
    rect metal3 $x1 [expr {$y - $::rail_half}] $x2 [expr {$y + $::rail_half}]
}

# vertical metal2 from a strip end to a rail, with the via on the rail
proc drop {x from name} {
    set y $::rail($name)
    set edge [expr {$y > $from ? $y + $::rail_half : $y - $::rail_half}]
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $edge)}] [expr {$x + 0.1}] [expr {max($from, $edge)}]
    via via2 $x $y
}

# one finger, placed by its channel centre. The generator's cell is 0.81 um
# wide and 0.55 um taller than the finger, with the channel 0.095 um off its
# centre away from the gate contact.
proc finger {name x y side width} {
    set half [expr {$width / 2.0 + 0.275}]
    if {$side eq "top"} {
        set params {topc 1 botc 0}
        set lower [expr {$y - $half + 0.095}]
    } else {
        set params {topc 0 botc 1}
        set lower [expr {$y - $half - 0.095}]
    }
    box [um [expr {$x - 0.405}]] [um $lower] [um [expr {$x - 0.405}]] [um $lower]
    magic::gencell sg13g2::sg13_lv_nmos $name w $width l 0.13 nf 1 {*}$params
}

# gate stub from the contact pad away from the device to a rail. The pad
# alone is under the metal2 minimum area, so every stub is at least 0.35 um.
proc gate {x y side name width} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad [expr {$y + $sign * ($width / 2.0 + 0.22)}]
    set target $::rail($name)
    set near [expr {$pad + $sign * 0.145}]
    if {$side eq "top"} {
        set far [expr {max($near + 0.35, $target + $::rail_half)}]
    } else {
        set far [expr {min($near - 0.35, $target - $::rail_half)}]
    }
    rect metal2 [expr {$x - 0.15}] [expr {min($near, $far)}] [expr {$x + 0.15}] [expr {max($near, $far)}]
    via via2 $x $target
}

# one rppd strip by the centre of its bottom head; returns its top head's y
proc resistor {name x bottom length width} {
    set lower [expr {$bottom - $::head_edge}]
    box [um [expr {$x - $width / 2.0}]] [um $lower] [um [expr {$x - $width / 2.0}]] [um $lower]
    magic::gencell sg13g2::rppd $name w $width l $length bar 0 guard 0
    return [expr {$bottom + 2 * $::head_offset + $length}]
}

proc port_label {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

cellname rename (UNNAMED) replica
tool box
snap internal

# One row of single fingers on the grid. Each device's gate, left and right
# terminals come from the first pattern in nets that matches its name, and
# the terminals drop to rails on the side away from the gates.
proc device_row {names y side dummy nets width} {
    set inset [expr {$width / 2.0 - 0.135}]
    set end [expr {$side eq "bottom" ? $y + $inset : $y - $inset}]
    foreach name $names index {0 1 2 3 4 5 6 7 8 9} {
        if {$name eq ""} continue
        set x [column $index]
        set name [expr {$name eq "dummy" ? "$dummy$index" : "x$name"}]
        set terminals {}
        foreach {pattern wiring} $nets {
            if {[string match $pattern $name]} { set terminals $wiring; break }
        }
        if {$terminals eq ""} { error "no nets for $name" }
        lassign $terminals gate left right
        finger $name $x $y $side $width
        gate $x $y $side $gate $width
        drop [expr {$x - 0.255}] $end $left
        drop [expr {$x + 0.255}] $end $right
    }
}

# pair row: gates at the bottom, drains and sources up
device_row $pair_row $pair_y bottom xd {
    xd*  {pair_dummy_gate pair_source pair_source}
    xm1* {g1 x1 pair_source}
    xm2* {g2 inj pair_source}
} $finger_width

# cascode row: gates at the top, drains and sources down to the shared
# rails. The dummies stand over M2 fingers, whose drains rise to inj, so
# they tie off on a ground rail of their own just below the row.
device_row $cascode_row $cascode_y top xe {
    xe*  {gate_dummy cascode_dummy cascode_dummy}
    xc1* {vcas d1 x1}
    xc2* {vcas d2 inj}
} $cascode_width

# MC row: diode fingers, gates at the top, drains and sources down
device_row $mc_row $mc_y top xf {
    xf*  {mc_dummy_gate mc_source mc_source}
    xmc* {mc_gate mc mc_source}
} $finger_width

# MC drain rail up to its gate rail in metal4
set strap [column 8]
via via3 $strap $rail(mc)
via via3 $strap $rail(mc_gate)
rect metal4 [expr {$strap - 0.15}] [expr {$rail(mc) - 0.15}] [expr {$strap + 0.15}] [expr {$rail(mc_gate) + 0.15}]

# substrate ring
set outer_left   [expr {$ring_left - $ring_width}]
set outer_right  [expr {$ring_right + $ring_width}]
set outer_bottom [expr {$ring_bottom - $ring_width}]
set outer_top    [expr {$ring_top + $ring_width}]
foreach {layer inset} {psubdiff 0 psubdiffcont 0.15 metal1 0.05} {
    rect $layer [expr {$outer_left + $inset}] [expr {$outer_bottom + $inset}] [expr {$outer_right - $inset}] [expr {$ring_bottom - $inset}]
    rect $layer [expr {$outer_left + $inset}] [expr {$ring_top + $inset}] [expr {$outer_right - $inset}] [expr {$outer_top - $inset}]
    rect $layer [expr {$outer_left + $inset}] [expr {$outer_bottom + $inset}] [expr {$ring_left - $inset}] [expr {$outer_top - $inset}]
    rect $layer [expr {$ring_right + $inset}] [expr {$outer_bottom + $inset}] [expr {$outer_right - $inset}] [expr {$outer_top - $inset}]
}

# ground rails start on the ring's left side, through a via stack
set ring_x [expr {$ring_left - $ring_width / 2.0}]
set last [expr {[column 9] + 0.6}]
foreach name {pair_dummy_gate pair_source cascode_dummy gate_dummy mc_source mc_dummy_gate} {
    hrail $name [expr {$ring_x - 0.25}] $last
    via via1 $ring_x $rail($name)
    rect metal2 [expr {$ring_x - 0.25}] [expr {$rail($name) - 0.15}] [expr {$ring_x + 0.25}] [expr {$rail($name) + 0.15}]
    via via2 $ring_x $rail($name)
}

# rails inside the ring
hrail x1 -0.6 $last
hrail inj -0.6 $last
hrail vcas [expr {[column 2] - 0.6}] [expr {[column 7] + 0.6}]
hrail mc_gate [expr {[column 2] - 0.6}] [expr {$strap + 0.25}]
hrail mc [expr {[column 2] - 0.6}] [expr {$strap + 0.25}]

# loads: supply at the bottom, d2 on the left strip and d1 on the right
set load_top [resistor xrl2 [lindex $load_x 0] $head_y $load_length $load_width]
resistor xrl1 [lindex $load_x 1] $head_y $load_length $load_width
set half [expr {$head_width / 2.0}]
rect metal2 [expr {[lindex $load_x 0] + $half}] [expr {$head_y - $head_half}] [expr {[lindex $load_x 1] - $half}] [expr {$head_y + $head_half}]
foreach name {d2 d1} x $load_x {
    hrail $name [expr {[column 2] - 0.6}] [expr {$x + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$rail($name) - 0.15}] [expr {$x + 0.15}] [expr {$load_top + 0.2}]
    via via2 $x $load_top
}

# gate string: parallel strips, joined alternately at the bottom and the top.
# vc sits in the middle of the inner units, so their count must be even.
if {$string_inner_units % 2} {
    error "string_inner_units must be even, not $string_inner_units"
}
set half_units [expr {$string_inner_units / 2}]
set lengths [concat $string_outer_length [lrepeat $string_inner_units $string_inner_length] $string_outer_length]
set strips [llength $lengths]
set tops {}
for {set k 0} {$k < $strips} {incr k} {
    set x [expr {$string_x0 + $k * $string_pitch}]
    lappend tops [resistor xs$k $x $head_y [lindex $lengths $k] $string_width]
}
for {set k 0} {$k < $strips - 1} {incr k} {
    set x [expr {$string_x0 + $k * $string_pitch}]
    set y [expr {$k % 2 ? [lindex $tops $k] : $head_y}]
    rect metal2 [expr {$x + $half}] [expr {$y - $head_half}] [expr {$x + $string_pitch - $half}] [expr {$y + $head_half}]
}

# taps: g2 after the first strip, vc in the middle, g1 before the last
proc joint_x {k} { return [expr {$::string_x0 + ($k + 0.5) * $::string_pitch}] }
set g2_x [joint_x 0]
set g1_x [joint_x [expr {$strips - 2}]]
set vc_x [joint_x $half_units]
set vc_y [expr {$half_units % 2 ? [lindex $tops $half_units] : $head_y}]
foreach name {g2 g1} x [list $g2_x $g1_x] {
    hrail $name -0.6 [expr {$x + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$head_y - 0.2}] [expr {$x + 0.15}] [expr {$rail($name) - 0.15}]
    via via2 $x $head_y
}

# ports on metal; the string's end heads get a top-cell copy to carry theirs
foreach k [list 0 [expr {$strips - 1}]] {
    set x [expr {$string_x0 + $k * $string_pitch}]
    set y [lindex $tops $k]
    rect metal2 [expr {$x - $half}] [expr {$y - $head_half}] [expr {$x + $half}] [expr {$y + $head_half}]
}
port_label vss metal1 [expr {$ring_x}] [expr {$ring_bottom + 1}]
port_label vdd metal2 [expr {([lindex $load_x 0] + [lindex $load_x 1]) / 2.0}] $head_y
port_label stop metal2 $string_x0 [lindex $tops 0]
port_label sbot metal2 [expr {$string_x0 + ($strips - 1) * $string_pitch}] [lindex $tops end]
port_label vc metal2 $vc_x $vc_y
foreach name {vcas mc inj d1 d2 g1} {
    port_label $name metal3 [expr {[column 4] + 0.6}] $rail($name)
}

# inner nets, named for probes
port_label g2 metal3 [expr {[column 4] + 0.6}] $rail(g2)
port_label x1 metal3 [expr {[column 4] + 0.6}] $rail(x1)

select top cell
drc check
drc catchup
puts "magic drc: [drc list count total]"
writeall force
gds write replica
quit -noprompt
