# Shared procedures of the Tcl command benches

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# corner settings from signoff
proc bench::setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set: run this bench through signoff"
    }
    return $::env($key)
}

# trim table
# Each data line is a process name and its VDUM code 0 to 7.
proc bench::read_trim_table {path} {
    if {![file readable $path]} {
        error "trim table $path is missing"
    }
    set channel [open $path r]
    set table [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            close $channel
            error "trim table $path line $number is garbled: $line"
        }
        lassign $line process code
        if {$code < 0 || $code > 7} {
            close $channel
            error "trim table $path line $number has code $code outside 0 to 7"
        }
        if {[dict exists $table $process]} {
            close $channel
            error "trim table $path names $process twice"
        }
        dict set table $process $code
    }
    close $channel
    return $table
}

proc bench::trim_code {process} {
    variable root
    set table [read_trim_table [file join $root trim vdum_trim.txt]]
    if {![dict exists $table $process]} {
        error "trim table has no code for process $process"
    }
    return [dict get $table $process]
}

# VDUM source
# The ladder runs from its own copy of the supply, so its 10 uA never counts as macro current.
# A kit MIM decouples the pin, as a reference pin would be on the chip. The unused taps get a
# small MIM each: an open tap stopped one retention sample with "timestep too small" during
# the power-up ramp.
proc bench::vdum_source {code {supply "\{vdd\}"}} {
    set node vdum
    set taps {}
    set lines [list "vladder vdum_ref 0 $supply"]
    for {set tap 0} {$tap < 8} {incr tap} {
        if {$tap == $code} {
            lappend taps $node
            continue
        }
        lappend taps vdum_tap$tap
        lappend lines "xtap_decap$tap vdum_tap$tap 0 cap_cmim w=2u l=2u"
    }
    lappend lines "xladder vdum_ref 0 [join $taps] vdum_ladder" "xvdum_decap $node 0 cap_cmim w=20u l=20u"
    return [join $lines \n]
}

# deck assembly
proc bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::include_lines {files} {
    variable root
    set lines {}
    foreach file $files {
        set path [file join $root $file]
        if {![file readable $path]} {
            error "$file is missing"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

proc bench::write_spiceinit {folder} {
    set osdi [file join [bench::setting_or_kit] libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    puts $channel "set noprogress"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $osdi $model]
        if {![file readable $path]} {
            close $channel
            error "kit model $path is missing"
        }
        puts $channel "osdi $path"
    }
    close $channel
}

proc bench::setting_or_kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# simulation
# The deck prints "RESULT name value" lines. Any ngspice error, a failed measure
# or a value that is not a number fails the bench.
proc bench::simulate {name files body} {
    set folder [setting DIR]
    write_spiceinit $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel ".include [setting HEADER]"
    puts $channel ".include [setting NETLIST]"
    puts $channel [include_lines $files]
    puts $channel $body
    puts $channel ".end"
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text [read_file $log]
    if {$status} {
        error "ngspice failed on $deck: see $log"
    }
    return [parse_results $text $log]
}

proc bench::parse_results {text {source log}} {
    foreach pattern {
        {(?i)^\s*error}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)\mmeas(ure)?\M.*failed}
        {(?i)^\s*\S+\s*=\s*failed}
        {(?i)no such vector}
    } {
        foreach line [split $text \n] {
            if {[regexp $pattern $line]} {
                error "$source: $line"
            }
        }
    }
    set results [dict create]
    foreach line [split $text \n] {
        if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> key value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$source: result $key is not a number: $value"
        }
        dict set results $key $value
    }
    if {[dict size $results] == 0} {
        error "$source: the deck printed no result"
    }
    return $results
}

proc bench::get {results key} {
    if {![dict exists $results $key]} {
        error "result $key is missing"
    }
    return [dict get $results $key]
}

# SE placement
# A pre-run of the same netlist up to 9 ns after the read that starts at start_ns
# measures the RWL 50% point and the SE pin, then moves SE to 5.0 ns after RWL and
# resets for the full run, keeping the sample's mismatch.
proc bench::place_se {rwl_node se_node start_ns half {largest 1}} {
    set stop [expr {$start_ns + 9.0}]
    return [join [list \
        "alterparam se_offset = 6" \
        "reset" \
        [tran $stop $largest uic] \
        "meas tran pre_rwl when v($rwl_node)=$half rise=1 td=${start_ns}n" \
        "meas tran pre_se when v($se_node)=$half rise=1 td=${start_ns}n" \
        "let se_new = 6 + (pre_rwl + 5e-9 - pre_se) * 1e9" \
        "echo RESULT se_offset_ns \$&se_new" \
        "alterparam se_offset = \$&se_new" \
        "reset"] \n]
}

# corner context of a command bench: supply, half supply and trim code
proc bench::context {} {
    set vdd [setting VDD]
    return [list $vdd [format %.4f [expr {$vdd / 2.0}]] [trim_code [setting PROCESS]]]
}

# files of one name anywhere below a run folder, as the records of a signoff sim run lie
proc bench::find_files {folder name} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[find_files $entry $name]
        } elseif {[file tail $entry] eq $name} {
            lappend found $entry
        }
    }
    return $found
}

# figures for signoff
proc bench::figure {name value} {
    puts "$name = $value"
}

# The transient of every bench, with an explicit largest step so that holds stay cheap
# and edges are still resolved by the tolerances. A bench that powers up from zero
# passes uic.
proc bench::tran {stop {largest 1} {start {}}} {
    return [string trim "tran 0.1n ${stop}n 0 ${largest}n $start"]
}

# Speed settings of the long runs, which follow the header and so take precedence.
# Loosened tolerances and trtol=20 move RBL and RBLD at SE by about 1% (about 10 mV
# in 400 mV). The macro adds a 0.3 ns largest step (macro::tran). Neither is used where
# a current is read at a fixed time: with them the boost bench's ratio moved by 15%.
proc bench::fast_options {} {
    return ".option klu reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 trtol=20 method=gear"
}
