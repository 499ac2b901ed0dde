#!/usr/bin/env tclsh
# Mismatch of gm x Rref at typical for one design variant, with the group breakdown
# usage: tclsh flow/mismatch_study.tcl SAMPLES VARIANT [GROUP...]
#        tclsh flow/mismatch_study.tcl centre VARIANT

set root [file normalize [file join [file dirname [info script]] ..]]
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]

# Every variant is simulated on the schematic, because the drawn replica
# does not follow a change of cells/*.spice.
set sim [list signoff sim signoff/paddock.toml --schematic -j $jobs]

# group name, then file and instance pattern of every device that keeps its draw
set groups {
    all      {}
    pair     {cells/replica.spice {^xm[12][a-z]$}}
    mc       {cells/replica.spice {^xmc[a-z]$}}
    tap      {cells/bias_tap.spice {^xd$}}
    rf_cell  {benches/fixture.spice {^x(rf|cas)$}}
    rest     {}
}
set files [concat [glob -directory $root -tails cells/*.spice] benches/fixture.spice]
set benches {gm supply psrr iq startup loop startup_gnd startup_high startup_vt
    startup_core startup_late startup_early rf2g4 trim trim_supply ft}
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# Variants

# name, then bank fingers per unit, inner and outer string unit lengths (um),
# MC fingers and the replica cascodes' finger width (um). k is the bank's
# finger count at the default code over 5 (6 fingers a unit, k = 30 as
# built). The dv variants grow the inner units with k, so IB stays and the
# gate step grows by k / 30. The s variants lengthen the whole string at the
# same k, which lowers the target gm by about s and raises the step by s.
# The outer units are set by `centre`, which brings gm x Rref at typical back
# to 1. MC's size leaves that figure as it is, so an MC variant keeps the
# outer units of its step. A unit of 7.5 fingers gets a trim unit of 8, so
# dv125 has k = 37.6 and trim steps of 8 and 7 fingers.
set variants {
    built     {6   13.88 5.80 4 1.5}
    mc6       {6   13.88 5.80 6 1.5}
    s100      {6   11.57 4.14 4 2}
    dv125     {7.5 14.50 6.41 4 2}
    dv125_mc6 {7.5 14.50 6.41 6 2}
    dv133     {8   15.43 7.23 4 2}
    dv133_mc6 {8   15.43 7.23 6 2}
    s110      {6   12.73 5.49 4 2}
    s115      {6   13.31 6.18 4 2}
    s120      {6   13.88 6.94 4 2}
    s125      {6   14.46 7.80 4 2}
    s115_c16  {6   13.31 5.35 4 1.6}
    s120_c155 {6   13.88 5.99 4 1.55}
    s125_c15  {6   14.46 6.71 4 1.5}
}
set budget_ma 1.12

# Area estimate of an undrawn block: the kit's generator footprints of its
# transistors and resistors times the packing that the drawn replica and OTA
# reached (2.49 and 2.42 times their bare footprints), with the MIM caps
# placed over the devices. Budgets from the architecture's fourth revision.
set packing 2.45
set area_budget {bmcore 35000 mirror 4000}

# The edits are identities for the built design, but they still check that
# every pattern is found, so a variant never goes stale.
proc variant {copy name {outer {}}} {
    global variants
    if {![dict exists $variants $name]} { puts stderr "unknown variant $name"; exit 2 }
    lassign [dict get $variants $name] fingers inner drawn_outer mc width
    if {$outer eq ""} { set outer $drawn_outer }
    bank $copy $fingers $inner $outer
    centre_diode $copy $mc
    cascodes $copy $width
}

# bank fingers of the fixed 22 units and of the trim units 1, 2 and 4
proc bank_units {fingers} {
    set units {}
    foreach count {22 1 2 4} {
        set total [expr {$count * $fingers}]
        if {$count > 1 && $total != round($total)} {
            puts stderr "bank: $fingers fingers a unit gives $total fingers in $count units"
            exit 2
        }
        lappend units [expr {int(round($total))}]
    }
    return $units
}

proc bank_k {fingers} {
    lassign [bank_units $fingers] fixed one two
    return [expr {($fixed + $one + $two) / 5.0}]
}

proc bank {copy fingers inner outer} {
    lassign [bank_units $fingers] n0 u1 u2 u4
    edit $copy cells/bmcore.spice {
        {(xsw0 .*w=)264u( .*ng=)132} {w0 n0}
        {(xp0 .*w=)1056u( .*ng=)132} {w1 n0}
        {(xpc0 .*w=)2112u( .*ng=)132} {c1 n0}
        {(xsw1 .*w=)12u( .*ng=)6} {t1 u1}
        {(xp1 .*w=)48u( .*ng=)6} {t2 u1}
        {(xpc1 .*w=)96u( .*ng=)6} {c2 u1}
        {(xsw2 .*w=)24u( .*ng=)12} {t3 u2}
        {(xp2 .*w=)96u( .*ng=)12} {t4 u2}
        {(xpc2 .*w=)192u( .*ng=)12} {c4 u2}
        {(xsw4 .*w=)48u( .*ng=)24} {t5 u4}
        {(xp4 .*w=)192u( .*ng=)24} {t6 u4}
        {(xpc4 .*w=)384u( .*ng=)24} {c8 u4}
    } [dict create \
        w0 [expr {2 * $n0}]u w1 [expr {8 * $n0}]u c1 [expr {16 * $n0}]u n0 $n0 \
        c2 [expr {16 * $u1}]u c4 [expr {16 * $u2}]u c8 [expr {16 * $u4}]u \
        t1 [expr {2 * $u1}]u t2 [expr {8 * $u1}]u u1 $u1 \
        t3 [expr {2 * $u2}]u t4 [expr {8 * $u2}]u u2 $u2 \
        t5 [expr {2 * $u4}]u t6 [expr {8 * $u4}]u u4 $u4]
    global variants
    lassign [dict get $variants built] - built_inner built_outer
    foreach path {cells/replica.spice benches/fixture.spice} {
        substitute $copy $path "rppd w=2u l=${built_inner}u" "rppd w=2u l=${inner}u" 10
        substitute $copy $path "rppd w=2u l=${built_outer}u" "rppd w=2u l=${outer}u" 2
    }
    set k [bank_k $fingers]
    foreach path {benches/gm.sp benches/trim.sp} {
        substitute $copy $path {/180} "/[format %g [expr {6 * $k}]]" 1
    }
}

# Replica cascodes, 2 fingers a side at every step. A larger step lowers I1
# and so their density, which the nominal run's vds_match_mv shows, and a
# narrower finger brings it back toward the RF cascode's.
proc cascodes {copy width} {
    global variants
    set built [lindex [dict get $variants built] 4]
    foreach {side source} {1 x1 2 inj} {
        foreach letter {a b} {
            set line "xc$side$letter d$side vcas $source vss sg13_lv_nmos w=${built}u l=0.13u ng=1\n"
            set to "xc$side$letter d$side vcas $source vss sg13_lv_nmos w=${width}u l=0.13u ng=1\n"
            substitute $copy cells/replica.spice $line $to 1
        }
    }
}

# MC fingers at the taps' density, fed by PC of mc / 2 output units
proc centre_diode {copy fingers} {
    if {$fingers == 4} return
    set last "xmcd mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1\n"
    set added $last
    foreach letter [lrange {e f g h i j k l} 0 [expr {$fingers - 5}]] {
        append added "xmc$letter mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1\n"
    }
    substitute $copy cells/replica.spice $last $added 1
    set units [expr {$fingers % 2 ? $fingers / 2.0 : $fingers / 2}]
    substitute $copy cells/mirror.spice "w={2*uw} l={ul} ng={2*ung}" "w={$units*uw} l={ul} ng={int($units*ung)}" 1
}

proc substitute {copy path from to count} {
    set file [file join $copy $path]
    set text [read [set f [open $file]]][close $f]
    set rest [string map [list $from ""] $text]
    set found [expr {([string length $text] - [string length $rest]) / [string length $from]}]
    if {$found != $count} {
        puts stderr "$path: '$from' found $found times, expected $count"
        exit 2
    }
    set f [open $file w]
    puts -nonewline $f [string map [list $from $to] $text]
    close $f
}

proc edit {copy path rules values} {
    foreach {pattern keys} $rules {
        lassign $keys width count
        set file [file join $copy $path]
        set text [read [set f [open $file]]][close $f]
        set to "\\1[dict get $values $width]\\2[dict get $values $count]"
        if {[regsub -line -- "^$pattern\\M" $text $to text] != 1} {
            puts stderr "$path: no line matches '$pattern'"
            exit 2
        }
        set f [open $file w]
        puts -nonewline $f $text
        close $f
    }
}

# Group selection

# A device outside the group gets mm_ok=0. Such a device takes no random
# draws, so a group's samples are not the same draws as the run with every
# device drawing (their correlation with it was near zero in the built
# variant). Each group's sigma is an estimate of its own, and the power sum
# is not a paired comparison with the whole run.
proc quiet {copy path group} {
    global groups
    set file [file join $copy $path]
    set text [read [set f [open $file]]][close $f]
    set out {}
    foreach line [split $text \n] {
        if {$group ne "all" && [regexp {^(x\S+)\s.*\m(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\M} $line -> name]} {
            set kept [expr {$group eq "rest"}]
            foreach g [dict keys $groups] {
                set rule [dict get $groups $g]
                if {$rule eq ""} continue
                lassign $rule where pattern
                if {$where eq $path && [regexp $pattern $name]} {
                    set kept [expr {$group eq $g}]
                }
            }
            if {!$kept} {
                # an inline comment would swallow the flag
                if {[regexp {^(.*?)(\s+\$.*)$} $line -> body comment]} {
                    set line "$body mm_ok=0$comment"
                } else {
                    append line " mm_ok=0"
                }
            }
        }
        lappend out $line
    }
    set f [open $file w]
    puts -nonewline $f [join $out \n]
    close $f
}

# The copy runs on the schematic, so it needs no layout, but the
# configuration loads the compiled model
proc prepare {copy} {
    global root
    set model [file join $root build model paddock_bias.osdi]
    if {![file exists $model]} { puts stderr "no $model: run make model first"; exit 2 }
    file delete -force $copy
    file mkdir [file join $copy build model]
    foreach item {cells benches signoff measure} {
        file copy [file join $root $item] [file join $copy $item]
    }
    file copy $model [file join $copy build model]
}

# signoff's own exit status is not used: a missed row exits non-zero too
proc run {copy out args} {
    global sim
    set here [pwd]
    cd $copy
    catch {exec {*}$sim {*}$args --out $out 2>@1} output
    cd $here
    set f [open [file join $copy $out.log] w]
    puts $f $output
    close $f
    return $output
}

proc figures {log name} {
    if {![file exists $log]} { return {} }
    set text [read [set f [open $log]]][close $f]
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name = (\\S+)\$" $text] {
        lappend values $value
    }
    return $values
}

proc notes {fallback failed} {
    set notes {}
    if {$fallback} { lappend notes "transient fallback in $fallback" }
    if {$failed ne ""} { lappend notes "no figure from sample [join $failed {, }]" }
    return [expr {$notes eq "" ? "" : "  ([join $notes {; }])"}]
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($square / ($count - 1))}]
    return [list $mean $sigma $count]
}

# Centring

# Secant on the outer unit length until gm x Rref at typical is 1, rounded
# to the kit's 10 nm grid
if {[lindex $argv 0] eq "centre"} {
    set name [lindex $argv 1]
    set copy [file join $root build study centre $name]
    lassign [dict get $variants $name] fingers inner outer
    set points {}
    foreach length [list $outer [expr {$outer * 1.05}]] {
        prepare $copy
        variant $copy $name $length
        run $copy build/gm gm --corner tt --samples 0
        set log [file join $copy build/gm/spec/gm/tt/run.log]
        set value [lindex [figures $log gm_rref0] 0]
        if {$value eq ""} { puts stderr "no gm_rref0 at l=$length"; exit 1 }
        puts [format "outer %.2f um: gm x Rref %.5f, vds_match %s mV" $length $value \
            [lindex [figures $log vds_match_mv] 0]]
        lappend points $length $value
    }
    for {set step 0} {$step < 6} {incr step} {
        lassign [lrange $points end-3 end] l1 g1 l2 g2
        if {abs($g2 - $g1) < 1e-7} break
        set length [format %.2f [expr {$l2 + (1.0 - $g2) * ($l2 - $l1) / ($g2 - $g1)}]]
        if {$length == $l2} break
        prepare $copy
        variant $copy $name $length
        run $copy build/gm gm --corner tt --samples 0
        set log [file join $copy build/gm/spec/gm/tt/run.log]
        set value [lindex [figures $log gm_rref0] 0]
        if {$value eq ""} { puts stderr "no gm_rref0 at l=$length"; exit 1 }
        puts [format "outer %.2f um: gm x Rref %.5f, vds_match %s mV" $length $value \
            [lindex [figures $log vds_match_mv] 0]]
        lappend points $length $value
    }
    exit 0
}

set samples [lindex $argv 0]
set name [lindex $argv 1]
set chosen [lrange $argv 2 end]
if {$name eq ""} { puts stderr "usage: mismatch_study.tcl SAMPLES VARIANT \[GROUP...\]"; exit 2 }
if {![dict exists $variants $name]} { puts stderr "unknown variant $name"; exit 2 }

set base [file join $root build study $name]
file mkdir $base
set report [open [file join $base report.txt] w]
proc say {line} {
    global report
    puts $line
    puts $report $line
    flush $report
}

# Nominal rows

# Every bench at every corner of its rows, so the variant is judged against
# every row the built design meets. STUDY_NOMINAL=0 leaves them out when only
# a group's sigma is wanted, since they take far longer than the samples.
set nominal [expr {![info exists ::env(STUDY_NOMINAL)] || $::env(STUDY_NOMINAL)}]
if {$nominal} {
    set copy [file join $base nominal]
    prepare $copy
    variant $copy $name
    set output [run $copy build/check {*}$benches --samples 0]
    set spec [file join $copy build/check/spec]
    lassign [dict get $variants $name] fingers inner outer mc width
    say "variant $name: bank $fingers fingers a unit (k = [format %g [bank_k $fingers]]), inner units ${inner} um, outer ${outer} um, MC $mc fingers, cascode fingers ${width} um (schematic, signoff sim --schematic)"

    set iq [lindex [figures $spec/iq/tt/run.log iq_ma] 0]
    set stop_change {}
    foreach corner $corners {
        lappend stop_change {*}[figures $spec/supply/$corner/run.log stop_ratio_change_pct]
    }
    set stop_change [expr {$stop_change eq "" ? "none" : [format %.3f [tcl::mathfunc::max {*}$stop_change]]}]
    set worst {}
    set spread {}
    set match {}
    foreach corner $corners {
        set value [lindex [figures $spec/gm/$corner/run.log vds_match_mv] 0]
        if {$value ne ""} { set value [format %.1f $value] } else { set value none }
        lappend match "$corner $value"
        set values [figures $spec/gm/$corner/run.log gm_rref]
        if {$values eq ""} { puts stderr "gm gave no figure at $corner"; exit 1 }
        foreach value $values {
            if {$worst eq "" || abs($value - 1) > abs([lindex $worst 0] - 1)} {
                set worst [list $value $corner]
            }
        }
        lappend spread "$corner [format %.4f [tcl::mathfunc::min {*}$values]]..[format %.4f [tcl::mathfunc::max {*}$values]]"
    }
    say "  gm x Rref at tt [format %.5f [lindex [figures $spec/gm/tt/run.log gm_rref0] 0]], worst corner [format %.4f [lindex $worst 0]] at [lindex $worst 1]"
    say "  gm x Rref by corner: [join $spread {, }]"
    if {$iq eq ""} { puts stderr "iq gave no figure at tt"; exit 1 }
    say "  supply current at tt $iq mA, [expr {$iq <= $budget_ma ? "within" : "over"}] the budget of $budget_ma mA"
    say "  pair against RF cell Vds (vds_match_mv) by corner: [join $match {, }]"

    set supply {}
    foreach corner $corners {
        set values [figures $spec/supply/$corner/run.log iout_change_pct]
        set value none
        if {$values ne ""} { set value [format %.2f [tcl::mathfunc::max {*}$values]] }
        lappend supply "$corner $value"
    }
    say "  output current change over the supply (iout_change_pct, worst output) by corner: [join $supply {, }]"

    # the gm bench may no longer print the string top
    set top [lindex [figures $spec/gm/ss_hot/run.log string_top_v] 0]
    if {$top ne ""} { say "  string top at ss_hot $top V" }

    foreach {cell budget} $area_budget {
        set netlist [file join $copy cells $cell.spice]
        if {[catch {exec python3 [file join $root flow footprint.py] --cell $cell --netlist $netlist 2>@1} text]} {
            puts stderr "footprint of $cell failed: $text"
            exit 1
        }
        set bare {}
        foreach kind {mos rppd cap_cmim} {
            if {![regexp -line "^${cell}_${kind}_um2 = (\\S+)\$" $text -> area]} {
                if {$kind eq "mos"} { puts stderr "footprint of $cell gave no MOS area: $text"; exit 1 }
                set area 0
            }
            dict set bare $kind $area
        }
        set estimate [expr {$packing * ([dict get $bare mos] + [dict get $bare rppd])}]
        say [format "  %s area estimate %.0f um2 (%.2f x MOS %.0f and rppd %.0f um2, MIM %.0f um2 over them), %s the budget of %d um2" \
            $cell $estimate $packing [dict get $bare mos] [dict get $bare rppd] [dict get $bare cap_cmim] \
            [expr {$estimate <= $budget ? "within" : "over"}] $budget]
    }
    say "  stop ratio over the supply (stop_ratio_change_pct), worst corner: $stop_change %"

    # a row that gave no value (a solver stop, say) is told apart from a miss
    set rows [open [file join $base rows.txt] w]
    set states {}
    foreach line [split $output \n] {
        if {[regexp {^row ([^,]+), (met|missed|not measured)} $line -> row state]} {
            set state [string map {"not measured" unmeasured} $state]
            dict set states $row $state
            puts $rows "$row $state"
        }
    }
    close $rows
    set reference [file join $root build study built rows.txt]
    set compared [expr {$name ne "built" && [file exists $reference]}]
    set lost {}
    if {$compared} {
        foreach line [split [read [set f [open $reference]]][close $f] \n] {
            lassign $line row state
            if {$state ne "met" || ![dict exists $states $row]} continue
            switch -- [dict get $states $row] {
                missed { lappend lost $row }
                unmeasured { lappend lost "$row (no value)" }
            }
        }
        say "  rows met as built and lost here: [expr {$lost eq "" ? "none" : [join $lost {, }]}]"
    }
    set missed {}
    dict for {row state} $states {
        if {$state ne "met" && $row ni $lost && "$row (no value)" ni $lost} { lappend missed "$row ($state)" }
    }
    say "  [expr {$compared ? "other rows not met" : "rows not met"}]: [expr {$missed eq "" ? "none" : [join $missed {, }]}]"
} else {
    say "variant $name: nominal rows left out (STUDY_NOMINAL=0)"
}

# Mismatch by group

if {$chosen eq ""} { set chosen [dict keys $groups] }
if {$samples == 0} { set chosen {} }
if {$chosen ne ""} {
    say "$samples fixed-seed samples at tt (schematic)"
    say [format "%-8s %8s %8s %9s %9s" group mean mean_se sigma_pct sigma_se]
}
set terms {}
foreach group $chosen {
    if {![dict exists $groups $group]} { puts stderr "unknown group $group"; exit 2 }
    set copy [file join $base $group]
    prepare $copy
    variant $copy $name
    foreach path $files { quiet $copy $path $group }
    run $copy build/gm gm --corner tt --samples $samples
    # A sample whose operating point fails is listed and left out of the
    # figures rather than stopping the run, so one solver stop does not cost
    # the whole variant.
    set values {}
    set fallback 0
    set failed {}
    for {set index 1} {$index <= $samples} {incr index} {
        set log [file join $copy build/gm/spec/gm/tt_sample_$index/run.log]
        set value [lindex [figures $log gm_rref0] 0]
        if {$value eq ""} {
            lappend failed $index
            continue
        }
        lappend values $value
        if {[string match "*Transient op*" [read [set f [open $log]]][close $f]]} {
            incr fallback
        }
    }
    if {[llength $values] < 2} {
        puts stderr "$group: [llength $values] of $samples samples gave a figure"
        exit 1
    }
    set f [open [file join $base $group.txt] w]
    puts $f [join $values \n]
    close $f

    # standard errors for a normal population
    lassign [statistics $values] mean sigma count
    set mean_se [expr {$sigma / sqrt($count)}]
    set relative [expr {100 * $sigma / $mean}]
    set relative_se [expr {$relative / sqrt(2.0 * ($count - 1))}]
    dict set terms $group $relative
    say [format "%-8s %8.4f %8.4f %9.2f %9.2f%s" $group $mean $mean_se $relative $relative_se \
        [notes $fallback $failed]]
}

# floor with a perfect pair: the other terms summed in power
if {[llength [dict keys $terms]] == [dict size $groups]} {
    set power 0.0
    foreach group {mc tap rf_cell rest} { set power [expr {$power + [dict get $terms $group] ** 2}] }
    say [format "floor without the pair %.2f %%, groups summed in power %.2f %%" [expr {sqrt($power)}] \
        [expr {sqrt($power + [dict get $terms pair] ** 2)}]]
}
close $report
