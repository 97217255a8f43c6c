set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    lappend broken none
}

# Each file runs in its own tclsh and is judged by the summary line of tcltest.
# A file that exits with an error or prints no summary counts as not run.
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {$status != 0 || ![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output -> total filePassed fileSkipped fileFailed]} {
        puts "$name could not be run"
        lappend broken $name
        continue
    }

    # A skipped test did not run, so it counts as failed.
    incr passed $filePassed
    incr failed [expr {$fileSkipped + $fileFailed}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
