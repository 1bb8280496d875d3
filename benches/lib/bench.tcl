# Shared procedures of the Tcl command benches

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # time of VDUM's settling measure in its pre-runs, past the 15 ns supply ramp, ns
    variable settle_ns 19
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
# VDUM's decoupling is the macro's own, so the pin sees the tap alone, through a 0 V source that
# measures the tap's current. Every tap gets a small MIM: an open tap stopped runs with
# "timestep too small" during the power-up ramp, once an unused tap and once the used one
# behind the 0 V source.
# The ladder is on from the start and every tap starts at its nominal level. VDUM starts at
# vdum_ic, which bench::settle_vdum sets so that VDUM sits at the sample's own settled level
# once the supplies are up, because behind about 30 kOhm the macro's decoupling would take
# several hundred ns to settle.
# plates lists the inner nodes of the MIMs on VDUM, which need the same start. The used tap
# takes VDUM's start through the 0 V source; a start of its own makes the run fail.
# 1 kOhm parts the used tap's MIM from the macro's MIM on VDUM. Joined through the 0 V source
# alone, their 55 mOhm series resistors closed a loop with a femtosecond time constant, which
# stopped the pattern at sf_cold with "timestep too small" at the tap.
proc bench::vdum_source {code {plates {}}} {
    set taps {}
    set lines [list "vladder vdum_ref 0 \{vdd\}" "rvdum_sense vdum_tap$code vdum_sense 1k" "vvdum_sense vdum_sense vdum 0"]
    set starts {}
    for {set tap 0} {$tap < 8} {incr tap} {
        lappend taps vdum_tap$tap
        lappend lines "xtap_decap$tap vdum_tap$tap 0 cap_cmim w=2u l=2u"
        if {$tap != $code} {
            lappend starts "v(vdum_tap$tap)=\{[tap_ratio $tap]*vdd\}"
        }
    }
    lappend lines "xladder vdum_ref 0 [join $taps] vdum_ladder"
    lappend lines ".param vdum_ic=[vdum_start $code]"
    foreach node [concat vdum $plates] {
        lappend starts "v($node)=\{vdum_ic\}"
    }
    lappend lines ".ic [join $starts]"
    return [join $lines \n]
}

# Nominal tap level as a fraction of the ladder's supply, from the resistor lengths of
# benches/vdum_ladder.spice. Every resistor has the same width and sheet, and its contacts
# add 0.12 um of length.
proc bench::tap_ratio {tap} {
    variable root
    if {![string is integer -strict $tap] || $tap < 0 || $tap > 7} {
        error "tap '$tap' is not one of 0 to 7"
    }
    set lengths [dict create]
    foreach line [split [read_file [file join $root benches vdum_ladder.spice]] \n] {
        if {[regexp -nocase {^(XR[B1-7T])\s.*\sl=([0-9.]+)u} $line -> name length]} {
            dict set lengths [string toupper $name] [expr {$length + 0.12}]
        }
    }
    set names {XRB XR1 XR2 XR3 XR4 XR5 XR6 XR7 XRT}
    foreach name $names {
        if {![dict exists $lengths $name]} {
            error "the VDUM ladder has no resistor $name"
        }
    }
    set total [tcl::mathop::+ {*}[dict values $lengths]]
    set below [tcl::mathop::+ {*}[lmap name [lrange $names 0 $tap] {dict get $lengths $name}]]
    return [format %.4f [expr {$below / $total}]]
}

# VDUM's start, from which the pre-runs of bench::settle_vdum begin
proc bench::vdum_start {code} {
    return [format %.4f [expr {[tap_ratio $code] * [setting VDD]}]]
}

# Two pre-runs up to just past the supply ramp find VDUM's start that leaves it at its settled
# level there. At the start the MIM shares charge with the wire loads, and the ramp couples
# into VDUM. Both shifts hardly depend on the start, so VDUM at the end of the pre-run is a
# straight line of its start, and two runs 20 mV apart fix it. The settled level is VDUM plus
# the tap's current times the tap's source resistance, the two ladder halves in parallel and
# the 1 kOhm of bench::vdum_source.
# The benches that place SE take their second run from the SE pre-run (bench::place_se).
proc bench::settle_vdum {code {largest 1}} {
    variable settle_ns
    return [join [list \
        {*}[vdum_first_run $code $largest] \
        "reset" \
        [tran $settle_ns $largest uic] \
        {*}[vdum_solve $code] \
        "reset"] \n]
}

# first pre-run from the nominal start, and the second start for the run that follows
proc bench::vdum_first_run {code largest} {
    variable settle_ns
    set start [vdum_start $code]
    return [list \
        "alterparam vdum_ic = $start" \
        "reset" \
        [tran $settle_ns $largest uic] \
        "meas tran vdum_first find v(vdum) at=${settle_ns}n" \
        "set vdum_first = \"\$&vdum_first\"" \
        "alterparam vdum_ic = [format %.4f [expr {$start + 0.02}]]"]
}

# VDUM's start from the second pre-run, which is the current plot
proc bench::vdum_solve {code} {
    variable settle_ns
    set at ${settle_ns}n
    return [list \
        "meas tran vdum_second find v(vdum) at=$at" \
        "meas tran ladder_top find v(vdum_ref) at=$at" \
        "meas tran ladder_current find i(vladder) at=$at" \
        "meas tran tap_current find i(vvdum_sense) at=$at" \
        "let vdum_source_r = vdum_second * (ladder_top - vdum_second) / (-ladder_current * ladder_top) + 1000" \
        "let vdum_settled = vdum_second + tap_current * vdum_source_r" \
        "let vdum_slope = (vdum_second - \$vdum_first) / 0.02" \
        "let vdum_begin = [vdum_start $code] + (vdum_settled - \$vdum_first) / vdum_slope" \
        "echo RESULT vdum_source_r \$&vdum_source_r" \
        "echo RESULT vdum_settled \$&vdum_settled" \
        "echo RESULT vdum_slope \$&vdum_slope" \
        "alterparam vdum_ic = \$&vdum_begin"]
}

# nodes that the VDUM pre-run and the settling figure read
proc bench::vdum_saves {} {
    return "v(vdum) v(vdum_ref) i(vladder) i(vvdum_sense)"
}

# The macro's VDUM decoupling MIM, as {instance parameters} from the top netlist's line
# "XNAME VDUM VSS cap_cmim ...", so the column benches carry the same one.
proc bench::vdum_decap {{text {}}} {
    variable root
    if {$text eq ""} {
        set text [read_file [file join $root design ascgaincellbuffer.spice]]
    }
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [lindex $words 1]] ne "VDUM" || [string tolower [lindex $words 3]] ne "cap_cmim"} {
            continue
        }
        set parameters [lrange $words 4 end]
        if {[string toupper [lindex $words 2]] ne "VSS" || [llength $parameters] == 0} {
            error "VDUM decoupling line is garbled: $line"
        }
        foreach parameter $parameters {
            if {![regexp {^[a-z]+=[0-9.]+u$} $parameter]} {
                error "VDUM decoupling line is garbled: $line"
            }
        }
        lappend found [list [string tolower [lindex $words 0]] [join $parameters]]
    }
    if {[llength $found] != 1} {
        error "the top netlist has [llength $found] VDUM decoupling MIMs, not one"
    }
    return [lindex $found 0]
}

# VDUM's distance from its settled level at the first read, in mV, from the tap current that
# bench::vdum_current_at measured under the name first_read_tap
proc bench::settle_figure {results} {
    set distance [measure::settle_distance [get $results first_read_tap] [get $results vdum_source_r]]
    figure vdum_distance_mv [format %.3f [expr {1000.0 * abs($distance)}]]
}

# meas lines for the tap's current at time_ns, which with vdum_source_r gives VDUM's distance
# from its settled level (measure::settle_distance)
proc bench::vdum_current_at {name time_ns} {
    return [list \
        "meas tran $name find i(vvdum_sense) at=${time_ns}n" \
        "echo RESULT $name \$&$name"]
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
# resets for the full run, keeping the sample's mismatch. With a trim code, a first
# pre-run of VDUM goes ahead, and this pre-run is VDUM's second (bench::settle_vdum).
proc bench::place_se {rwl_node se_node start_ns half {largest 1} {code {}}} {
    set stop [expr {$start_ns + 9.0}]
    set lines {}
    if {$code ne ""} {
        lappend lines {*}[vdum_first_run $code $largest]
    }
    lappend lines \
        "alterparam se_offset = 6" \
        "reset" \
        [tran $stop $largest uic] \
        "meas tran pre_rwl when v($rwl_node)=$half rise=1 td=${start_ns}n" \
        "meas tran pre_se when v($se_node)=$half rise=1 td=${start_ns}n" \
        "let se_new = 6 + (pre_rwl + 5e-9 - pre_se) * 1e9" \
        "echo RESULT se_offset_ns \$&se_new" \
        "alterparam se_offset = \$&se_new"
    if {$code ne ""} {
        lappend lines {*}[vdum_solve $code]
    }
    lappend lines "reset"
    return [join $lines \n]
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
