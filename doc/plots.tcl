#!/usr/bin/env tclsh
# Usage: tclsh doc/plots.tcl SPEC ARRAY_SPEC SUPPLY_RUNS RUN (see make plots)

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh doc/plots.tcl SPEC ARRAY_SPEC SUPPLY_RUNS RUN"
    exit 2
}
lassign $argv spec array_spec supply_runs run
set out [file join $root doc plots]
set work [file join $root build plots]
file mkdir $out $work
set script doc/plots.tcl

# READING FIGURES
# Every "name = value" line of the logs of one run folder.
proc figures {folder} {
    set logs [glob -nocomplain -directory $folder *.log]
    if {[llength $logs] == 0} {
        error "no log in $folder"
    }
    set result {}
    foreach log [lsort $logs] {
        set channel [open $log]
        foreach line [split [read $channel] \n] {
            if {[regexp {^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$} [string trim $line] -> name value]} {
                if {![string is double -strict $value]} {
                    error "$log: '$value' of $name is not a number"
                }
                dict set result $name $value
            }
        }
        close $channel
    }
    return $result
}

proc figure {values name folder} {
    if {![dict exists $values $name]} {
        error "no $name in $folder"
    }
    return [dict get $values $name]
}

proc write_data {path rows} {
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
}

proc gnuplot {name text} {
    global work out script run
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 640,400 font ',10'"
    puts $channel "set output '[file join $out $name.png]'"
    puts $channel "set label 99 '$run, made by $script' at screen 0.99,0.02 right font ',7'"
    puts $channel "set grid"
    puts $channel "set bmargin 5"
    puts $channel $text
    close $channel
    exec gnuplot $path
}

proc sample_folders {folder corner} {
    set folders [lsort -dictionary [glob -nocomplain -types d -directory $folder ${corner}_sample_*]]
    if {[llength $folders] == 0} {
        error "no mismatch samples at $corner in $folder"
    }
    return $folders
}

# PHASE, STEP AND DUTY OF THE 1.2 GHZ SWEEPS
foreach corner {tt ss ff} {
    set folder [file join $spec sweep_1g2 $corner]
    set values [figures $folder]
    set rows {}
    set first [figure $values phase_deg_0 $folder]
    for {set k 0} {$k < 64} {incr k} {
        set phase [expr {[figure $values phase_deg_$k $folder] - $first}]
        set duty [figure $values duty_pct_$k $folder]
        set step NaN
        if {$k > 0} {
            set step [figure $values step_deg_$k $folder]
        }
        lappend rows "$k $phase $step $duty"
    }
    write_data [file join $work sweep_$corner.dat] $rows
    if {$corner eq "tt"} {
        # DNL and INL against the end-point line, in steps of 90/64 degrees
        set last [lindex [lindex $rows end] 1]
        set lsb [expr {$last/63.0}]
        set linearity {}
        foreach row $rows {
            lassign $row k phase step
            set inl [expr {($phase - $k*$lsb)/$lsb}]
            set dnl NaN
            if {$k > 0} {
                set dnl [expr {$step/$lsb - 1.0}]
            }
            lappend linearity "$k $dnl $inl"
        }
        write_data [file join $work linearity_tt.dat] $linearity
    }
}
gnuplot phase "
set title 'Phase against code, quadrant 0, 1.2 GHz, band 1 (transistors, array extracted)'
set xlabel 'code'
set ylabel 'phase from code 0 (deg)'
set key top left
plot for \[c in 'tt ss ff'\] '$work/sweep_'.c.'.dat' using 1:2 with linespoints pointsize 0.5 title c, \
     x*90.0/64 with lines dashtype 2 lc rgb 'gray40' title 'ideal'
"
gnuplot step "
set title 'Phase step against code, 1.2 GHz, band 1 (transistors, array extracted)'
set xlabel 'code'
set ylabel 'step (deg)'
set yrange \[0:2.2\]
set key bottom left
plot for \[c in 'tt ss ff'\] '$work/sweep_'.c.'.dat' using 1:3 with linespoints pointsize 0.5 title c, \
     1.9 with lines dashtype 2 lc rgb 'red' title 'limit 1.9', \
     90.0/64 with lines dashtype 3 lc rgb 'gray40' title 'nominal'
"
gnuplot linearity "
set title 'DNL and INL, end-point line, tt, 1.2 GHz, band 1 (transistors, array extracted)'
set xlabel 'code'
set ylabel 'LSB (end-point step)'
set key top right
plot '$work/linearity_tt.dat' using 1:2 with linespoints pointsize 0.5 title 'DNL', \
     '' using 1:3 with linespoints pointsize 0.5 title 'INL'
"
gnuplot duty "
set title 'Output duty cycle against code, 1.2 GHz, band 1 (transistors, array extracted)'
set xlabel 'code'
set ylabel 'duty (%)'
set yrange \[44:56\]
set key bottom left
plot for \[c in 'tt ss ff'\] '$work/sweep_'.c.'.dat' using 1:4 with linespoints pointsize 0.5 title c, \
     47 with lines dashtype 2 lc rgb 'red' notitle, 53 with lines dashtype 2 lc rgb 'red' title '50 +- 3 %'
"

# SUPPLY AGAINST BAND
set rows {}
foreach {band ghz} {0 1.0 1 1.2 2 1.58 3 2.0} {
    set folder [file join $supply_runs band$band]
    set values [figures $folder]
    lappend rows "$band $ghz [figure $values idd_ma $folder]"
}
write_data [file join $work supply.dat] $rows
gnuplot supply "
set title 'Supply current against band, code 43, tt, 1.2 V (transistors, array extracted)'
set xlabel 'band'
set ylabel 'supply current (mA)'
set xrange \[-0.5:3.5\]
set yrange \[0:2.5\]
set key bottom right
set xtics ('0, 1.00 GHz' 0, '1, 1.20 GHz' 1, '2, 1.58 GHz' 2, '3, 2.00 GHz' 3)
plot '$work/supply.dat' using 1:3 with linespoints pointsize 1 title 'tt', \
     1.7 with lines dashtype 2 lc rgb 'red' title 'limit 1.7 mA, stated at 1.2 GHz'
"

# HD3 REDUCTION AGAINST THE OFFSET OF THE SECOND HALF
# Two matched square halves: HD3 of the sum goes as |cos(3 phi/2)| / cos(phi/2).
set rows {}
for {set i -200} {$i <= 200} {incr i} {
    set offset [expr {$i/100.0}]
    set phi [expr {(60.0 + $offset)*acos(-1)/180.0}]
    set reduction [expr {20.0*log10(cos($phi/2.0)/abs(cos(1.5*$phi)))}]
    lappend rows "$offset $reduction"
}
write_data [file join $work hd3.dat] $rows
gnuplot hd3 "
set title 'HD3 reduction of two matched halves against their offset from 60 deg (closed form)'
set xlabel 'offset of the second half from 60 deg (deg)'
set ylabel 'HD3 reduction (dB)'
set yrange \[20:60\]
plot '$work/hd3.dat' using 1:2 with lines title 'reduction', \
     30 with lines dashtype 2 lc rgb 'red' title 'limit 30 dB'
"

# MISMATCH SPREAD
set rows {}
set sample 0
foreach folder [sample_folders [file join $array_spec dac_units] tt] {
    incr sample
    set values [figures $folder]
    set mean [figure $values mean_unit_ua $folder]
    for {set j 0} {$j < 64} {incr j} {
        lappend rows "$j [expr {100.0*([figure $values unit_ua_$j $folder]/$mean - 1.0)}] $sample"
    }
}
write_data [file join $work units.dat] $rows
set rows {}
set sample 0
foreach folder [sample_folders [file join $spec model] tt] {
    incr sample
    set values [figures $folder]
    lappend rows "$sample [figure $values max_step_deg $folder]"
}
write_data [file join $work model_steps.dat] $rows
gnuplot units "
set title 'Unit currents against their sample mean, 12 samples, tt (array extracted with wire resistance)'
set xlabel 'unit'
set ylabel 'deviation (%)'
plot '$work/units.dat' using 1:2 with points pointtype 7 pointsize 0.4 title 'unit, every sample'
"
gnuplot step_samples "
set title 'Largest step with unit mismatch, 1.2 GHz, band 1, tt (model)'
set xlabel 'mismatch sample'
set ylabel 'largest step (deg)'
set yrange \[0:2.4\]
set style fill solid 0.5
set boxwidth 0.6
plot '$work/model_steps.dat' using 1:2 with boxes title 'largest step', \
     2.1 with lines dashtype 2 lc rgb 'red' title 'limit 2.1'
"
puts "plots written to $out"
