# runs every tests/*.test in its own tclsh; a listed miss in tests/misses fails without failing the run
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set misses {}
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

set passed 0
set failed {}
set missed {}
set broken {}
foreach file [lsort [glob -nocomplain tests/*.test]] {
    catch {exec [info nameofexecutable] $file -singleproc 1 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $file
        continue
    }
    if {$skip > 0} {
        lappend broken "$file skipped $skip"
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            lappend failed $name
        }
    }
    if {[llength [regexp -all -inline {==== \S+ FAILED} $output]] != $fail} {
        lappend broken "$file reported $fail failures but named a different number"
    }
}

set stale {}
dict for {name reason} $misses {
    if {$name ni $missed} {
        lappend stale $name
    }
}

puts ""
foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name $stale {
    puts "listed miss that did not fail: $name (remove it from tests/misses)"
}
foreach item $broken {
    puts "broken: $item"
}
foreach name $failed {
    puts "failed: $name"
}
puts "[expr {$passed}] passed, [llength $failed] failed"
exit [expr {[llength $failed] || [llength $broken] || [llength $stale] ? 1 : 0}]
