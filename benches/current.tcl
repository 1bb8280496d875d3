# Supply current of the macro in continuous read-writeback at 50 MHz, total and per block
set here [file dirname [file normalize [info script]]]
foreach library {bench measure sequence macro} {
    source [file join $here lib $library.tcl]
}

namespace eval current {
    variable top ascgaincellbuffer
    variable split ascgaincellbuffer_split
}

# Blocks on VDD, as {figures pins instances}. The WWL drivers' VWH pin stays on VWH. The
# columns take two pins, one for their sense amplifiers and one for their write drivers
# (current::split_column).
proc current::blocks {rows} {
    foreach prefix {XRD XWD XCOL} {
        set instances($prefix) {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend instances($prefix) $prefix$row
        }
    }
    return [list \
        [list control_ua VDD_CONTROL XCTL] \
        [list rwl_drivers_ua VDD_RWL $instances(XRD)] \
        [list rwld_driver_ua VDD_RWLD XRDD] \
        [list wwl_drivers_vdd_ua VDD_WWL $instances(XWD)] \
        [list {sense_amplifiers_ua write_drivers_ua} {VDD_SA VDD_WD} $instances(XCOL)]]
}

# The columns' instances in a split top take the split column.
proc current::split_instances {text name} {
    set count [regsub -all -line -nocase {(\sVDD_SA VDD_WD VSS\s+)column\s*$} $text "\\1$name" text]
    if {$count == 0} {
        error "the split top has no column instance on VDD_SA and VDD_WD"
    }
    return $text
}

# Top subcircuit with one VDD pin per block
# TEXT is the top's netlist file, BLOCKS a list of {pin instances}. The subcircuit TOP
# becomes NAME, with its VDD port replaced by the block pins in the order of BLOCKS and
# each instance's VDD by its block's pin; nothing else changes. A + line belongs to the
# element above it. Anything unexpected is an error, so that no current goes uncounted:
# an element in no block that uses VDD, a block instance that is missing, repeated or
# without VDD, or a VDD port that is not there exactly once.
proc current::split_supply {text name blocks top} {
    set owners [dict create]
    set pins {}
    foreach block $blocks {
        lassign $block pin instances
        lappend pins $pin
        foreach instance $instances {
            dict set owners [string tolower $instance] $pin
        }
    }
    set vdd {(^|\s)VDD(?=\s|$)}
    set found [dict create]
    set ports 0
    set state outside
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        set first [string index $trimmed 0]

        # outside the top, unchanged
        if {$state ne "inside"} {
            if {$state eq "outside" && [regexp -nocase "^\\s*\\.subckt\\s+${top}(\\s|\$)" $line]} {
                regsub -nocase "^(\\s*\\.subckt\\s+)$top" $line "\\1$name" line
                incr ports [regsub -all -nocase $vdd $line "\\1[join $pins]" line]
                set state inside
                set owner .subckt
            }
            lappend lines $line
            continue
        }

        # comments, blank lines and the end
        if {$trimmed eq "" || $first eq "*"} {
            lappend lines $line
            continue
        }
        if {[regexp -nocase {^\.ends(\s|$)} $trimmed]} {
            regsub -nocase "^(\\s*\\.ends\\s+)${top}(\\s|\$)" $line "\\1$name\\2" line
            set state after
            lappend lines $line
            continue
        }

        # element lines and their continuations
        if {$first ne "+"} {
            set owner [string tolower [lindex [regexp -inline {\S+} $trimmed] 0]]
            if {$first ne "."} {
                if {[dict exists $found $owner]} {
                    error "$top has $owner twice"
                }
                dict set found $owner 0
            }
        }
        if {$owner eq ".subckt"} {
            incr ports [regsub -all -nocase $vdd $line "\\1[join $pins]" line]
        } elseif {[regexp -nocase $vdd $line]} {
            if {[string index $owner 0] eq "."} {
                error "$top uses VDD in a $owner card: $trimmed"
            }
            if {![dict exists $owners $owner]} {
                error "$top instance $owner uses VDD and belongs to no block: $trimmed"
            }
            dict incr found $owner [regsub -all -nocase $vdd $line "\\1[dict get $owners $owner]" line]
        }
        lappend lines $line
    }

    # checks
    if {$state eq "outside"} {
        error "the netlist has no subcircuit $top"
    }
    if {$state eq "inside"} {
        error "subcircuit $top has no .ends"
    }
    if {$ports != 1} {
        error "subcircuit $top has $ports VDD ports, not one"
    }
    foreach block $blocks {
        lassign $block pin instances
        foreach instance $instances {
            set key [string tolower $instance]
            if {![dict exists $found $key]} {
                error "$top has no $instance for $pin"
            }
            if {[dict get $found $key] == 0} {
                error "$top instance $instance has no VDD pin"
            }
        }
    }
    return [join $lines \n]
}

# Bench netlist on the split top
# The macro instance xtop moves to NAME with its vdd pin replaced by NODES, and each node
# gets a source of its own name with the waveform of the vdd source, so a node must begin
# with v. Use separate sources, not 0 V sources in series with vdd: those stopped the
# power-up ramp with "timestep too small" at an unused VDUM ladder tap. The vdd source
# stays for anything else of the bench on that node.
# Column subcircuit with VDD split between the sense amplifier and the write driver
# TEXT holds the subcircuit column, either the schematic (instances XS and XW of the
# two blocks) or the extracted netlist, which is flat and keeps the schematic's names for
# the blocks' inner nets (xs_... and xw_..., and WBL for the write driver). Returns the
# subcircuit NAME with VDD replaced by the ports VDD_SA VDD_WD and every element on VDD
# moved to its block's port. A device on VDD belongs to the block of its other nets. A
# capacitor from VDD to a net of neither block (another supply, a port) goes to VDD_SA:
# the benches read charge over whole cycles, over which such a net returns to its level.
# A device of both blocks or of neither, or a column without VDD as a port, is an error.
proc current::split_column {text name} {
    set body {}
    set inside 0
    set header {}
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.subckt\s+column(\s|$)} $line]} {
                set inside 1
                set header $line
            }
            continue
        }
        if {[regexp -nocase {^\s*\+} $line] && [llength $body] == 0} {
            append header " [string trimleft [string trim $line] +]"
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 2
            break
        }
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $body] == 0} {
                error "column: a continuation line before any element"
            }
            lset body end "[lindex $body end] [string range $trimmed 1 end]"
            continue
        }
        lappend body $trimmed
    }
    if {$inside != 2} {
        error "the netlist has no complete subcircuit column"
    }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    set at [lsearch -all -exact -nocase $ports VDD]
    if {[llength $at] != 1} {
        error "column has [llength $at] VDD ports, not one"
    }
    set ports [lreplace $ports $at $at VDD_SA VDD_WD]

    set lines [list ".subckt $name [join $ports]"]
    foreach element $body {
        set words [regexp -all -inline {\S+} $element]
        set nodes {}
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "x"} {
            set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            set nodes [lrange $plain 0 end-1]
            set model [string tolower [lindex $plain end]]
        } elseif {$kind in {c r}} {
            set nodes [lrange $words 1 2]
            set model $kind
        } else {
            error "column: unknown element '$element'"
        }
        if {[lsearch -exact -nocase $nodes VDD] < 0} {
            lappend lines $element
            continue
        }
        set owners {}
        if {$model eq "gc_sense_amp"} {
            lappend owners VDD_SA
        } elseif {$model eq "write_driver"} {
            lappend owners VDD_WD
        } else {
            foreach node $nodes {
                set node [string tolower $node]
                if {[string match xs_* $node] || [string match xs.* $node]} {
                    lappend owners VDD_SA
                } elseif {[string match xw_* $node] || [string match xw.* $node] || $node eq "wbl"} {
                    lappend owners VDD_WD
                }
            }
        }
        set owners [lsort -unique $owners]
        set supplies_only 1
        foreach node $nodes {
            if {[string tolower $node] ni {vdd vss}} {
                set supplies_only 0
            }
        }
        if {[llength $owners] == 0 && ($model eq "c" || $supplies_only)} {
            set owners VDD_SA
        }
        if {[llength $owners] != 1} {
            error "column: [llength $owners] blocks own the VDD element '$element'"
        }
        set index 0
        foreach word $words {
            if {$index > 0 && [string equal -nocase $word VDD] && ($kind ne "x" || [string first = $word] < 0)} {
                lset words $index $owners
            }
            incr index
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc current::split_bench {netlist name nodes top} {
    set sources {}
    set instances {}
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*vdd\s+vdd\s+0\s+(.*\S)\s*$} $line -> waveform]} {
            lappend sources $waveform
        }
        if {[regexp -nocase {^\s*xtop\s} $line]} {
            lappend instances $line
        }
    }
    if {[llength $sources] != 1} {
        error "the bench netlist has [llength $sources] sources 'vdd vdd 0', not one"
    }
    if {[llength $instances] != 1} {
        error "the bench netlist has [llength $instances] xtop instances, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $instances 0]]
    if {![string equal -nocase [lindex $words end] $top]} {
        error "xtop is not an instance of $top: [lindex $instances 0]"
    }
    set at [lsearch -all -exact -nocase $words vdd]
    if {[llength $at] != 1} {
        error "xtop has [llength $at] vdd pins, not one: [lindex $instances 0]"
    }
    foreach node $nodes {
        if {![string match -nocase v* $node]} {
            error "supply node $node does not begin with v, so it cannot name its source"
        }
    }
    set words [lreplace $words $at $at {*}$nodes]
    lset words end $name

    set lines {}
    foreach line [split $netlist \n] {
        if {$line eq [lindex $instances 0]} {
            lappend lines [join $words]
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\s*vdd\s+vdd\s+0\s} $line]} {
            foreach node $nodes {
                lappend lines "$node $node 0 [lindex $sources 0]"
            }
        }
    }
    return [join $lines \n]
}

# bench, unless sourced by the tests
if {[info script] ne $::argv0} {
    return
}

lassign [bench::context] vdd half code

# checkerboard in four rows, then eight reads with writeback
set operations {idle idle {read 0}}
foreach row {0 1 2 3} {
    lappend operations [list write $row [expr {$row % 2 ? 0xAAAA : 0x5555}]]
}
set first_read [llength $operations]
foreach row {0 1 2 3 0 1 2 3} { lappend operations [list read $row] }
set from [sequence::edge_time $first_read]
set to [sequence::edge_time [llength $operations]]

# Standby: no rising edge follows the last cycle, so CLK stays low. 20 ns after that edge
# would have come, every window has closed, and the mean current of the next 40 ns is the
# macro's standby current.
set standby_from [expr {$to + 20.0}]
set standby_to [expr {$to + 60.0}]
set stop [expr {$standby_to + 1.0}]

# split top in the run folder
set blocks [current::blocks $macro::rows]
set pins {}
set nodes {}
set figures {}
foreach block $blocks {
    lassign $block names pin instances
    lappend pins [list $pin $instances]
    foreach word $pin figure $names {
        lappend nodes [string tolower $word]
        lappend figures $figure
    }
}
set product [bench::read_file [file join $bench::root design $current::top.spice]]
set split_file [file join [bench::setting DIR] $current::split.spice]
set split_top [current::split_supply $product $current::split $pins $current::top]
set split_top [current::split_instances $split_top column_split]
set channel [open $split_file w]
puts $channel "* $current::top with one VDD pin per block, written by benches/current.tcl"
puts $channel $split_top
puts $channel [current::split_column [bench::read_file [bench::setting NETLIST]] column_split]
close $channel

# deck
set supplies [concat $nodes vwh]
set checks [macro::expected_reads $operations]
set saves {}
set measures {}
foreach supply $supplies {
    lappend saves i($supply)
    lappend measures "meas tran charge_$supply integ i($supply) from=${from}n to=${to}n" "echo RESULT charge_$supply \$&charge_$supply"
    lappend measures "meas tran standby_$supply avg i($supply) from=${standby_from}n to=${standby_to}n" "echo RESULT standby_$supply \$&standby_$supply"
}
set body [join [list \
    ".param se_offset=6" \
    [macro::options] \
    [current::split_bench [macro::netlist $operations $code] $current::split $nodes $current::top] \
    [macro::save_lines $saves] \
    ".control" \
    [macro::place_se 2 0 $half $code] \
    [macro::tran $stop] \
    {*}$measures \
    {*}[bench::vdum_current_at first_read_tap [sequence::edge_time 2]] \
    [macro::strobe_measures $checks] \
    ".endc"] \n]

set results [bench::simulate current [list \
    $split_file \
    design/control.spice \
    benches/vdum_ladder.spice] $body]

# figures
# Source currents are negative when they deliver, so the drawn charge is -integral.
set seconds [expr {($to - $from) * 1e-9}]
set currents [dict create]
foreach supply $supplies {
    dict set currents $supply [expr {-1e6 * [bench::get $results charge_$supply] / $seconds}]
}
set vdd_ua 0.0
foreach node $nodes {
    set vdd_ua [expr {$vdd_ua + [dict get $currents $node]}]
}
set vwh_ua [dict get $currents vwh]
set samples {}
foreach check $checks {
    lassign $check cycle bit expected
    if {$cycle >= $first_read} {
        lappend samples [list [bench::get $results q${cycle}_$bit] $expected]
    }
}
bench::figure total_ua [format %.2f [expr {$vdd_ua + $vwh_ua}]]
bench::figure vdd_ua [format %.2f $vdd_ua]
foreach figure $figures node $nodes {
    bench::figure $figure [format %.2f [dict get $currents $node]]
}
bench::figure columns_ua [format %.2f [expr {[dict get $currents vdd_sa] + [dict get $currents vdd_wd]}]]
bench::figure vwh_ua [format %.2f $vwh_ua]
set standby 0.0
foreach supply $supplies {
    set standby [expr {$standby - 1e6 * [bench::get $results standby_$supply]}]
}
bench::figure standby_ua [format %.3f $standby]
bench::figure standby_vwh_ua [format %.3f [expr {-1e6 * [bench::get $results standby_vwh]}]]
bench::figure reads_correct [measure::count_correct $samples $vdd]
bench::figure reads_checked [llength $samples]
bench::settle_figure $results
