set line_wire 5f
set stack_penalty 0.35
set output_wire 2f
set netlist {}

proc emit {text} {
    lappend ::netlist $text
}

# NETWORKS
# A network is a net, a constant 0 or 1, or a list {series ...} or {parallel ...}.
# Constants are folded away, so a constant line leaves no transistor behind.

proc simplify {network} {
    if {[llength $network] == 1} {
        return $network
    }
    set kind [lindex $network 0]
    set dominant [expr {$kind eq "series" ? 0 : 1}]
    set terms {}
    foreach term [lrange $network 1 end] {
        set term [simplify $term]
        if {$term eq $dominant} {
            return $dominant
        }
        if {$term eq (1 - $dominant)} {
            continue
        }
        if {[lindex $term 0] eq $kind} {
            lappend terms {*}[lrange $term 1 end]
        } else {
            lappend terms $term
        }
    }
    switch [llength $terms] {
        0 {return [expr {1 - $dominant}]}
        1 {return [lindex $terms 0]}
    }
    return [list $kind {*}$terms]
}

proc dual {network} {
    switch -- [lindex $network 0] {
        series {set kind parallel}
        parallel {set kind series}
        default {return $network}
    }
    set terms {}
    foreach term [lrange $network 1 end] {
        lappend terms [dual $term]
    }
    return [list $kind {*}$terms]
}

# devices on the longest conducting path
proc length {network} {
    switch -- [lindex $network 0] {
        series {
            set total 0
            foreach term [lrange $network 1 end] {
                incr total [length $term]
            }
            return $total
        }
        parallel {
            set longest 0
            foreach term [lrange $network 1 end] {
                set longest [expr {max($longest, [length $term])}]
            }
            return $longest
        }
        default {return 1}
    }
}

# resistance of the network with every device on, in units of one device of
# the base width after the widening below. A stack of n devices is slower
# than one device of 1/n the width, by stack_penalty for each extra device.
proc resistance {network} {
    switch -- [lindex $network 0] {
        series {
            set total 0.0
            set length [length $network]
            foreach term [lrange $network 1 end] {
                set total [expr {$total + [resistance $term] * [length $term] / double($length)}]
            }
            return [expr {$total * (1.0 + $::stack_penalty * ($length - 1))}]
        }
        parallel {
            set conductance 0.0
            foreach term [lrange $network 1 end] {
                set conductance [expr {$conductance + 1.0 / [resistance $term]}]
            }
            return [expr {1.0 / $conductance}]
        }
        default {return 1.0}
    }
}

# pull-down network that conducts when the bits (msb first) exceed value
proc greater {bits value} {
    if {![llength $bits]} {
        return 0
    }
    set weight [expr {1 << ([llength $bits] - 1)}]
    set rest [greater [lrange $bits 1 end] [expr {$value % $weight}]]
    if {$value >= $weight} {
        return [simplify [list series [lindex $bits 0] $rest]]
    }
    return [simplify [list parallel [lindex $bits 0] $rest]]
}

# DEVICES

proc mos {type drain gate source name width rail} {
    set area [format %.4g [expr {$width * 0.34}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.34)}]]
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set device x${name}_$type[incr ::devices($name,$type)]
    emit "$device $drain $gate $source $rail $model w=[format %.3g $width]u l=0.13u\
        as=${area}p ad=${area}p ps=${perimeter}u pd=${perimeter}u"
}

# Each device is widened by the length of the longest path through it, so
# every path of the gate pulls as hard as one device of the base width.
proc build {network type drain source name width rail {outer 0}} {
    switch -- [lindex $network 0] {
        series {
            set terms [lrange $network 1 end]
            set total [length $network]
            foreach term $terms {
                set others [expr {$outer + $total - [length $term]}]
                if {$term eq [lindex $terms end]} {
                    set node $source
                } else {
                    set node ${name}_$type[incr ::nodes($name,$type)]
                }
                build $term $type $drain $node $name $width $rail $others
                set drain $node
            }
        }
        parallel {
            foreach term [lrange $network 1 end] {
                build $term $type $drain $source $name $width $rail $outer
            }
        }
        default {
            mos $type $drain $network $source $name [expr {$width * ($outer + 1)}] $rail
        }
    }
}

# static CMOS gate, output low while the pull-down network conducts
proc gate {output network size {supply vdd} {rise single}} {
    lassign $size nmos_width pmos_width
    set network [simplify $network]
    build $network n $output vss $output $nmos_width vss
    if {$rise eq "all"} {
        set pmos_width [expr {$pmos_width * [resistance [dual $network]]}]
    }
    build [dual $network] p $output $supply $output $pmos_width $supply
}

# SUBCIRCUIT

proc ports {prefix count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

emit "* Generated by circuits/gen_decoder.tcl, do not edit by hand."
emit ".subckt distip_decoder vdd vss vsteer [ports code 6]"
foreach name {sa sb} {
    for {set first 0} {$first < 64} {incr first 8} {
        emit "+ [lrange [ports $name 64] $first [expr {$first + 7}]]"
    }
}
emit "* The supply ports come first. ngspice 45 replaces a node past the 100th of an"
emit "* instance by the deck parameter of the same name, and every bench defines vdd."

# Unit j = 8R + C is on bus A when R < code\[5:3\], or when R = code\[5:3\] and
# C < code\[2:0\]. With the thermometer lines row_R = (R < code\[5:3\]) and
# column_C = (C < code\[2:0\]) that is row_R + row_(R-1).column_C, because
# row_(R-1) and not row_R means R = code\[5:3\]. Rows and columns then use the
# same line gates, and the unit gate needs no one-hot line.

emit "\n* CODE PINS"
foreach bit {0 1 2 3 4 5} {
    emit "xwcode$bit code$bit vss cparasitic c=$line_wire"
}

# Line k is high when k < value: a gate on the code pins pulls line_n low,
# and an inverter sized for the line restores it.
proc thermometer {prefix bits gate_size size wire rise} {
    for {set line 0} {$line < 7} {incr line} {
        gate ${prefix}_n$line [greater $bits $line] $gate_size vdd $rise
        gate $prefix$line ${prefix}_n$line $size
        emit "xw$prefix$line $prefix$line vss cparasitic c=$wire"
    }
}

# late copy of a row line, two inverters behind it
proc late {prefix size wire} {
    for {set line 0} {$line < 7} {incr line} {
        gate ${prefix}_b$line $prefix$line {0.4 0.8}
        gate ${prefix}_late$line ${prefix}_b$line $size
        emit "xw${prefix}_late$line ${prefix}_late$line vss cparasitic c=$wire"
    }
}

emit "\n* ROW LINES"
emit "* row_R high when R < code\[5:3\]. At a row boundary of a rising sweep one row"
emit "* line rises while every column line falls. Row R takes row_R early, before the"
emit "* column lines fall, and row R+1 takes row_late_R, after they have fallen, so"
emit "* neither row half switches. A shared line left the sb of the row above dipping"
emit "* by up to 0.6 V, which moved the boundary codes of a sweep by up to 0.9 degrees."
thermometer row {code5 code4 code3} {1.4 1.2} {2.4 6.0} $line_wire single
late row {2.4 4.8} $line_wire

emit "\n* COLUMN LINES"
emit "* column_C high when C < code\[2:0\]. The gate PMOS are sized for all three"
emit "* inputs falling at once, and the line falls 40 ps after the early row line rises."
thermometer column {code2 code1 code0} {2.5 1.8} {3.0 9.6} $line_wire all

emit "\n* UNITS"
emit "* sb is the unit gate and sa its inverter, both on vsteer. The lines swing to"
emit "* vdd, which holds the PMOS off for any vsteer from 0.7 V to vdd. At 0.75 V a"
emit "* unit still moves onto bus A as fast as at vdd, but leaves it up to 300 ps later."
set unit_size {0.8 1.6}
set inverter_size {0.8 2.0}
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set index [expr {8 * $row + $column}]
        set this [expr {$row < 7 ? "row$row" : 0}]
        set below [expr {$row > 0 ? "row_late[expr {$row - 1}]" : 1}]
        set across [expr {$column < 7 ? "column$column" : 0}]
        set on [simplify [list parallel $this [list series $below $across]]]
        if {$on eq 0} {
            emit "* unit 63 is never on bus A, tie cells"
            mos n sa$index vsteer vss sa$index 0.5 vss
            mos p sb$index vss vsteer sb$index 0.5 vsteer
            continue
        }
        gate sb$index $on $unit_size vsteer
        gate sa$index sb$index $inverter_size vsteer
        emit "xwsa$index sa$index vss cparasitic c=$output_wire"
        emit "xwsb$index sb$index vss cparasitic c=$output_wire"
    }
}

emit ".ends distip_decoder"

set path [file join [file dirname [info script]] distip_decoder.spice]
if {$argc > 0} {
    set path [lindex $argv 0]
}
set file [open $path w]
puts $file [join $netlist \n]
close $file
