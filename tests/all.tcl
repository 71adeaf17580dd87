#!/usr/bin/env tclsh
# Run every tcltest file; a failure listed in tests/misses is reported, not counted

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([\w.-]+):([\w.-]+)\s+(.+)$} $line -> file name reason]} {
            dict set misses $file:$name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set known {}
foreach path [lsort [glob -directory $here *.test]] {
    set file [file tail $path]
    set status [catch {exec tclsh $path -tmpdir [file join [pwd] build tests] 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$file: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "$file: $skip skipped, counted as failures"
        incr failed $skip
    }
    incr passed $pass
    set names [lsort -unique [lmap {match name} [regexp -all -inline {==== (\S+) FAILED} $output] {set name}]]
    foreach name $names {
        if {[dict exists $misses $file:$name]} {
            lappend known "$file:$name ([dict get $misses $file:$name])"
        } else {
            incr failed
        }
    }
}

foreach miss $known {
    puts "known miss: $miss"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
