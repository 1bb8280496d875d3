# Prints a Markdown table of the kit's smallest SRAM macros by Liberty corner: area, read access, clock energy and leakage

proc fail {message} { puts stderr "sram_comparison: $message"; exit 1 }

if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_sram]
set macros {RM_IHPSG13_2P_64x22_c2 RM_IHPSG13_1P_256x8_c3_bm_bist RM_IHPSG13_2P_64x32_c2}
if {$argc > 0} { set macros $argv }
set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m55C}

# The slew index differs by corner, so the delay is interpolated in slew.
# The load must be a point of every table. It is the 10 fF that our benches put on Q.
set slew 0.1
set load 0.0100

proc slurp {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    try { return [read $channel] } finally { close $channel }
}

# Liberty parser
proc parse {path} {
    global tokens at
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t\r]*\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set at 0
    set top [parse_group 0 $path]
    if {[llength $top] != 1 || [lindex $top 0 1] ne "library"} { fail "$path: no single library group" }
    return [lindex $top 0]
}

# The kit leaves out the semicolon after some `when` lines, so it is optional here.
proc parse_group {depth path} {
    global tokens at
    set children {}
    while {$at < [llength $tokens]} {
        set name [lindex $tokens $at]
        if {$name eq "\}" && $depth == 0} { fail "$path: stray closing brace at token $at" }
        if {$name eq "\}"} { incr at; return $children }
        set next [lindex $tokens [incr at]]
        if {$next eq ":"} {
            set value [lindex $tokens [incr at]]
            if {$value eq "" || [string match {[{}();:,]} $value]} { fail "$path: no value for $name at token $at" }
            lappend children [list attr $name [string trim $value \"]]
            incr at
        } elseif {$next eq "("} {
            set arguments {}
            while {[set token [lindex $tokens [incr at]]] ne ")"} {
                if {$at >= [llength $tokens]} { fail "$path: unclosed ( after $name" }
                if {$token ne ","} { lappend arguments [string trim $token \"] }
            }
            if {[lindex $tokens [incr at]] eq "\{"} {
                incr at
                lappend children [list group $name $arguments [parse_group [expr {$depth + 1}] $path]]
            } else {
                lappend children [list attr $name $arguments]
            }
        } else {
            fail "$path: cannot parse '$name $next' at token $at"
        }
        if {[lindex $tokens $at] eq ";"} { incr at }
    }
    if {$depth > 0} { fail "$path: file ends inside a group" }
    return $children
}

# Tree access
proc label {node} { return "[lindex $node 1]([lindex $node 2 0])" }

proc find {node type {name *}} {
    lmap child [lindex $node 3] {
        if {[lindex $child 0] ne "group" || [lindex $child 1] ne $type || ($name ne "*" && [lindex $child 2 0] ne $name)} continue
        set child
    }
}

proc one {node type {name *}} {
    set found [find $node $type $name]
    if {[llength $found] != 1} { fail "[label $node] holds [llength $found] $type groups named $name, not one" }
    return [lindex $found 0]
}

proc attr {node name args} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "attr" && [lindex $child 1] eq $name} { return [lindex $child 2] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    fail "no $name in [label $node]"
}

proc number {value what} {
    if {![string is double -strict $value]} { fail "$what is '$value', not a number" }
    return $value
}

proc numbers {text what} { lmap value [split [join $text ,] ,] {number [string trim $value] $what} }

# Delay at the stated load, linear in slew between index points
proc lookup {library table} {
    global slew load
    set template [one $library lu_table_template [lindex $table 2 0]]
    if {[attr $template variable_1] ne "input_net_transition" || [attr $template variable_2] ne "total_output_net_capacitance"} {
        fail "[label $template] is not indexed by input slew and output load"
    }
    set slews [numbers [attr $table index_1] "[label $table] index_1"]
    set column [lsearch -exact -real [numbers [attr $table index_2] "[label $table] index_2"] $load]
    if {$column < 0} { fail "$load pF is not a load point of [label $table]" }
    set delays [lmap row [attr $table values] {lindex [numbers $row "[label $table] values"] $column}]
    if {[llength $delays] != [llength $slews] || "" in $delays} { fail "[label $table] values do not match its index" }
    for {set row 1} {$row < [llength $slews]} {incr row} {
        lassign [lrange $slews $row-1 $row] low high
        if {$slew < $low || $slew > $high} continue
        lassign [lrange $delays $row-1 $row] first second
        return [expr {$first + ($second - $first) * ($slew - $low) / ($high - $low)}]
    }
    fail "$slew ns is outside the slew index of [label $table] ($slews)"
}

# Clock energy of one access, both edges
proc clock_energy {clock condition} {
    foreach power [find $clock internal_power] {
        if {[string map {" " ""} [attr $power when ""]] ne $condition} continue
        set energy 0.0
        foreach table [concat [find $power rise_power] [find $power fall_power]] {
            if {[lindex $table 2 0] ne "scalar"} { fail "[label $clock] [label $table] for $condition is not scalar" }
            set energy [expr {$energy + [number [lindex [attr $table values] 0] "[label $clock] [lindex $table 1] for $condition"]}]
        }
        return $energy
    }
    fail "[label $clock] has no internal_power when $condition"
}

# Rows are held back, so a failure leaves no partial table.
set rows {}
foreach macro $macros {
    set lef [slurp [file join $kit lef $macro.lef]]
    if {![regexp -indices "MACRO\\s+$macro\\s" $lef begin] || ![regexp -indices "END\\s+$macro\\s" $lef end]} { fail "no MACRO $macro in its LEF" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $lef [lindex $begin 0] [lindex $end 0]] -> macro_width macro_height]} { fail "no SIZE in LEF macro $macro" }
    set area [expr {$macro_width * $macro_height}]

    foreach corner $corners {
        set library [parse [file join $kit lib ${macro}_$corner.lib]]
        foreach {key unit} {time_unit 1ns leakage_power_unit 1nw voltage_unit 1v capacitive_load_unit {1 pf}} {
            if {[string tolower [attr $library $key]] ne $unit} { fail "[label $library] has $key [attr $library $key], not $unit" }
        }
        set conditions [one $library operating_conditions]
        set pvt [join [lmap key {process voltage temperature} {number [attr $conditions $key] $key}] ", "]

        set cell [one $library cell $macro]
        set memory [one $cell memory]
        set words [expr {1 << [number [attr $memory address_width] address_width]}]
        set word_width [number [attr $memory word_width] word_width]
        set bits [expr {$words * $word_width}]
        if {abs([number [attr $cell area] area] - $area) > 0.01} { fail "$macro: Liberty area [attr $cell area] is not the LEF's $area" }

        # Port A only, which both port types have
        set clock [one $cell pin A_CLK]
        set read [clock_energy $clock "A_MEN&!A_WEN&A_REN"]
        set write [clock_energy $clock "A_MEN&A_WEN&!A_REN"]

        set access {}
        foreach output [concat [find $cell bus] [find $cell pin]] {
            if {[attr $output direction ""] ne "output"} continue
            foreach timing [concat [find $output timing] {*}[lmap pin [find $output pin] {find $pin timing}]] {
                if {[attr $timing related_pin ""] ne "A_CLK" || [attr $timing timing_type ""] ne "rising_edge"} continue
                lappend access [lookup $library [one $timing cell_rise]] [lookup $library [one $timing cell_fall]]
            }
        }
        if {![llength $access]} { fail "$macro: no rising_edge arc from A_CLK to an output" }

        set leakage [number [attr $cell cell_leakage_power] "cell_leakage_power of $macro"]

        lappend rows [format "| %s | %d x %d | %s | %s | %.1f | %.2f | %.3f | %.2f | %.0f | %.2f | %.0f | %.4f | %.4f |" \
            $macro $words $word_width $corner $pvt $area [expr {$area / $bits}] [tcl::mathfunc::max {*}$access] \
            $read [expr {1000.0 * $read / $word_width}] $write [expr {1000.0 * $write / $word_width}] \
            [expr {$leakage / 1000.0}] [expr {$leakage / $bits}]]
    }
}

puts "| macro | words x bits | corner | process, V, T | area um2 | area per bit um2 | access ns | read pJ | read fJ per bit | write pJ | write fJ per bit | leakage uW | leakage per bit nW |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
puts [join $rows \n]
puts ""
puts "Access is the later of cell_rise and cell_fall from A_CLK to the port A outputs, at $slew ns clock slew and $load pF load."
puts "Energy is the internal_power of A_CLK in a read or a write of port A (pF x V^2, so pJ), and per bit of the word."
