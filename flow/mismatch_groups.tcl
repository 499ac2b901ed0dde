#!/usr/bin/env tclsh
# Mismatch of gm x Rref with one device group drawing at a time

set root [file normalize [file join [file dirname [info script]] ..]]
set samples [expr {[llength $argv] ? [lindex $argv 0] : 30}]

# group name, and the file whose devices keep their mismatch
set groups {
    bmcore   cells/bmcore.spice
    replica  cells/replica.spice
    ota      cells/ota.spice
    mirror   cells/mirror.spice
    bias_tap cells/bias_tap.spice
    rf_cell  benches/fixture.spice
    all      {}
}
set files [concat [glob -directory $root -tails cells/*.spice] benches/fixture.spice]

proc quiet {path keep} {
    # every kit device outside the kept file loses its mismatch draw
    set text [read [set f [open $path]]][close $f]
    if {$keep eq "" || [string match *$keep $path]} { return }
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+\s.*\m(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\M} $line]} {
            append line " mm_ok=0"
        }
        lappend out $line
    }
    set f [open $path w]
    puts -nonewline $f [join $out \n]
    close $f
}

set report [file join $root build mismatch_groups.txt]
file mkdir [file dirname $report]
set summary [open $report w]
puts $summary [format "%-10s %8s %8s %8s" group mean sigma_pct 3sigma_pct]
foreach {group keep} $groups {
    set copy [file join $root build mismatch $group]
    file delete -force $copy
    file mkdir $copy
    foreach item {cells benches signoff measure} {
        file copy [file join $root $item] [file join $copy $item]
    }
    foreach name $files { quiet [file join $copy $name] $keep }
    cd $copy
    catch {exec signoff sim signoff/paddock.toml gm --corner tt --samples $samples >@ stdout 2>@ stderr}
    set values {}
    foreach log [glob -nocomplain build/signoff/*/spec/gm/tt_sample_*/run.log] {
        set text [read [set f [open $log]]][close $f]
        if {[regexp -line {^gm_rref0 = (\S+)$} $text -> value]} { lappend values $value }
    }
    if {[llength $values] != $samples} {
        puts stderr "$group: [llength $values] of $samples samples gave a figure"
        exit 1
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($square / ([llength $values] - 1)) / $mean * 100}]
    puts $summary [format "%-10s %8.4f %8.2f %8.2f" $group $mean $sigma [expr {3 * $sigma}]]
    flush $summary
    cd $root
}
close $summary
puts [read [set f [open $report]]][close $f]
