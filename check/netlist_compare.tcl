set compared_keys {w l ng m}
set default_values {ng 1 m 1}
set tolerance 1e-9

proc fail {message} {
    puts stderr "netlist_compare: $message"
    exit 1
}

proc split_tokens {where line} {
    set tokens {}
    set token ""
    set closer ""
    foreach char [split $line ""] {
        if {$closer ne ""} {
            append token $char
            if {$char eq $closer} {
                set closer ""
            }
        } elseif {$char eq "'" || $char eq "\""} {
            set closer $char
            append token $char
        } elseif {$char eq "\{"} {
            set closer "\}"
            append token $char
        } elseif {[string is space $char]} {
            if {$token ne ""} {
                lappend tokens $token
                set token ""
            }
        } else {
            append token $char
        }
    }
    if {$closer ne ""} {
        fail "$where: no closing $closer"
    }
    if {$token ne ""} {
        lappend tokens $token
    }
    return $tokens
}

proc logical_lines {path} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {![file isfile $path]} {
        fail "$path: not a file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    if {[catch {read $channel} text]} {
        catch {close $channel}
        fail "$path: $text"
    }
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        regsub {(^|\s)[;$].*$} $raw "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path line $number: continuation with no line to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc parse_device {where tokens} {
    set positional {}
    set parameters [dict create]
    foreach token [lrange $tokens 1 end] {
        set equals [string first = $token]
        if {$equals < 0} {
            if {[dict size $parameters]} {
                fail "$where: parameter $token has no value"
            }
            lappend positional $token
            continue
        }
        set key [string tolower [string range $token 0 [expr {$equals - 1}]]]
        set value [string range $token [expr {$equals + 1}] end]
        if {$key eq ""} {
            fail "$where: cannot parse $token"
        }
        if {$value eq "" || ([string first = $value] >= 0 && [string index $value 0] ni {' \" \{})} {
            fail "$where: parameter $key has no value"
        }
        if {[dict exists $parameters $key]} {
            fail "$where: parameter $key given twice"
        }
        dict set parameters $key $value
    }
    if {[llength $positional] < 2} {
        fail "$where: cannot parse device line: [join $tokens]"
    }
    return [dict create \
        name [lindex $tokens 0] \
        nets [lrange $positional 0 end-1] \
        model [lindex $positional end] \
        parameters $parameters]
}

proc read_netlist {path} {
    set state before
    set devices [dict create]
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path line $number"

        # spaces around = are legal spice
        regsub -all {\s*=\s*} $line = line
        set tokens [split_tokens $where $line]
        set first [string tolower [lindex $tokens 0]]

        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                fail "$where: second .subckt; only one subcircuit is compared"
            }
            if {[llength $tokens] < 2} {
                fail "$where: .subckt without a name"
            }
            set name [lindex $tokens 1]
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0 || [string equal -nocase $token params:]} {
                    break
                }
                lappend ports $token
            }
            set state inside
        } elseif {$first eq ".ends"} {
            if {$state ne "inside"} {
                fail "$where: .ends without .subckt"
            }
            set state after
        } elseif {$state ne "inside" || [string index $first 0] eq "."} {
            continue
        } elseif {[string index $first 0] in {x m}} {
            set device [parse_device $where $tokens]
            if {[dict exists $devices $first]} {
                fail "$where: device [lindex $tokens 0] appears twice"
            }
            dict set devices $first $device
        } else {
            fail "$where: cannot parse device line (only X and M devices are compared): $line"
        }
    }
    if {$state eq "before"} {
        fail "$path: no .subckt line"
    }
    if {$state eq "inside"} {
        fail "$path: no .ends line"
    }
    return [dict create name $name ports $ports devices $devices]
}

proc spice_number {text} {
    if {![regexp -nocase {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?)([a-z]*)$} $text -> mantissa - - suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {prefix scale} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match $prefix* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return ""
}

proc same_value {first second} {
    set x [spice_number $first]
    set y [spice_number $second]
    if {$x eq "" || $y eq ""} {
        return [string equal -nocase $first $second]
    }
    set size [expr {max(abs($x), abs($y))}]
    return [expr {abs($x - $y) <= $::tolerance * $size}]
}

proc parameter_value {device key} {
    set parameters [dict get $device parameters]
    if {[dict exists $parameters $key]} {
        return [dict get $parameters $key]
    }
    if {[dict exists $::default_values $key]} {
        return [dict get $::default_values $key]
    }
    return none
}

proc same_names {first second} {
    string equal -nocase [join $first] [join $second]
}

# a line for the key when the two name lists differ
proc name_difference {label reference other key} {
    set first [dict get $reference $key]
    set second [dict get $other $key]
    if {[same_names $first $second]} {
        return {}
    }
    list "$label: reference [join $first], other [join $second]"
}

proc compare_devices {reference other} {
    set name [dict get $reference name]
    set differences [concat \
        [name_difference "$name nets" $reference $other nets] \
        [name_difference "$name model" $reference $other model]]

    foreach key $::compared_keys {
        set first [parameter_value $reference $key]
        set second [parameter_value $other $key]
        if {($first eq "none") != ($second eq "none") || ![same_value $first $second]} {
            lappend differences "$name $key: reference $first, other $second"
        }
    }
    return $differences
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh check/netlist_compare.tcl REFERENCE.spice OTHER.spice"
    exit 2
}
set reference [read_netlist [lindex $argv 0]]
set other [read_netlist [lindex $argv 1]]
set differences {}

# subcircuit
lappend differences {*}[name_difference "subckt name" $reference $other name]
lappend differences {*}[name_difference "subckt ports" $reference $other ports]

# devices
set reference_devices [dict get $reference devices]
set other_devices [dict get $other devices]
dict for {key device} $reference_devices {
    if {![dict exists $other_devices $key]} {
        lappend differences "[dict get $device name]: missing from other"
        continue
    }
    lappend differences {*}[compare_devices $device [dict get $other_devices $key]]
}
dict for {key device} $other_devices {
    if {![dict exists $reference_devices $key]} {
        lappend differences "[dict get $device name]: extra in other"
    }
}

if {[llength $differences]} {
    puts [join $differences \n]
    exit 1
}
puts "match: [dict size $reference_devices] devices"
