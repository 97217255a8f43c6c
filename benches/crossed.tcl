#!/usr/bin/env tclsh
# Runs benches outside the locked corners: tclsh benches/crossed.tcl BENCH CORNER ?CORNER ...?

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# CROSSED CORNERS
# mos, res and cap sections of the kit, temperature, supply
set corners {
    ss_cold   {ss wcs wcs -40 1.08}
    ff_low    {ff bcs bcs  85 1.08}
    tt_rc_wcs {tt wcs wcs  27 1.20}
    tt_rc_bcs {tt bcs bcs  27 1.20}
    ss_rc_bcs {ss bcs bcs -40 1.08}
    ff_rc_wcs {ff wcs wcs  85 1.32}
}

# BENCHES
# deck and post script, as in the sign-off configuration
set benches {
    dac_units {benches/dac_units.sp {}}
    cmfb      {benches/cmfb.sp {}}
    headroom  {benches/headroom.sp {}}
    supply    {benches/supply.sp {}}
    rotate    {benches/rotate.sp measure/rotate.tcl}
    startup   {benches/startup.sp measure/startup.tcl}
    duty_2g0  {benches/duty_2g0.sp measure/duty.tcl}
    step_hold {benches/step_hold.sp measure/sweep.tcl}
    law_1g2   {benches/law_1g2.sp measure/sweep.tcl}
}

proc header {corner} {
    global models
    lassign $corner mos res cap temp supply
    append text "* crossed corner: mos_$mos, res_$res, cap_$cap, $temp C, $supply V\n"
    append text ".lib $models/cornerMOSlv.lib mos_$mos\n"
    append text ".lib $models/cornerMOShv.lib mos_$mos\n"
    append text ".lib $models/cornerRES.lib res_$res\n"
    append text ".lib $models/cornerCAP.lib cap_$cap\n"
    append text ".lib $models/cornerHBT.lib hbt_typ\n"
    append text ".lib $models/cornerDIO.lib dio_tt\n"
    append text ".control\n"
    foreach model {psp103 psp103_nqs r3_cmc} {
        append text "pre_osdi [file join [file dirname $models] osdi $model.osdi]\n"
    }
    append text ".endc\n"
    append text ".option seed=1 method=gear klu\n"
    append text ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text ".temp $temp\n"
    append text ".param vdd=$supply vdd_load=$supply\n"
    return $text
}

if {[llength $argv] < 2 || ![dict exists $benches [lindex $argv 0]]} {
    puts stderr "usage: tclsh benches/crossed.tcl BENCH CORNER ?CORNER ...? with BENCH one of [dict keys $benches]"
    exit 2
}
set bench [lindex $argv 0]
lassign [dict get $benches $bench] deck post
set status 0
foreach name [lrange $argv 1 end] {
    if {![dict exists $corners $name]} {
        puts stderr "unknown corner $name, expected one of [dict keys $corners]"
        exit 2
    }
    set folder [file join $root build crossed $bench $name]
    file delete -force $folder
    file mkdir $folder

    # DECK
    # The title line stays first. Blocks are included from circuits/, as the sign-off does with its cells.
    set channel [open [file join $root $deck]]
    set lines [split [read $channel] \n]
    close $channel
    set text "[lindex $lines 0]\n[header [dict get $corners $name]]"
    foreach block [lsort [glob -directory [file join $root circuits] distip_*.spice]] {
        append text ".include $block\n"
    }
    foreach line [lrange $lines 1 end] {
        regsub {^\.include (circuits|benches)/} $line ".include $root/\\1/" line
        append text $line\n
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel

    # RUN
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp" >$log 2>@1}] || [regexp -line {^Error|[Ee]rror:} [read [set channel [open $log]]][close $channel]]} {
        puts "$bench $name: ngspice failed, see $log"
        set status 1
        continue
    }
    set figures [join [regexp -all -inline -line {^[A-Za-z_0-9]+ = \S+$} [read [set channel [open $log]]][close $channel]] \n]
    if {$post ne ""} {
        if {[catch {exec [info nameofexecutable] [file join $root $post] $folder} output]} {
            puts "$bench $name: $post failed: $output"
            set status 1
            continue
        }
        append figures \n$output
    }
    puts "$bench $name:\n$figures"
}
exit $status
