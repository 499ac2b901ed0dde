#!/usr/bin/env tclsh
# Mismatch of gm x Rref at typical for one design variant, with the group breakdown
# usage: tclsh flow/mismatch_study.tcl SAMPLES [VARIANT] [GROUP...]

set root [file normalize [file join [file dirname [info script]] ..]]
set samples [expr {[llength $argv] ? [lindex $argv 0] : 300}]
set variant [expr {[llength $argv] > 1 ? [lindex $argv 1] : "built"}]
set chosen [lrange $argv 2 end]
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]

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

# Variants

# k = 5 * fingers * IB for fingers per bank unit (6 today, k = 30). The
# inner string units and k grow together, so IB stays and dV grows with
# fingers / 6. The outer segment is the one recentred for f.
proc bank {copy fingers inner outer} {
    edit $copy cells/bmcore.spice {
        {(xsw0 .*w=)264u( .*ng=)132} {w0 n0}
        {(xp0 .*w=)1056u( .*ng=)132} {w1 n0}
        {(xpc0 .*w=)1056u( .*ng=)132} {w1 n0}
        {(xsw1 .*w=)12u( .*ng=)6} {t1 u1}
        {(xp1 .*w=)48u( .*ng=)6} {t2 u1}
        {(xpc1 .*w=)48u( .*ng=)6} {t2 u1}
        {(xsw2 .*w=)24u( .*ng=)12} {t3 u2}
        {(xp2 .*w=)96u( .*ng=)12} {t4 u2}
        {(xpc2 .*w=)96u( .*ng=)12} {t4 u2}
        {(xsw4 .*w=)48u( .*ng=)24} {t5 u4}
        {(xp4 .*w=)192u( .*ng=)24} {t6 u4}
        {(xpc4 .*w=)192u( .*ng=)24} {t6 u4}
    } [dict create \
        w0 [expr {2 * 22 * $fingers}]u w1 [expr {8 * 22 * $fingers}]u n0 [expr {22 * $fingers}] \
        t1 [expr {2 * $fingers}]u t2 [expr {8 * $fingers}]u u1 $fingers \
        t3 [expr {4 * $fingers}]u t4 [expr {16 * $fingers}]u u2 [expr {2 * $fingers}] \
        t5 [expr {8 * $fingers}]u t6 [expr {32 * $fingers}]u u4 [expr {4 * $fingers}]]
    foreach path {cells/replica.spice benches/fixture.spice} {
        substitute $copy $path {rppd w=2u l=11.27u} "rppd w=2u l=${inner}u" 10
        substitute $copy $path {rppd w=2u l=5.64u} "rppd w=2u l=${outer}u" 2
    }
    set k [expr {5 * $fingers}]
    foreach path {benches/gm.sp benches/trim.sp} {
        substitute $copy $path {/180} "/[expr {6 * $k}]" 1
    }
}

proc variant {copy name} {
    switch -- $name {
        built {}
        dv133 { bank $copy 8 15.03 8.81 }
        dv167 { bank $copy 10 18.78 12.75 }
        mc6 {
            substitute $copy cells/replica.spice \
                "xmcd mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1\n" \
                "xmcd mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1\nxmce mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1\nxmcf mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1\n" 1
            substitute $copy cells/mirror.spice "w={2*pw} l={pl} ng=24" "w={3*pw} l={pl} ng=36" 1
            substitute $copy cells/mirror.spice "w={2*cw} l={cl} ng=24" "w={3*cw} l={cl} ng=36" 1
        }
        default { puts stderr "unknown variant $name"; exit 2 }
    }
}

# Each pattern must match as often as given, so a variant never goes stale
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

# A device outside the group gets mm_ok=0, which still consumes its random
# draws, so every group sees the same draw for its own devices.
proc quiet {copy path group} {
    global groups
    set keep [dict get $groups $group]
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

proc prepare {copy} {
    global root
    file delete -force $copy
    file mkdir $copy
    foreach item {cells benches signoff measure} {
        file copy [file join $root $item] [file join $copy $item]
    }
}

proc figures {log name} {
    set text [read [set f [open $log]]][close $f]
    return [regexp -all -inline -line "^$name = (\\S+)\$" $text]
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($square / ($count - 1))}]
    return [list $mean $sigma $count]
}

set base [file join $root build study $variant]
file mkdir $base
set report [open [file join $base report.txt] w]
proc say {line} {
    global report
    puts $line
    puts $report $line
    flush $report
}

# nominal figures of the variant at every corner
set copy [file join $base nominal]
prepare $copy
variant $copy $variant
cd $copy
catch {exec taskset -c 0-[expr {$jobs - 1}] signoff sim signoff/paddock.toml gm iq --samples 0 -j $jobs 2>@ stderr} output
say "variant $variant, $samples samples at tt"
foreach line [split $output \n] {
    if {[regexp {^(gm|iq) (\S+): (.*)$} $line -> bench corner rest]} {
        set keep {}
        foreach item [split $rest ,] {
            if {[regexp {^\s*(gm_rref0|string_top_v|string_headroom_v|iq_ma|id_ma)=(\S+)} $item -> key value]} {
                lappend keep "$key=$value"
            }
        }
        say "  $bench $corner: [join $keep {  }]"
    }
}
cd $root

say [format "%-8s %8s %10s %9s %9s" group mean mean_se sigma_pct sigma_se]
if {$chosen eq ""} { set chosen [dict keys $groups] }
if {$samples == 0} { set chosen {} }
foreach group $chosen {
    if {![dict exists $groups $group]} { puts stderr "unknown group $group"; exit 2 }
    set copy [file join $base $group]
    prepare $copy
    variant $copy $variant
    foreach name $files { quiet $copy $name $group }
    cd $copy
    catch {exec taskset -c 0-[expr {$jobs - 1}] signoff sim signoff/paddock.toml gm --corner tt --samples $samples -j $jobs >/dev/null 2>@ stderr}
    set values {}
    set fallback 0
    foreach log [glob -nocomplain build/signoff/*/spec/gm/tt_sample_*/run.log] {
        lappend values {*}[lrange [figures $log gm_rref0] 1 1]
        set text [read [set f [open $log]]][close $f]
        if {[string match "*Transient op*" $text]} { incr fallback }
    }
    cd $root
    if {[llength $values] != $samples} {
        puts stderr "$group: [llength $values] of $samples samples gave a figure"
        exit 1
    }
    lassign [statistics $values] mean sigma count
    # standard errors for a normal population
    set mean_se [expr {$sigma / sqrt($count)}]
    set relative [expr {100 * $sigma / $mean}]
    set relative_se [expr {$relative / sqrt(2.0 * ($count - 1))}]
    say [format "%-8s %8.4f %10.4f %9.2f %9.2f%s" $group $mean $mean_se $relative $relative_se \
        [expr {$fallback ? "  ($fallback samples by transient fallback)" : ""}]]
}
close $report
