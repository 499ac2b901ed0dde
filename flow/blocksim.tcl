#!/usr/bin/env tclsh
# Block bench runner: tclsh flow/blocksim.tcl DECK CORNER... (default tt)

set root [file normalize [file join [file dirname [info script]] ..]]
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# name {process vdd temp res/cap/hbt}
# The first five are the sign-off corners; the rest are the crossings
# that the specification asks for outside CI.
set corners {
    tt        {tt 1.20   27 typ}
    ss_cold   {ss 1.08  -40 wcs}
    ss_hot    {ss 1.08  125 wcs}
    ff_cold   {ff 1.32  -40 bcs}
    ff_hot    {ff 1.32  125 bcs}
    ss_cold_hv {ss 1.32 -40 wcs}
    ff_hot_lv {ff 1.08  125 bcs}
    tt_cold   {tt 1.20  -40 typ}
    tt_hot    {tt 1.20  125 typ}
    ss_res_bcs {ss 1.08 125 bcs}
    ff_res_wcs {ff 1.32 -40 wcs}
}

# The sign-off configuration's own simulator options, so a whole-generator
# deck settles the same way here as in signoff
proc options {} {
    global root
    set text [read [set f [open $root/signoff/paddock.toml]]][close $f]
    if {![regexp {\[spice\]\s*\noptions\s*=\s*"([^"]+)"} $text -> options]} {
        puts stderr "no \[spice\] options in signoff/paddock.toml"
        exit 1
    }
    return $options
}

proc header {name} {
    global corners models root
    lassign [dict get $corners $name] process vdd temp rc
    set dio [expr {$process eq "tt" ? "tt" : $process}]
    set lines [list "* $name: $process, $vdd V, $temp C"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_$rc"
    lappend lines ".lib $models/cornerCAP.lib cap_$rc"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd vcas=1.0 vrf=$vdd"
    lappend lines ".options [options]"
    foreach cell [lsort [glob -directory $root/cells *.spice]] {
        lappend lines ".include $cell"
    }
    return [join $lines \n]
}

# The header already includes every cell, so an included bench file
# comes in without its own cell includes, and its own bench includes are
# inlined in turn (the start-up decks include the shared transient file,
# which includes the fixture).
proc inline {path} {
    global root
    set lines {}
    foreach line [split [read [set f [open $path]]][close $f] \n] {
        if {[regexp {^\.include\s+\$ROOT/cells/} $line]} continue
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> included]} {
            lappend lines [inline $root/$included]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc run {deck name} {
    global root
    set base [file rootname [file tail $deck]]
    set dir [file join $root build blocks $base $name]
    file mkdir $dir
    set text [read [set f [open $deck]]][close $f]
    set title [lindex [split $text \n] 0]
    set body {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> path]} {
            lappend body [inline $root/$path]
        } else {
            lappend body $line
        }
    }
    set body [join $body \n]
    set out [open $dir/run.sp w]
    puts $out "$title\n[header $name]\n$body"
    close $out
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $dir/.spiceinit
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} ::errorText]
    cd $root
    return $status
}

set deck [lindex $argv 0]
set names [lrange $argv 1 end]
if {$names eq ""} { set names tt }
set failed 0
foreach name $names {
    if {![dict exists $corners $name]} { puts stderr "unknown corner $name"; exit 2 }
    set here [pwd]
    cd [file join $root]
    set base [file rootname [file tail $deck]]
    set dir [file join $root build blocks $base $name]
    file mkdir $dir
    cd $dir
    set status [run [file normalize [file join $here $deck]] $name]
    set log [read [set f [open $dir/run.log]]][close $f]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> key value]} {
            lappend figures "$key=$value"
        }
    }
    if {$status || [regexp -nocase {error|fatal} $log]} {
        puts "$base $name: FAILED (see $dir/run.log)"
        set failed 1
    }
    puts "$base $name: [join $figures {  }]"
}
exit $failed
