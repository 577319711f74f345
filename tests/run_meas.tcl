#------------------------------------------------------------------------------
# run_meas.tcl   measurement tests on signals with known answers
#------------------------------------------------------------------------------
# Each deck in tests/meas names its expectation in a comment line, either
# "* expect: NAME VALUE TOLERANCE" or "* expect: fail NAME". A case listed in
# tests/meas/misses is reported as a known miss and does not fail the run.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc expectation {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\* expect: fail (\S+)\s*$} $text -> name]} {
        return [list fail $name]
    }
    if {[regexp -line {^\* expect: (\S+) (\S+) (\S+)\s*$} $text -> name value tolerance]} {
        return [list value $name $value $tolerance]
    }
    error "$deck: no expect line"
}

proc figure {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^${name}\\s*=\\s*(\\S+)\\s*$" $line -> value] && [string is double -strict $value]} {
            lappend found $value
        }
    }
    return $found
}

set misses {}
if {[file exists tests/meas/misses]} {
    set handle [open tests/meas/misses]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+)} $line -> name] && ![string match #* $name]} { lappend misses $name }
    }
    close $handle
}

set failed 0
set listed 0
set decks [lsort [glob -nocomplain tests/meas/*.sp]]
if {[llength $decks] == 0} { puts "run_meas: no test decks"; exit 1 }

foreach deck $decks {
    set case [file rootname [file tail $deck]]
    set expect [expectation $deck]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set values [figure $output [lindex $expect 1]]

    if {[lindex $expect 0] eq "fail"} {
        set pass [expr {[llength $values] == 0}]
        set seen [expr {$pass ? "no figure" : [join $values ,]}]
    } else {
        lassign $expect kind name value tolerance
        set pass [expr {[llength $values] == 1 && abs([lindex $values 0] - $value) <= $tolerance}]
        set seen [expr {[llength $values] ? [join $values ,] : "no figure"}]
    }

    if {$pass} {
        puts [format "pass  %-22s %s" $case $seen]
    } elseif {$case in $misses} {
        puts [format "miss  %-22s %s (listed)" $case $seen]
        incr listed
    } else {
        puts [format "FAIL  %-22s %s, expected %s" $case $seen [lrange $expect 1 end]]
        incr failed
    }
}

puts "[llength $decks] cases, $failed failed, $listed listed misses"
exit [expr {$failed > 0}]
