set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require phase

namespace eval model {
    variable root $::root
    variable frequency 1.2e9
    variable units 64

    # Codes read in the block run, in the order they are reached, each with
    # the cycles it is held, read in its last cycle. Code 0 is held from the
    # operating point with every LO phase high, and reads within 0.03 degree
    # of settled at tt, ss and ff in its 24th cycle (note on the model's block
    # run at the slow corner). A step up from code 0 overshoots by about
    # 0.45 degree and decays over some ten cycles, so code 12 is held longer.
    # Code 63 settles slowly after a step and is held longer too.
    variable schedule {
        0 24  12 8  34 4  40 4  46 4  54 4  63 6
    }

    # Steering edges start this long after the lo_ip source edge, so the units
    # move close to where the decoder moves them in the sweeps.
    variable move_delay 117e-12
    variable steering_resistance 1k
}

# FILES

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# SIMULATION

# Runs one deck and fails on a non-zero exit or any error line in its log.
# A failure of source stepping would leave a transient operating point, so it
# is an error too.
proc model::ngspice {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set text [phase::slurp $log log]
    foreach pattern {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {^Undefined parameter}
        {Unable to open input file}
        {source stepping failed}
        {Transient op started}
    } {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice reported '[string trim $line]' on $deck, see $log"
        }
    }
    return $text
}

# Runs a deck from its own folder, where it writes its waves, and comes back.
proc model::ngspice_in {folder deck} {
    set here [pwd]
    cd $folder
    set status [catch {ngspice $folder $deck} message options]
    cd $here
    if {$status} {
        return -options $options $message
    }
}

proc model::deck_head {title header netlist} {
    return "$title\n.include $header\n.include $netlist\n"
}

# Decks run in their own folders, so includes are taken from the project root.
proc model::absolute_includes {text} {
    variable root
    set result ""
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        append result $line\n
    }
    return $result
}

# DC UNIT CURRENTS
proc model::unit_currents {folder header netlist} {
    variable root
    variable units
    file mkdir $folder
    set deck [file join $folder units.sp]
    write_file $deck "[deck_head {DISTIP DAC unit currents for the model, DC, band 1} $header $netlist][absolute_includes [phase::slurp [file join $root model units.spice] deck]]"
    set log [ngspice $folder $deck]

    set currents {}
    for {set unit 0} {$unit < $units} {incr unit} {
        if {![regexp -line "^unit_ua_$unit = (\\S+)\\s*\$" $log -> value]} {
            error "units run: no current for unit $unit in [file join $folder units.log]"
        }
        set value [phase::number $value "units run, unit $unit"]
        if {$value <= 0} {
            error "units run: unit $unit carries $value uA"
        }
        lappend currents [expr {$value * 1e-6}]
    }
    return $currents
}

# BLOCK RUN OF THE CORE
# Each unit gate is driven from its own resistor off a source per code change,
# with 40 ps edges, so units that move together see the same edge.
proc model::core_deck {header netlist} {
    variable root
    variable frequency
    variable schedule
    variable units
    variable move_delay
    variable steering_resistance
    set period [expr {1.0 / $frequency}]

    set text [deck_head {DISTIP core without the decoder, codes of the model, 1.2 GHz, band 1} $header $netlist]
    append text ".include [file join $root benches lo_driver.spice]\n"
    append text ".param freq=$frequency per={1/freq}\n.param bandbit0=1 bandbit1=0\n"
    append text ".include [file join $root model core.spice]\n\n"

    # CODE CHANGES
    append text "* STEERING\n"
    set group [dict create]
    set cycle 0
    set previous -1
    set index 0
    set windows {}
    foreach {code hold} $schedule {
        if {$code <= $previous} {
            error "schedule: code $code does not follow $previous"
        }
        if {$index == 0} {
            for {set unit 0} {$unit < $code} {incr unit} {
                dict set group $unit on
            }
        } else {
            set edge [expr {$cycle * $period + $move_delay}]
            set top [expr {$edge + 40e-12}]
            append text "vsa$index sga$index 0 pwl(0 0 $edge 0 $top {vdd})\n"
            append text "vsb$index sgb$index 0 pwl(0 {vdd} $edge {vdd} $top 0)\n"
            for {set unit $previous} {$unit < $code} {incr unit} {
                dict set group $unit $index
            }
        }
        incr cycle $hold
        lappend windows $code [expr {$cycle - 1}]
        set previous $code
        incr index
    }
    append text "vsaon sgaon 0 {vdd}\nvsbon sgbon 0 0\nvsaoff sgaoff 0 0\nvsboff sgboff 0 {vdd}\n"
    for {set unit 0} {$unit < $units} {incr unit} {
        set source [expr {[dict exists $group $unit] ? [dict get $group $unit] : "off"}]
        append text "rsa$unit sa$unit sga$source $steering_resistance\n"
        append text "rsb$unit sb$unit sgb$source $steering_resistance\n"
    }

    # The run ends 1.25 periods after the last held cycle, because the windows
    # follow the settled phase, which is near 290 degrees at ss.
    set stop [expr {($cycle + 1.25) * $period}]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\nsave v(lo_ip) v(out)\n"
    append text "tran 10p $stop\nwrdata waves.txt v(lo_ip) v(out)\n.endc\n.end\n"

    # MEASURED CYCLES
    # The windows open an eighth of a period before their lo_ip edge and
    # follow the last cycle of the first code, as in the sweeps.
    set plan "period $period\nthreshold [expr {[environment SIGNOFF_VDD] / 2.0}]\n"
    lassign [lrange $windows 0 1] first last
    append plan "align [expr {($last - 0.125) * $period}] [expr {($last + 0.875) * $period}]\n"
    foreach {code last} $windows {
        append plan "window $code [expr {($last - 0.125) * $period}] [expr {($last + 0.875) * $period}]\n"
    }
    return [list $text $plan]
}

proc model::core_run {folder header netlist} {
    variable schedule
    file mkdir $folder
    lassign [core_deck $header $netlist] text plan
    set deck [file join $folder core.sp]
    write_file $deck $text
    write_file [file join $folder schedule.txt] $plan
    ngspice_in $folder $deck

    set results [phase::measure [phase::read_waves [file join $folder waves.txt]] \
        [phase::read_schedule [file join $folder schedule.txt]]]
    phase::distinct_labels $results
    set codes [dict keys $schedule]
    set measured {}
    foreach result $results {
        set code [dict get $result label]
        if {$code ni $codes} {
            error "core run: window $code is not a code of the schedule"
        }
        lappend measured $code [dict get $result phase_deg] [dict get $result duty_pct]
    }
    if {[llength $measured] != 3 * [llength $codes]} {
        error "core run: [expr {[llength $measured] / 3}] codes measured against [llength $codes] scheduled"
    }
    return [unwrap $measured]
}

# The measurement reads each phase in 0 to 360 degrees, and at ff the law
# crosses 360 between codes 0 and 12. The codes climb by well under half a
# turn from one measured code to the next, so each is taken within half a turn
# of the one before.
proc model::unwrap {measured} {
    set unwrapped {}
    set previous ""
    foreach {code phase duty} $measured {
        if {$previous ne ""} {
            set phase [expr {$previous + [phase::wrap180 [expr {$phase - $previous}]]}]
        }
        lappend unwrapped $code $phase $duty
        set previous $phase
    }
    return $unwrapped
}

# PARAMETER FILE
proc model::parameters {path corner sample currents measured} {
    set text "# DISTIP model parameters at $corner, [expr {$sample eq "" ? "nominal" : "sample $sample"}]\n"
    append text "# unit: DC run. measured: code, phase and duty in the core run. Both with the same devices.\n"
    set unit 0
    foreach current $currents {
        append text [format "unit %d %.6e\n" $unit $current]
        incr unit
    }
    foreach {code phase duty} $measured {
        append text [format "measured %d %.4f %.4f\n" $code $phase $duty]
    }
    write_file $path $text
}

# ICARUS
# Returns the model's phase and duty of every code and its figures.
proc model::icarus {folder params} {
    variable root
    variable units
    if {![file isfile $params]} {
        error "parameter file $params is missing"
    }
    set binary [file join $folder distip_model.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model distip_model.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +params=[file normalize $params] 2>@1} output]} {
        error "the model failed in Icarus: [string trim $output]"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "the model failed in Icarus: $line"
    }

    set phases {}
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^phase (\d+) (\S+) (\S+)$} $line -> code phase duty]} {
            lappend phases $code [phase::number $phase "model phase of code $code"] \
                [phase::number $duty "model duty of code $code"]
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [phase::number $value "model figure $name"]
        }
    }
    if {[llength $phases] != 3 * $units} {
        error "the model printed [expr {[llength $phases] / 3}] phases, not $units"
    }
    foreach name {max_step_deg max_step_code hd3_reduction_db best_code best_offset_deg} {
        if {![dict exists $figures $name]} {
            error "the model printed no $name"
        }
    }
    return [list $phases $figures]
}

# PREFIX keeps the model's figures apart from the sweep's own in sweep_1g2.
proc model::report {phases figures show_phases prefix} {
    if {$show_phases} {
        foreach {code phase duty} $phases {
            phase::figure model_phase_deg_$code $phase
        }
    }
    dict for {name value} $figures {
        if {[string match *_code $name]} {
            puts "$prefix$name = [expr {int($value)}]"
        } else {
            phase::figure $prefix$name $value
        }
    }
}

# SWEEP
# The sweep deck runs as signoff would run it, and measure/sweep.tcl reads it.
proc model::sweep {folder header netlist deck} {
    variable root
    file mkdir $folder
    set text [phase::slurp [file join $root $deck] "sweep deck"]
    set lines [split $text \n]
    set body [deck_head [lindex $lines 0] $header $netlist]
    append body [absolute_includes [join [lrange $lines 1 end] \n]]
    set path [file join $folder run.sp]
    write_file $path $body
    ngspice_in $folder $path
    if {[catch {exec [info nameofexecutable] [file join $root measure sweep.tcl] $folder \
            --table [file join $folder sweep.csv] 2>@1} output]} {
        error "measure/sweep.tcl failed: $output"
    }
    puts [string trimright $output]

    set phases [dict create]
    foreach line [split $output \n] {
        if {[regexp {^phase_deg_(\d+) = (\S+)$} $line -> code value]} {
            dict set phases $code [phase::number $value "sweep phase of code $code"]
        }
    }
    return $phases
}

# Both laws are referred to their own code 0, because the model's phi0 comes
# from the core without the decoder, whose absolute phase is not the sweep's.
proc model::error_against {model_phases sweep_phases} {
    variable units
    set largest 0.0
    set worst 0
    set model_zero [lindex $model_phases 1]
    if {![dict exists $sweep_phases 0]} {
        error "the sweep printed no phase for code 0"
    }
    set sweep_zero [dict get $sweep_phases 0]
    foreach {code phase duty} $model_phases {
        if {![dict exists $sweep_phases $code]} {
            error "the sweep printed no phase for code $code"
        }
        set difference [phase::wrap180 [expr {($phase - $model_zero) - ([dict get $sweep_phases $code] - $sweep_zero)}]]
        if {abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst $code
        }
    }
    return [list $largest $worst]
}

# MAIN
proc model::main {argv} {
    variable root
    set options [dict create]
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            --params - --sweep - --folder {
                if {[llength $argv] == 0} {
                    error "$word needs a value"
                }
                set argv [lassign $argv value]
                dict set options $word $value
            }
            --phases {
                dict set options --phases 1
            }
            default {
                error "unknown argument '$word'"
            }
        }
    }
    set show_phases [dict exists $options --phases]

    # model alone on a given parameter file
    if {[dict exists $options --params]} {
        set folder [expr {[dict exists $options --folder] ? [dict get $options --folder] : [environment SIGNOFF_DIR]}]
        file mkdir $folder
        lassign [icarus $folder [dict get $options --params]] phases figures
        report $phases $figures $show_phases ""
        return
    }

    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set sample [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]

    # Both runs take the bench header, so a sample's mismatch reaches the
    # unit currents and the transient alike.
    set currents [unit_currents [file join $folder units] $header $netlist]
    set measured [core_run [file join $folder core] $header $netlist]

    set params [file join $folder distip_model.params]
    parameters $params $corner $sample $currents $measured
    lassign [icarus $folder $params] phases figures
    set sweeping [dict exists $options --sweep]
    report $phases $figures $show_phases [expr {$sweeping ? "model_" : ""}]

    if {$sweeping} {
        set sweep_phases [sweep [file join $folder sweep] $header $netlist [dict get $options --sweep]]
        lassign [error_against $phases $sweep_phases] largest worst
        phase::figure model_error_deg $largest
        puts "model_error_code = $worst"
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model/run.tcl: $message"
        exit 1
    }
}
