proc now {} {
    # magic renames the tcl clock command to orig_clock
    if {[info commands orig_clock] ne ""} {
        return [orig_clock milliseconds]
    }
    return [clock milliseconds]
}

proc fail {message} {
    puts stderr "magic_arrays: $message"
    exit 1
}

proc draw_array {name device w l fingers} {
    set defaults sky130::${device}_defaults
    set check sky130::${device}_check
    set draw sky130::${device}_draw
    foreach command [list $defaults $check $draw] {
        if {[info commands $command] eq ""} {
            fail "$name: the kit's device generator has no $command"
        }
    }

    # the generator's own check clamps bad values silently, so any change is an error
    set asked [dict merge [$defaults] [dict create w $w l $l nf $fingers]]
    set checked [$check $asked]
    foreach key {w l nf} {
        if {[dict get $checked $key] != [dict get $asked $key]} {
            fail "$name: the generator's check changed $key from [dict get $asked $key] to [dict get $checked $key]"
        }
    }

    cellname create $name
    load $name -silent
    box values 0 0 0 0
    if {[catch {$draw $checked} message]} {
        fail "$name: $draw failed: $message"
    }

    # an empty cell selects as a 1 x 1 box
    select top cell
    lassign [box values] left bottom right top
    if {$right - $left <= 1 || $top - $bottom <= 1} {
        fail "$name: $draw drew nothing"
    }

    # gds write reports a file it cannot open but does not fail
    set gds magic/$name.gds
    file delete $gds
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        fail "$name: gds write did not write $gds"
    }
}

# perf/run.sh starts magic in its output folder, next to cells.txt
if {[catch {
    set channel [open cells.txt]
    set cells {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend cells $line
        }
    }
    close $channel
} message]} {
    fail "cannot read the cell list: $message"
}
if {[llength $cells] == 0} {
    fail "cells.txt holds no cells"
}

foreach line $cells {
    if {[llength $line] != 6} {
        fail "garbled line in cells.txt: $line"
    }
    lassign $line name device w l fingers
    if {![string is double -strict $w] || ![string is double -strict $l]
            || ![string is integer -strict $fingers]} {
        fail "$name: w, l or fingers is not a number: $line"
    }
}

set start [now]
foreach line $cells {
    if {[catch {draw_array {*}[lrange $line 0 4]} message]} {
        fail "[lindex $line 0]: $message"
    }
}
set elapsed [expr {[now] - $start}]

set channel [open magic.ms w]
puts $channel "# written by perf/magic_arrays.tcl"
puts $channel $elapsed
close $channel
quit -noprompt
