package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root circuits distip_decoder.spice]
set deck [file join $root tests cases decoder_codes.sp]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set hold 2e-9

# HELPERS

proc scratch_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base ${name}_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc require_file {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
}

# Returns 1 when conducting devices connect node to rail.
proc reaches {devices level node rail} {
    set rails {vdd vss vsteer}
    set reached [list $node]
    for {set index 0} {$index < [llength $reached]} {incr index} {
        set node [lindex $reached $index]
        foreach device $devices {
            lassign $device type drain gate source
            if {[dict get $level $gate] != ($type eq "n")} {
                continue
            }
            foreach {near far} [list $drain $source $source $drain] {
                if {$near ne $node || $far in $reached} {
                    continue
                }
                if {$far eq $rail} {
                    return 1
                }
                if {$far ni $rails} {
                    lappend reached $far
                }
            }
        }
    }
    return 0
}

# Runs the deck with ngspice in a fresh folder and returns the rows of its wrdata file.
proc simulate {deck output} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    foreach path [list $::netlist $deck \
            $::kit/osdi/psp103.osdi $::kit/osdi/r3_cmc.osdi \
            $::kit/models/cornerMOSlv.lib $::kit/models/cornerRES.lib $::kit/models/cornerCAP.lib] {
        require_file $path
    }

    set folder [scratch_folder decoder]
    write_text $folder/.spiceinit "osdi $::kit/osdi/psp103.osdi\nosdi $::kit/osdi/r3_cmc.osdi\n"
    write_text $folder/corner.lib [join [list \
            ".lib $::kit/models/cornerMOSlv.lib mos_tt" \
            ".lib $::kit/models/cornerRES.lib res_typ" \
            ".lib $::kit/models/cornerCAP.lib cap_typ"] \n]\n
    file copy $::netlist $deck $folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b [file tail $deck] >& ngspice.log}]
        if {$status || ![file readable $output]} {
            set log [split [string trim [read_text ngspice.log]] \n]
            error "ngspice failed on $deck:\n[join [lrange $log end-20 end] \n]"
        }
        set rows [split [string trim [read_text $output]] \n]
    } finally {
        cd $here
        file delete -force $folder
    }
    return $rows
}

# TESTS

test decoder-generated {the netlist matches its generator} -body {
    set folder [scratch_folder decoder_generated]
    try {
        exec tclsh [file join $root circuits gen_decoder.tcl] $folder/distip_decoder.spice
        expr {[read_text $folder/distip_decoder.spice] eq [read_text $netlist]}
    } finally {
        file delete -force $folder
    }
} -result 1

test decoder-devices {every transistor has junction areas and no unit has more than 8} -body {
    set faults {}
    foreach line [split [read_text $netlist] \n] {
        if {![regexp {^x(\S+) .* sg13_lv_[np]mos } $line -> name]} {
            continue
        }
        foreach key {as ad ps pd} {
            if {![regexp " $key=\\S+" $line]} {
                lappend faults "$name has no $key"
            }
        }
        if {[regexp {^s[ab](\d+)_} $name -> unit]} {
            incr transistors($unit)
        }
    }
    foreach unit [array names transistors] {
        if {$transistors($unit) > 8} {
            lappend faults "unit $unit has $transistors($unit) transistors"
        }
    }
    list [array size transistors] $faults
} -result {64 {}}

# The code sweep only rises, so a gate that floats for some code would keep a
# correct level. Every gate is therefore also evaluated at switch level.
test decoder-switches {every gate drives exactly one rail for every code} -body {
    set gates [dict create]
    foreach line [split [read_text $netlist] \n] {
        if {[regexp {^x(\S+)_([np])\d+ (\S+) (\S+) (\S+) \S+ sg13_lv_} $line -> \
                output type drain gate source]} {
            dict lappend gates $output [list $type $drain $gate $source]
        }
    }

    set faults {}
    for {set code 0} {$code < 64} {incr code} {
        set level [dict create vdd 1 vss 0 vsteer 1]
        for {set bit 0} {$bit < 6} {incr bit} {
            dict set level code$bit [expr {($code >> $bit) & 1}]
        }
        # the generator writes every gate after the gates that drive it
        dict for {output devices} $gates {
            set high [expr {[reaches $devices $level $output vdd] || [reaches $devices $level $output vsteer]}]
            set low [reaches $devices $level $output vss]
            if {$high == $low} {
                lappend faults "code $code: $output [expr {$high ? "fights" : "floats"}]"
            }
            dict set level $output $high
        }
        for {set unit 0} {$unit < 64} {incr unit} {
            set on_a [expr {$unit < $code}]
            if {[dict get $level sa$unit] != $on_a || [dict get $level sb$unit] == $on_a} {
                lappend faults "code $code: unit $unit on the wrong bus"
            }
        }
    }
    set faults
} -result {}

# Runs the deck with the steering supply at steer volts and returns the faults.
proc check_codes {steer} {
    set text [read_text $::deck]
    if {![regexp -line {^\.param supply=(\S+)$} $text -> supply]} {
        error "no supply parameter in $::deck"
    }
    if {![regsub -line {^\.param steer=\S+$} $text ".param steer=$steer" text]} {
        error "no steer parameter in $::deck"
    }
    set folder [scratch_folder decoder_case]
    try {
        set copy [file join $folder [file tail $::deck]]
        write_text $copy $text
        set rows [simulate $copy decoder_codes.txt]
    } finally {
        file delete -force $folder
    }
    set names [lindex $rows 0]
    set samples [lrange $rows 1 end]
    if {[llength $samples] != 65} {
        error "expected 65 samples, got [llength $samples]"
    }

    set faults {}
    for {set code 0} {$code < 64} {incr code} {
        # sample k+1 is the end of the hold of code k
        set values [lindex $samples [expr {$code + 1}]]
        if {[llength $values] != [llength $names]} {
            error "short row for code $code"
        }
        if {abs([lindex $values 0] - ($code + 1) * $::hold) > 1e-12} {
            error "sample of code $code at [lindex $values 0] s"
        }
        for {set unit 0} {$unit < 64} {incr unit} {
            set column_a [lsearch -exact $names sa$unit]
            set column_b [lsearch -exact $names sb$unit]
            if {$column_a < 0 || $column_b < 0} {
                error "no column for unit $unit"
            }
            set level_a [lindex $values $column_a]
            set level_b [lindex $values $column_b]
            if {$unit < $code} {
                set correct [expr {$level_a > 0.9 * $steer && $level_b < 0.1 * $steer}]
            } else {
                set correct [expr {$level_b > 0.9 * $steer && $level_a < 0.1 * $steer}]
            }
            if {!$correct} {
                lappend faults "code $code unit $unit: sa $level_a sb $level_b"
            }
        }
    }
    return $faults
}

test decoder-codes {units below the code are on bus A for all 64 codes} -body {
    check_codes 1.2
} -result {}

test decoder-codes-low-steer {the same with the steering supply at 0.7 V} -body {
    check_codes 0.7
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
