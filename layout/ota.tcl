# Servo OTA from the kit's device generators (make layout runs it in build/layout)

# Rename the empty start-up cell rather than load ota, so that an ota.mag
# left by an earlier build is never drawn over.
drc off
cellname rename (UNNAMED) ota
box 0um 0um 0um 0um

proc um {v} {format %.3fum $v}

proc paintrect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    paintrect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

# Transistor with its left edge at x and its diffusion top at ytop. Gate
# contacts go on top only and the generator's vias are left off, so that
# metal2 belongs to the rails.
proc fet {name type w l nf x ytop} {
    box [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    place $name $x [expr {$ytop + 0.37 - ($y2 - $y1)}]
    set centre [expr {$x + ($x2 - $x1) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [expr {$centre + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$centre + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [list $x [expr {$x + $x2 - $x1}] $contacts $gates]
}

# One row of transistors under the line ceiling. Gates rise in metal1 to
# metal2 rails above the row, sources and drains drop to rails below it,
# and the tap strip (vss or vdd) runs along the bottom. A transistor with
# its gate on the tap net is a dummy.
proc row {ceiling tapnet above below entries} {
    global rails taps xstart xend
    set ytop [expr {$ceiling - 0.3 - 0.6 * [llength $above]}]
    set gap [expr {$tapnet eq "vss" ? 0.6 : 0.2}]
    set x $xstart
    set wmax 0
    set placed {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        lassign $entry name w l nf drain gate source
        set type [expr {$tapnet eq "vss" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set geometry [fet $name $type $w $l $nf $x $ytop]
        lappend placed [list $geometry $w $drain $gate $source]
        set x [expr {[lindex $geometry 1] + $gap}]
        if {$w > $wmax} {set wmax $w}
    }
    set right [expr {$x - $gap}]
    if {$right > $xend} {set xend $right}

    set above_y {}
    set k 0
    foreach net $above {
        dict set above_y $net [expr {$ytop + 0.6 + 0.6 * $k}]
        incr k
    }
    set below_y {}
    set k 0
    foreach net $below {
        dict set below_y $net [expr {$ytop - $wmax - 0.8 - 0.6 * $k}]
        incr k
    }
    set tapbottom [expr {$ytop - $wmax - 0.8 - 0.6 * ($k - 1) - 0.3 - 0.46}]
    set tapwire [expr {$tapbottom + 0.1}]
    set terminals {}

    set index 0
    foreach item $placed {
        lassign $item geometry w drain gate source
        lassign $geometry x1 x2 contacts gates
        set strap_lo [expr {$ytop + 0.115}]
        set strap_hi [expr {$ytop + 0.325}]
        paintrect metal1 [expr {[lindex $gates 0] - 0.215}] $strap_lo [expr {[lindex $gates end] + 0.215}] $strap_hi

        if {$gate eq $tapnet} {
            # dummy: gate led out past the row's end and down to the tap
            if {$index == 0} {
                set jog [expr {$x1 - 0.6}]
                paintrect metal1 $jog $strap_lo [lindex $gates 0] $strap_hi
            } else {
                set jog [expr {$x2 + 0.34}]
                paintrect metal1 [lindex $gates end] $strap_lo [expr {$jog + 0.26}] $strap_hi
            }
            paintrect metal1 $jog $tapwire [expr {$jog + 0.26}] $strap_hi
        } else {
            set rail [dict get $above_y $gate]
            foreach g $gates {
                paintrect metal1 [expr {$g - 0.13}] $strap_lo [expr {$g + 0.13}] [expr {$rail + 0.3}]
                square via1 $g [expr {$rail + 0.15}] 0.1
                dict lappend terminals "a $gate" $g
            }
        }

        # the generator starts every device with a drain on the left
        set i 0
        foreach c $contacts {
            set net [expr {$i % 2 == 0 ? $drain : $source}]
            set top [expr {$ytop - $w / 2.0}]
            if {$net eq $tapnet} {
                paintrect metal1 [expr {$c - 0.13}] $tapwire [expr {$c + 0.13}] $top
            } else {
                set rail [dict get $below_y $net]
                paintrect metal1 [expr {$c - 0.13}] $rail [expr {$c + 0.13}] $top
                square via1 $c [expr {$rail + 0.15}] 0.1
                dict lappend terminals "b $net" $c
            }
            incr i
        }
        incr index
    }

    foreach side {a b} ys [list $above_y $below_y] {
        dict for {net y} $ys {
            set xs [lsort -real [dict get $terminals "$side $net"]]
            lappend rails [list $net $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]]
        }
    }

    set tapleft [expr {$xstart - 1.0}]
    set tapright [expr {$right + 0.6}]
    set diffusion [expr {$tapnet eq "vss" ? "psd" : "nsd"}]
    set contact [expr {$tapnet eq "vss" ? "psc" : "nsc"}]
    paintrect $diffusion $tapleft $tapbottom $tapright [expr {$tapbottom + 0.46}]
    paintrect metal1 $tapleft $tapwire $tapright [expr {$tapbottom + 0.36}]
    paintrect $contact [expr {$tapleft + 0.2}] [expr {$tapbottom + 0.15}] [expr {$tapright - 0.2}] [expr {$tapbottom + 0.31}]
    lappend taps [list $tapnet [expr {$tapbottom + 0.23}] $tapright]
    return $tapbottom
}

set rails {}
set taps {}
set xstart 1.0
set xend 0

# rows from the top: output device, PMOS, input pair, NMOS mirrors
# name, finger width, L, fingers, drain, gate, source

set top 100.0
set ceiling $top
foreach part {1 2 3} {
    set bottom [row $ceiling vdd {first} {out} [list [list xdrive$part 4 0.5 34 out first vdd]]]
    set ceiling [expr {$bottom - 0.4}]
}
set bottom [row $ceiling vdd {pbias mirror sdet sdetn out en} {sdsrc first sdetn sdet pbias cascode mirror csen out} {
    {xsdinp 0.5 0.13 1 sdetn sdet vdd}
    {xsdsw 1 0.13 1 first sdetn sdsrc}
    {xsdlim 4 0.5 4 sdsrc pbias vdd}
    {xsdref 4 0.5 2 sdet pbias vdd}
    {xcasdiode 4 0.5 2 pbias pbias vdd}
    {xcasfeed 4 0.5 2 cascode pbias vdd}
    {xload1 4 0.5 4 mirror mirror vdd}
    {xload2 4 0.5 4 first mirror vdd}
    {xcsen 10 0.5 4 csen out vdd}
    {xofffirst 1 0.13 1 first en vdd}
    {xoffout 2 0.13 1 out en vdd}
    {xoffpbias 1 0.13 1 pbias en vdd}
    {xoffmirror 1 0.13 1 mirror en vdd}
    {xoffsdet 1 0.13 1 sdet en vdd}
}]
set pmos_bottom [expr {$bottom - 0.3}]

# Input pair: each self-cascode's upper device as four 2-finger pieces in
# ABBA order on both sides of the two lower devices, dummies at the ends.
set bottom [row [expr {$bottom - 0.4}] vss {inp inn vcas sense sdet first} {mid1 mid2 tail first mirror inp sdet sdetn d1s} {
    {xdummy1 2 0.13 1 vss vss vss}
    {xupper1a 2 0.13 2 first inp mid1}
    {xupper2a 2 0.13 2 mirror inn mid2}
    {xupper2b 2 0.13 2 mirror inn mid2}
    {xupper1b 2 0.13 2 first inp mid1}
    {xlower1 1 4 1 mid1 inp tail}
    {xlower2 1 4 1 mid2 inn tail}
    {xupper1c 2 0.13 2 first inp mid1}
    {xupper2c 2 0.13 2 mirror inn mid2}
    {xupper2d 2 0.13 2 mirror inn mid2}
    {xupper1d 2 0.13 2 first inp mid1}
    {xdummy2 2 0.13 1 vss vss vss}
    {gap 0.6}
    {xd1d 1 2 1 first first d1s}
    {xd1g 2 0.13 1 d1s vcas inp}
    {xsdsen 2 0.13 1 sdet sense vss}
    {xsdinn 0.5 0.13 1 sdetn sdet vss}
}]

set bottom [row [expr {$bottom - 0.4}] vss {ib cascode} {cascode pbias tail foot csen} {
    {xcascode 0.3 1 1 cascode cascode vss}
    {xcasref 2 1 1 pbias ib vss}
    {xtail 2 1 1 tail ib vss}
    {xbias 2 1 4 foot ib vss}
    {xcref 2 1 17 csen ib vss}
}]

set bottom [row [expr {$bottom - 0.4}] vss {ib cascode csen} {sink out ib foot first} {
    {xsink 2 1 16 sink ib vss}
    {xsinkcas 2 0.5 16 out cascode sink}
    {xbiascas 2 0.5 4 ib cascode foot}
    {xclift 0.3 8 1 first csen vss}
}]

# one nwell over the PMOS rows and their taps
paintrect nwell [expr {$xstart - 1.3}] $pmos_bottom [expr {$xend + 0.9}] [expr {$top + 0.5}]

# spine channel: a metal3 line for each net that leaves its row
set spine_order {inp tail foot ib csen cascode pbias mirror sdet sdetn first out vdd vss}
set channel [expr {$xend + 1.6}]
set spines {}
set k 0
foreach net $spine_order {
    dict set spines $net [expr {$channel + 0.15 + 0.6 * $k}]
    incr k
}
set reach {}

foreach rail $rails {
    lassign $rail net y x1 x2
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        set x2 [expr {$sx + 0.2}]
        square via2 $sx [expr {$y + 0.15}] 0.1
        dict lappend reach $net $y [expr {$y + 0.3}]
    }
    if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
    paintrect metal2 $x1 $y $x2 [expr {$y + 0.3}]
}

foreach tap $taps {
    lassign $tap net y x1
    set sx [dict get $spines $net]
    paintrect metal1 $x1 [expr {$y - 0.13}] [expr {$sx + 0.2}] [expr {$y + 0.13}]
    square via1 $sx $y 0.1
    paintrect metal2 [expr {$sx - 0.15}] [expr {$y - 0.3}] [expr {$sx + 0.15}] [expr {$y + 0.3}]
    square via2 $sx $y 0.1
    dict lappend reach $net [expr {$y - 0.3}] [expr {$y + 0.3}]
}

# Nulling resistor and Miller cap. The cap is six 14 x 22 um units in two
# columns, as the kit's generator stops at 30 um a side. The array is placed
# by its centre, which lies in the gap between the columns.
set unit_w 14
set unit_l 22
set cap_half_w [expr {$unit_w + 1.5}]
set cap_half_h [expr {1.5 * $unit_l + 2.7}]
set resistor_x [expr {$channel + 0.6 * [llength $spine_order] + 2.5}]
set cap_x [expr {$resistor_x + 5.84 + $cap_half_w}]
set cap_y [expr {$top + 0.5 - $cap_half_h}]
set gap_y [expr {$cap_y - ($unit_l + 1.8) / 2.0}]
set resistor_y [expr {$gap_y - 10.24}]
box 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim xmiller w $unit_w l $unit_l nx 2 ny 3
place xmiller [expr {$cap_x - $cap_half_w}] [expr {$cap_y - $cap_half_h}]
box 0um 0um 0um 0um
magic::gencell sg13g2::rppd xnull w 2 l 20 bar 0
place xnull [expr {$resistor_x - 2.02}] [expr {$resistor_y - 11.45}]

# The generator joins the units of each column only. Bottom plates are
# joined down the gap between the columns, top plates along the gap between
# the lower two rows, where no MIM lies and the strip meets the plates edge
# to edge (a narrow notch would break TM1.b).
set island_x [expr {$cap_x - $cap_half_w - 2.5}]
paintrect metal5 [expr {$cap_x - 0.3}] [expr {$cap_y - $cap_half_h + 0.3}] [expr {$cap_x + 0.3}] [expr {$cap_y + $cap_half_h - 0.3}]
paintrect metal6 [expr {$island_x - 0.82}] [expr {$gap_y - 1.1}] [expr {$cap_x + 7.72}] [expr {$gap_y + 1.1}]

# resistor body to the NMOS rows' taps beside it
foreach tap $taps {
    lassign $tap net y x1
    if {$net eq "vss" && abs($y - $resistor_y) < 10.5} {
        paintrect metal1 $x1 [expr {$y - 0.13}] [expr {$resistor_x - 1.5}] [expr {$y + 0.13}]
    }
}

proc resistor_end {x y} {
    square via2 $x $y 0.1
    square metal3 $x $y 0.25
    square via3 $x $y 0.1
}

# zero: resistor top to the top plates
resistor_end $resistor_x $gap_y
paintrect metal4 [expr {$resistor_x - 0.25}] [expr {$gap_y - 0.15}] [expr {$island_x + 0.25}] [expr {$gap_y + 0.15}]
square via4 $island_x $gap_y 0.1
square metal5 $island_x $gap_y 0.82
square via5 $island_x $gap_y 0.4

# first: resistor bottom to the spine
set y [expr {$resistor_y - 10.24}]
set sx [dict get $spines first]
resistor_end $resistor_x $y
paintrect metal4 [expr {$sx - 0.15}] [expr {$y - 0.15}] [expr {$resistor_x + 0.25}] [expr {$y + 0.15}]
square via3 $sx $y 0.1
dict lappend reach first [expr {$y - 0.15}] [expr {$y + 0.15}]

# out: bottom plates to the spine
set sx [dict get $spines out]
paintrect metal5 [expr {$island_x - 0.5}] [expr {$cap_y - 0.5}] [expr {$cap_x - $cap_half_w}] [expr {$cap_y + 0.5}]
square via4 $island_x $cap_y 0.1
paintrect metal4 [expr {$sx - 0.15}] [expr {$cap_y - 0.15}] [expr {$island_x + 0.25}] [expr {$cap_y + 0.15}]
square via3 $sx $cap_y 0.1
dict lappend reach out [expr {$cap_y - 0.15}] [expr {$cap_y + 0.15}]

dict for {net ys} $reach {
    set ys [lsort -real $ys]
    set sx [dict get $spines $net]
    paintrect metal3 [expr {$sx - 0.15}] [expr {[lindex $ys 0] - 0.1}] [expr {$sx + 0.15}] [expr {[lindex $ys end] + 0.1}]
}

# port labels
proc port_label {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}
foreach net {vdd vss inp out ib} {
    set ys [lsort -real [dict get $reach $net]]
    port_label $net metal3 [dict get $spines $net] [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
}
foreach rail $rails {
    lassign $rail net y x1
    if {$net in {inn vcas sense en}} {
        port_label $net metal2 [expr {$x1 + 0.3}] [expr {$y + 0.15}]
    }
}

select top cell
gds write ota

# Magic leaves EXTBlock off the rppd, and without it the kit's rules and LVS
# see no resistor.
exec python3 [file join [file dirname [info script]] .. flow extblock.py] ota.gds
writeall force
quit -noprompt
