package provide phase 1.0

namespace eval phase {
    namespace export read_waves read_schedule crossings pulses measure steps wrap180 wrap360
}

# NUMBERS

# Numbers go through scan, not expr, because expr reads 010 as octal.
proc phase::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    set value [scan $text %g]
    if {!($value > -Inf && $value < Inf)} {
        error "$where: '$text' is not finite"
    }
    return $value
}

proc phase::wrap180 {angle} {
    return [expr {$angle - 360.0 * ceil(($angle - 180.0) / 360.0)}]
}

proc phase::wrap360 {angle} {
    set wrapped [expr {$angle - 360.0 * floor($angle / 360.0)}]
    if {$wrapped >= 360.0} {
        set wrapped 0.0
    }
    return $wrapped
}

proc phase::slurp {path what} {
    if {![file isfile $path]} {
        error "$what file $path is missing"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $what file $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# WAVEFORMS

proc phase::read_waves {path} {
    set names {}
    set rows 0
    set number 0
    foreach line [split [slurp $path waves] \n] {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$where: cannot split '$line'"
        }

        # header
        if {$names eq ""} {
            if {[lindex $line 0] ne "time"} {
                error "$where: no header line starting with 'time'"
            }
            set names $line
            if {[llength [lsort -unique $names]] != [llength $names]} {
                error "$where: repeated vector name in header"
            }
            set width [llength $names]
            continue
        }

        # data row
        if {$count != $width} {
            error "$where: $count fields where the header has $width"
        }
        set column 0
        foreach field $line {
            lappend values($column) [number $field "$where field [expr {$column + 1}]"]
            incr column
        }
        if {$rows > 0 && [lindex $values(0) end] <= [lindex $values(0) end-1]} {
            error "$where: time [lindex $values(0) end] does not increase"
        }
        incr rows
    }

    if {$names eq ""} {
        error "$path: no header line"
    }
    if {$rows < 2} {
        error "$path: fewer than 2 data rows"
    }
    set waves [dict create]
    set column 0
    foreach name $names {
        dict set waves $name $values($column)
        incr column
    }
    return $waves
}

proc phase::vector {waves name} {
    if {![dict exists $waves $name]} {
        error "no vector $name in the waves (have [join [dict keys $waves] {, }])"
    }
    return [dict get $waves $name]
}

# SCHEDULE

proc phase::span {start end where name} {
    set start [number $start $where]
    set end [number $end $where]
    if {$end <= $start} {
        error "$where: $name ends at or before its start"
    }
    return [list $start $end]
}

proc phase::read_schedule {path} {
    set schedule [dict create windows {}]
    set previous -Inf
    set number 0
    foreach line [split [slurp $path schedule] \n] {
        incr number
        set where "$path line $number"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[catch {llength $trimmed}]} {
            error "$where: cannot split '$line'"
        }
        set fields [lrange $trimmed 1 end]
        set keyword [lindex $trimmed 0]

        switch -- $keyword {
            period - threshold {
                if {[llength $fields] != 1} {
                    error "$where: '$keyword' takes one value"
                }
                if {[dict exists $schedule $keyword]} {
                    error "$where: second '$keyword' line"
                }
                dict set schedule $keyword [number [lindex $fields 0] $where]
            }
            window {
                if {[llength $fields] != 3} {
                    error "$where: 'window' takes a label, a start and an end"
                }
                lassign $fields label start end
                if {![regexp {^[-+]?[0-9]+$} $label]} {
                    error "$where: window label '$label' is not an integer"
                }
                set label [scan $label %d]
                lassign [span $start $end $where "window $label"] start end
                if {$start < $previous} {
                    error "$where: window $label starts before the previous window ends"
                }
                set previous $end
                dict lappend schedule windows [list $label $start $end]
            }
            align {
                if {[llength $fields] != 2} {
                    error "$where: 'align' takes a start and an end"
                }
                if {[dict exists $schedule align]} {
                    error "$where: second 'align' line"
                }
                dict set schedule align [span {*}$fields $where "align window"]
            }
            supply {
                if {[llength $fields] != 2} {
                    error "$where: 'supply' takes a vector name and a final value"
                }
                if {[dict exists $schedule supply]} {
                    error "$where: second 'supply' line"
                }
                lassign $fields name final
                set final [number $final $where]
                if {$final <= 0} {
                    error "$where: supply final value must be positive"
                }
                dict set schedule supply [list $name $final]
            }
            default {
                error "$where: unknown keyword '$keyword'"
            }
        }
    }

    foreach keyword {period threshold} {
        if {![dict exists $schedule $keyword]} {
            error "$path: no '$keyword' line"
        }
    }
    if {[dict get $schedule period] <= 0} {
        error "$path: period must be positive"
    }
    return $schedule
}

# EDGES AND PULSES

# The first pulse centred from START up to, not at, END, so that a pulse
# centred on the boundary of two windows is read once.
proc phase::centred {pulses start end} {
    foreach pulse $pulses {
        if {[lindex $pulse 0] >= $start && [lindex $pulse 0] < $end} {
            return $pulse
        }
    }
    return ""
}

proc phase::crossings {times values threshold} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set result {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    set above [expr {$lastValue >= $threshold}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($value >= $threshold) != $above} {
            set above [expr {!$above}]
            set crossing [expr {$lastTime + ($threshold - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
            lappend result [list $crossing [expr {$above ? "rise" : "fall"}]]
        }
        set lastTime $time
        set lastValue $value
    }
    return $result
}

# A fall ahead of the first rise and a rise after the last fall belong to
# pulses cut by the ends of the record, so both are dropped.
proc phase::pulses {crossings} {
    set result {}
    set lastTime -Inf
    set lastKind ""
    foreach crossing $crossings {
        lassign $crossing time kind
        if {$kind ni {rise fall}} {
            error "crossing at $time has unknown kind '$kind'"
        }
        if {$time < $lastTime} {
            error "$kind at $time comes before the $lastKind at $lastTime"
        }
        if {$kind eq $lastKind} {
            error "two ${kind}s in a row at $lastTime and $time"
        }
        if {$kind eq "fall" && $lastKind eq "rise"} {
            if {$time <= $lastTime} {
                error "fall at $time is not after its rise at $lastTime"
            }
            lappend result [list [expr {($lastTime + $time) / 2.0}] [expr {$time - $lastTime}]]
        }
        set lastTime $time
        set lastKind $kind
    }
    return $result
}

proc phase::rises {crossings} {
    set result {}
    foreach crossing $crossings {
        if {[lindex $crossing 1] eq "rise"} {
            lappend result [lindex $crossing 0]
        }
    }
    return $result
}

# The last reference rise at or before the pulse centre. A gap of more than
# one and a quarter periods means a missing reference edge, which the modulo
# in the phase would otherwise hide.
proc phase::reference {rises centre period name} {
    set found ""
    foreach rise $rises {
        if {$rise > $centre} {
            break
        }
        set found $rise
    }
    if {$found eq ""} {
        error "no rising edge of $name before the pulse centred at $centre"
    }
    if {$centre - $found > 1.25 * $period} {
        error "no rising edge of $name within a period before the pulse centred at $centre"
    }
    return $found
}

proc phase::angle {centre reference period} {
    return [wrap360 [expr {360.0 * ($centre - $reference) / $period}]]
}

# MEASUREMENT

proc phase::measure {waves schedule args} {
    set options [dict merge {-ref v(lo_ip) -sig v(out)} $args]
    if {[dict size $options] != 2} {
        error "unknown option in '$args', expected -ref NAME -sig NAME"
    }
    set refName [dict get $options -ref]
    set sigName [dict get $options -sig]
    set period [dict get $schedule period]
    set threshold [dict get $schedule threshold]
    set windows [dict get $schedule windows]
    if {[llength $windows] == 0} {
        error "the schedule has no windows"
    }

    set times [vector $waves time]
    set rises [rises [crossings $times [vector $waves $refName] $threshold]]
    set outPulses [pulses [crossings $times [vector $waves $sigName] $threshold]]

    # ALIGNMENT
    # Windows written to open an eighth of a period before their lo_ip edge
    # move by the settled phase less 90 degrees, so they open 135 degrees
    # before it. A quadrant sweep then stays inside its windows whatever the
    # output delay of the corner and band.
    set shift 0.0
    if {[dict exists $schedule align]} {
        lassign [dict get $schedule align] start end
        set chosen [centred $outPulses $start $end]
        if {$chosen eq ""} {
            error "align: no $sigName pulse centred between $start and $end"
        }
        set centre [lindex $chosen 0]
        set settled [angle $centre [reference $rises $centre $period $refName] $period]
        set shift [expr {($settled - 90.0) / 360.0 * $period}]
    }

    set results {}
    foreach window $windows {
        lassign $window label start end
        set start [expr {$start + $shift}]
        set end [expr {$end + $shift}]
        set chosen [centred $outPulses $start $end]
        if {$chosen eq ""} {
            error "window $label: no $sigName pulse centred between $start and $end"
        }
        lassign $chosen centre width
        if {$width >= $period} {
            error "window $label: $sigName pulse at $centre is $width wide, not less than the period"
        }
        set edge [reference $rises $centre $period $refName]
        lappend results [dict create label $label \
            phase_deg [angle $centre $edge $period] \
            duty_pct [expr {100.0 * $width / $period}] \
            centre $centre width $width]
    }
    return $results
}

# Each step is the phase difference folded into (-180, 180].
proc phase::steps {phases} {
    if {[llength $phases] < 2} {
        error "a step needs at least 2 phases, got [llength $phases]"
    }
    set result {}
    set largest 0.0
    foreach before [lrange $phases 0 end-1] after [lrange $phases 1 end] {
        set step [wrap180 [expr {$after - $before}]]
        lappend result $step
        set largest [expr {max($largest, abs($step))}]
    }
    return [list $result $largest]
}

# SCRIPTS

# Parses ?DIR? and the flags named in FLAGS (each takes a value), with DIR
# taken from SIGNOFF_DIR when absent.
proc phase::arguments {argv flags} {
    set result [dict create]
    set folder ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word in $flags} {
            if {[llength $argv] == 0} {
                error "$word needs a value"
            }
            set argv [lassign $argv value]
            dict set result $word $value
        } elseif {[string match -* $word]} {
            error "unknown option $word"
        } elseif {$folder ne ""} {
            error "more than one folder given ($folder, $word)"
        } else {
            set folder $word
        }
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    dict set result folder $folder
    return $result
}

proc phase::figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

proc phase::distinct_labels {results} {
    set seen {}
    foreach result $results {
        set label [dict get $result label]
        if {$label in $seen} {
            error "window label $label appears twice"
        }
        lappend seen $label
    }
}

# Runs BODY in the caller and turns any error into a message on stderr and exit 1.
proc phase::main {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}
