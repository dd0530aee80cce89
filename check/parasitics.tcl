# tclsh check/parasitics.tcl CONFIG CELL...
# every CELL must be a [[cell]] of CONFIG with parasitics = "rc"
proc fail {message} {
    puts stderr "parasitics: $message"
    exit 1
}

lassign $argv config
set wanted [lrange $argv 1 end]
if {$config eq "" || [llength $wanted] == 0} {
    fail "usage: tclsh check/parasitics.tcl CONFIG CELL..."
}
if {[catch {open $config} channel]} {
    fail "cannot read $config"
}
set lines [split [read $channel] \n]
close $channel

# cells of the configuration
set cells {}
set current ""
set number 0
foreach line $lines {
    incr number
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line eq ""} {
        continue
    }
    if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
        set current [expr {$line eq {[[cell]]} ? "new" : ""}]
        continue
    }
    if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
        fail "$config:$number: cannot read '$line'"
    }
    if {$current eq ""} {
        continue
    }
    if {![regexp {^"([^"]*)"$} $value -> text]} {
        set text $value
    }
    if {$key eq "name"} {
        if {[dict exists $cells $text]} {
            fail "$config:$number: cell $text is listed twice"
        }
        set current $text
        dict set cells $current {}
    } elseif {$current eq "new"} {
        fail "$config:$number: key $key comes before the cell's name"
    } else {
        dict set cells $current $key $text
    }
}

set failed 0
foreach cell $wanted {
    if {![dict exists $cells $cell]} {
        puts stderr "parasitics: $cell is not a cell of $config"
        set failed 1
    } elseif {![dict exists $cells $cell parasitics]} {
        puts stderr "parasitics: $cell has no parasitics key, which means capacitance only"
        set failed 1
    } elseif {[dict get $cells $cell parasitics] ne "rc"} {
        puts stderr "parasitics: $cell takes parasitics = \"[dict get $cells $cell parasitics]\", not \"rc\""
        set failed 1
    }
}
if {$failed} {
    exit 1
}
puts "parasitics: rc for [join $wanted {, }]"
