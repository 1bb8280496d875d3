# Writes the VDUM trim table from the choices of a fresh trim search
# usage: tclsh trim/write_table.tcl RUN_FOLDER TABLE
lassign $argv folder table
if {$folder eq "" || $table eq ""} {
    puts stderr "usage: tclsh trim/write_table.tcl RUN_FOLDER TABLE"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] .. benches lib bench.tcl]

set codes [dict create]
foreach file [bench::find_files $folder trim_choice.txt] {
    set channel [open $file r]
    set line [string trim [read $channel]]
    close $channel
    if {[llength $line] != 3} {
        puts stderr "$file is garbled: $line"
        exit 1
    }
    lassign $line process code margin
    if {[dict exists $codes $process] && [lindex [dict get $codes $process] 0] != $code} {
        puts stderr "process $process has two different choices"
        exit 1
    }
    dict set codes $process [list $code $margin]
}
foreach process {tt ss ff sf fs} {
    if {![dict exists $codes $process]} {
        puts stderr "no trim choice for process $process under $folder"
        exit 1
    }
}

set channel [open $table w]
puts $channel "# VDUM trim table, written by trim/write_table.tcl from a run of trim/trim_search.tcl"
puts $channel "# at 27 C and each process corner's own supply. Each code maximises the worse of"
puts $channel "# the '0' margin and the margin of a '1' read after 20 us of hold with WBL low, less the"
puts $channel "# '1' reserve that trim/trim_search.tcl keeps for the hot droop."
foreach process {tt ss ff sf fs} {
    lassign [dict get $codes $process] code margin
    puts $channel "# $process: worse margin $margin mV"
}
puts $channel "# process code"
foreach process {tt ss ff sf fs} {
    puts $channel "$process [lindex [dict get $codes $process] 0]"
}
close $channel
puts "wrote $table"
