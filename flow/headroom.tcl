#!/usr/bin/env tclsh
# Vds - Vdsat of every transistor of the loaded generator at three trim codes: tclsh flow/headroom.tcl [CASE...]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases {tt ss_cold ss_hot ff_cold ff_hot ss_cold_hv ff_hot_lv tt_cold tt_hot ss_res_bcs ff_res_wcs}
if {$argv ne ""} { set cases $argv }
set least 0.05

# Devices whose margin is not a saturation figure, by path pattern. Every
# other device below the least margin is a finding, and the run fails.
set excluded {
    {*.xcore.xsw*}    "source switch, in triode by design, its drop the same in every bank branch"
    {*.xcore.xsup}    "start-up pull-up, in triode while the core runs"
    {*.xcore.xsen}    "start-up sense, in triode holding su near vss"
    {*.xcore.xkick*}  "start-up kick, off while the core runs"
    {*.xcore.xinv*.*} "trim or power-down inverter, a logic gate at a rail"
    {*.xamp.xsdsen}   "servo start-up sense, in triode holding sdet low"
    {*.xamp.xsdref}   "servo start-up reference, in triode while sdet is low"
    {*.xamp.xsdinp}   "servo start-up inverter, at a rail"
    {*.xamp.xsdinn}   "servo start-up inverter, at a rail"
    {*.xamp.xsdlim}   "servo start-up source, in triode while its switch is off"
    {*.xamp.xsdsw}    "servo start-up switch, off"
    {*.xamp.xclift}   "ceiling lift, off below the ceiling"
    {*.xamp.xd1g}     "D1 guard, off in normal operation"
    {*.xamp.xd1d}     "D1 guard's blocking diode, off in normal operation"
    {*.xcore.xhm}     "stop-headroom clamp sink, off in the supply range and carrying only its leakage"
    {*.xcore.xhon}    "stop-headroom clamp footer, a switch in triode"
    {*.xcore.xhd}     "stop-headroom clamp diode, off in the supply range"
    {*.xcore.xhs}     "stop-headroom clamp sense, off in the supply range"
    {*.xcore.xhth}    "stop-headroom clamp threshold sink, in triode holding hf at vss"
    {*.xamp.xlower?}  "lower device of a self-cascode pair, in triode by design"
    {*.xamp.xcref}    "ceiling reference, in triode below the ceiling"
}
set off 1e-7

# Trim codes, bit 0 first on the pins. A trim unit whose bit is low carries
# only its switch's leakage, so it and its cascode are excluded at that code.
set codes {000 011 111}
proc trim_excluded {code} {
    set rules {}
    foreach unit {1 2 4} bit {2 1 0} {
        if {[string index $code $bit] eq "0"} {
            lappend rules "*.xcore.xp$unit" "trim unit of $unit, off at code $code, carrying only its switch's leakage"
            lappend rules "*.xcore.xpc$unit" "cascode of the trim unit of $unit, off at code $code"
        }
    }
    return $rules
}

# Subcircuits of the cells and the fixture
proc subcircuits {} {
    global root portlists
    set subckts [dict create]
    set files [concat [lsort [glob -directory $root/cells *.spice]] [list $root/benches/fixture.spice]]
    foreach path $files {
        set name ""
        foreach line [split [read [set f [open $path]]][close $f] \n] {
            regsub {\s\$.*} $line {} line
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                dict set subckts $name {}
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} { lappend ports $word }
                }
                dict set portlists $name $ports
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string match x* $first]} {
                set model ""
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} { lappend nodes $word; set model $word }
                }
                set nodes [lrange $nodes 0 end-1]
                set diode [expr {[lindex $words 1] eq [lindex $words 2]}]
                dict lappend subckts $name [list $first $model $diode $nodes]
            }
        }
    }
    return $subckts
}

# Device paths below one instance, with their block and polarity
proc devices {subckts path cell block} {
    set found {}
    foreach instance [dict get $subckts $cell] {
        lassign $instance name model diode nodes
        set here $path.$name
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lappend found [list $here $block [string range $model end-3 end] $diode]
        } elseif {[dict exists $subckts $model]} {
            set inner $block
            if {$model in {bmcore replica ota mirror bias_tap}} { set inner $model }
            lappend found {*}[devices $subckts $here $model $inner]
        }
    }
    return $found
}

set list [devices [subcircuits] xdut dut rf_load]
if {[llength $list] < 50} {
    puts stderr "headroom: only [llength $list] transistors found in the cells"
    exit 1
}

# decks: the gm bench's generator at its operating point, one a code
file mkdir $root/build/headroom
foreach code $codes {
    set pins {}
    foreach bit {2 1 0} { lappend pins [expr {[string index $code $bit] eq "1" ? "vdd" : "0"}] }
    set out [open $root/build/headroom/headroom_$code.sp w]
    puts $out "headroom: Vds - Vdsat of every transistor at trim code $code, generated by flow/headroom.tcl"
    puts $out {.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}}
    puts $out "xdut vdd 0 vcas vrf [join $pins] vdd dut"
    puts $out {
.control
set num_threads=1
op
let iout = v.xdut.xl0.vin#branch*1e6
echo "iout0_ua = $&iout"}
    foreach device $list {
        lassign $device path block polarity
        set probe "@n.$path.n[expr {$polarity eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]"
        puts $out "let hvds = $probe\[vds\]"
        puts $out "let hvdss = $probe\[vdss\]"
        puts $out "let hids = abs($probe\[ids\])*1e6"
        puts $out "echo \"device $path \$&hvds \$&hvdss \$&hids\""
    }
    puts $out ".endc\n.end"
    close $out
}

# One case of a generated deck through the block runner, and its log
proc case_log {deck case what} {
    global root
    if {[catch {exec tclsh $root/flow/blocksim.tcl $deck $case} message]} {
        puts stderr "headroom: $what at $case did not run: $message"
        exit 1
    }
    set name [file rootname [file tail $deck]]
    return [read [set f [open $root/build/blocks/$name/$case/run.log]]][close $f]
}

# every case, one record a device
set csv [open $root/doc/records/headroom.csv w]
puts $csv "# generated by flow/headroom.tcl (make headroom), schematic"
puts $csv "code,case,block,device,vds_v,vdsat_v,margin_v,id_ua,status"
set findings 0
set listed 0
foreach code $codes {
    set rules [concat $excluded [trim_excluded $code]]
    foreach case $cases {
        set log [case_log $root/build/headroom/headroom_$code.sp $case "operating point at code $code"]
        set seen 0
        foreach line [split $log \n] {
            if {![regexp {^device (\S+) (\S+) (\S+) (\S+)$} $line -> path vds vdss ids]} { continue }
            if {![string is double -strict $vds] || ![string is double -strict $vdss]} {
                puts stderr "headroom: $case: unparsed line: $line"
                exit 1
            }
            incr seen
            lassign [lsearch -inline -index 0 $list $path] - block - diode
            set margin [expr {$vds - $vdss}]
            set status ok
            foreach {pattern reason} $rules {
                if {[string match $pattern $path]} { set status "excluded: $reason" }
            }
            if {$status eq "ok" && $ids < 1e6 * $off} {
                set status "off"
            }
            if {$status eq "ok" && $diode} {
                set status "diode"
            }

            # The RF cell's drain is set by its cascode on the fixed vcas, so
            # its margin is printed but is not one of the generator's.
            if {$status eq "ok" && $block eq "rf_load" && $margin < $least} {
                set status "load"
                puts [format "%s %-11s %-9s %-28s Vds %.3f  Vdsat %.3f  margin %+.0f mV  %.1f uA (load)" \
                    $code $case $block $path $vds $vdss [expr {1000 * $margin}] $ids]
            }
            if {$status eq "ok" && $margin < $least} {
                set status "finding"
                incr findings
                puts [format "%s %-11s %-9s %-28s Vds %.3f  Vdsat %.3f  margin %+.0f mV  %.1f uA" \
                    $code $case $block $path $vds $vdss [expr {1000 * $margin}] $ids]
            }
            if {$status ne "ok" && $status ne "finding"} { incr listed }
            puts $csv [format "%s,%s,%s,%s,%.4f,%.4f,%.4f,%.3f,%s" $code $case $block $path $vds $vdss $margin $ids $status]
        }
        if {$seen != [llength $list]} {
            puts stderr "headroom: $case at code $code gave $seen of [llength $list] devices"
            exit 1
        }
    }
}
close $csv

# Nets below one instance, each with the gates, capacitors and channels on it
proc nets {subckts path cell map} {
    global portlists netuse
    foreach instance [dict get $subckts $cell] {
        lassign $instance name model diode nodes
        set here $path.$name
        set flat {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend flat [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend flat 0
            } else {
                lappend flat $path.$node
            }
        }
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign $flat drain gate source
            dict lappend netuse $drain channel
            dict lappend netuse $source channel
            dict lappend netuse $gate [expr {$gate eq $drain ? "diode" : "gate"}]
        } elseif {$model in {cap_cmim cparasitic}} {
            foreach net [lrange $flat 0 1] { dict lappend netuse $net capacitor }
        } elseif {$model eq "rppd"} {
            foreach net [lrange $flat 0 1] { dict lappend netuse $net resistor }
        } elseif {[dict exists $subckts $model]} {
            set inner {}
            foreach port [dict get $portlists $model] net $flat { dict set inner $port $net }
            nets $subckts $here $model $inner
        }
    }
}

# Sleep state: en low. A net of the generator or its loads that sits more
# than 100 mV from both rails floats if it reaches a gate or a capacitor.
# A net between channels only is listed, and so is a net on a diode, which
# holds it below its own threshold.
set netuse [dict create]
nets [subcircuits] xdut dut [dict create vdd vdd vss 0 vcas vcas vrf vrf trim0 vdd trim1 vdd trim2 0 en 0]
set sleepnets {}
dict for {net uses} $netuse {
    if {[string match xdut.xbias.* $net] || [string match xdut.xl*.* $net]} { lappend sleepnets $net }
}
set deck $root/build/headroom/sleep.sp
set out [open $deck w]
puts $out "sleep: every net of the generator with en low, generated by flow/headroom.tcl"
puts $out {.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 0 dut

.control
set num_threads=1
op
let hsupply = v(vdd)
echo "supply $&hsupply"}
foreach net $sleepnets {
    puts $out "let hv = v($net)"
    puts $out "echo \"net $net \$&hv\""
}
puts $out ".endc\n.end"
close $out

set csv [open $root/doc/records/sleep_nets.csv w]
puts $csv "# generated by flow/headroom.tcl (make headroom), schematic, en low"
puts $csv "case,net,voltage_v,uses,status"
set floating 0
set stacked 0
foreach case $cases {
    set log [case_log $deck $case "sleep state"]
    if {![regexp -line {^supply (\S+)$} $log -> supply] || ![string is double -strict $supply]} {
        puts stderr "headroom: sleep state at $case: no supply voltage in the log"
        exit 1
    }
    set seen 0
    foreach line [split $log \n] {
        if {![regexp {^net (\S+) (\S+)$} $line -> net voltage]} { continue }
        if {![string is double -strict $voltage]} {
            puts stderr "headroom: sleep state at $case: unparsed line: $line"
            exit 1
        }
        incr seen
        set uses [lsort -unique [dict get $netuse $net]]
        set distance [expr {min(abs($voltage), abs($supply - $voltage))}]
        if {$distance <= 0.1} {
            set status rail
        } elseif {"diode" in $uses} {
            set status diode
            incr stacked
        } elseif {"gate" in $uses || "capacitor" in $uses} {
            set status floating
            incr floating
            puts [format "%-11s sleep  %-28s %.3f V, reaches %s (floating)" $case $net $voltage [join $uses " and "]]
        } else {
            set status "channels only"
            incr stacked
        }
        puts $csv [format "%s,%s,%.4f,%s,%s" $case $net $voltage [join $uses " "] $status]
    }
    if {$seen != [llength $sleepnets]} {
        puts stderr "headroom: sleep state at $case gave $seen of [llength $sleepnets] nets"
        exit 1
    }
}
close $csv
puts "headroom: sleep state, [llength $sleepnets] nets at [llength $cases] cases, $floating floating, $stacked records between channels only or on a diode (doc/records/sleep_nets.csv)"

puts "headroom: [llength $list] transistors at [llength $cases] cases and codes [join $codes {, }], $findings findings below [expr {int(1000 * $least)}] mV, $listed device records excluded with their reasons, off, diodes or the load (doc/records/headroom.csv)"
exit [expr {$findings > 0 || $floating > 0}]
