#------------------------------------------------------------------------------
# stress_gen.tcl   writes a bench's stress lines from the block netlists
#------------------------------------------------------------------------------
# Flattens every instance of a project block in the bench and writes, for
# every g5v0d10v5 MOS inside, the lines that find its largest gate voltage
# against the nearer of source and drain, its largest |Vds| and its largest
# |Vbs|. Kit devices placed in the bench itself are stand-ins and are left out.
# A block listed after -extracted is simulated from its extraction, which is
# flat: a net inside it is named by its path below the block joined with "_"
# (xdut.xbgr.xmain_xcore_am for xdut.xbgr.xmain.xcore.am), as the extraction
# names the nets it matched to the schematic.
# Run from the project root:
#   tclsh benches/meas/stress_gen.tcl ?-extracted "CELL ..."? benches/BENCH.sp > build/stress_BENCH.ctl

set usage "usage: stress_gen.tcl ?-extracted \"CELL ...\"? BENCH.sp"
set extracted {}
if {$argc == 3 && [lindex $argv 0] eq "-extracted"} {
    set extracted [lindex $argv 1]
    set bench [lindex $argv 2]
} elseif {$argc == 1} {
    set bench [lindex $argv 0]
} else {
    puts stderr $usage; exit 1
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# read every subcircuit of spice/, and the bench's own instances as cell "-"
array set ports {}
array set body {}
set ports(-) {}
set body(-) {}
if {![file readable $bench]} { puts stderr "stress_gen: cannot read $bench"; exit 1 }
foreach path [concat [lsort [glob [file join $root spice *.spice]]] [list $bench]] {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set current [expr {$path eq $bench ? "-" : ""}]
    foreach line $lines {
        regsub {\s\$.*$} $line {} line
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set current $name
            set ports($name) {}
            foreach word $rest { if {![string match *=* $word]} { lappend ports($name) $word } }
            set body($name) {}
        } elseif {[string match .ends* $line]} {
            set current [expr {$path eq $bench ? "-" : ""}]
        } elseif {$current ne "" && [string match x* $line]} {
            set words {}
            foreach word [lrange $line 1 end] { if {![string match *=* $word]} { lappend words $word } }
            lappend body($current) [list [lindex $line 0] [lrange $words 0 end-1] [lindex $words end]]
        }
    }
}

if {![info exists ports(pac_gpm)]} { puts stderr "stress_gen: pac_gpm not found"; exit 1 }
foreach cell $extracted {
    if {![info exists ports($cell)]} { puts stderr "stress_gen: extracted block $cell not found"; exit 1 }
}

# prefix is the instance path with its joiner: "xdut." in a schematic,
# "xdut.xbgr.xmain_" below the top of an extracted block
proc node {prefix map net} {
    if {$net eq "0"} { return 0 }
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return "$prefix$net"
}

proc voltage {net} {
    if {$net eq "0"} { return 0 }
    return "v($net)"
}

set devices {}
proc expand {cell prefix map flat} {
    global ports body devices extracted
    foreach instance $body($cell) {
        lassign $instance name nets model
        set nodes {}
        foreach net $nets { lappend nodes [node $prefix $map $net] }
        if {[regexp {^sky130_fd_pr__[np]fet_g5v0d10v5$} $model]} {
            lappend devices [list "$prefix$name" {*}$nodes]
        } elseif {[info exists ports($model)]} {
            if {[llength $ports($model)] != [llength $nodes]} {
                puts stderr "stress_gen: $prefix$name has [llength $nodes] nodes for $model"
                exit 1
            }
            set inner {}
            foreach port $ports($model) net $nodes { dict set inner $port $net }
            if {$flat} {
                expand $model "$prefix${name}_" $inner 1
            } else {
                expand $model "$prefix$name." $inner [expr {[lsearch -exact $extracted $model] >= 0}]
            }
        } elseif {![string match sky130_fd_pr__* $model]} {
            puts stderr "stress_gen: $prefix$name uses $model, which is neither a block nor a kit device"
            exit 1
        }
    }
}

set found 0
foreach instance $body(-) {
    lassign $instance name nets model
    if {![info exists ports($model)] || $model eq "-"} continue
    if {[llength $ports($model)] != [llength $nets]} {
        puts stderr "stress_gen: $name has [llength $nets] nodes for $model"
        exit 1
    }
    set map {}
    foreach port $ports($model) net $nets { dict set map $port $net }
    expand $model "$name." $map [expr {[lsearch -exact $extracted $model] >= 0}]
    incr found
}
if {$found == 0 || [llength $devices] == 0} { puts stderr "stress_gen: $bench places no project block"; exit 1 }

puts "*------------------------------------------------------------------------------"
puts "* stress_[file rootname [file tail $bench]].ctl   device voltages over [file tail $bench]"
puts "*------------------------------------------------------------------------------"
puts "* Generated by benches/meas/stress_gen.tcl from spice/ and the bench."
puts ".control"
puts "let st_vg = 0"
puts "let st_vds = 0"
puts "let st_vbs = 0"
puts "set st_vg_dev = none"
puts "set st_vds_dev = none"
puts "set st_vbs_dev = none"
foreach device $devices {
    lassign $device name d g s b
    set vd [voltage $d]
    set vg [voltage $g]
    set vs [voltage $s]
    set vb [voltage $b]
    puts "* $name"
    puts "let st_gs = abs($vg - $vs)"
    puts "let st_gd = abs($vg - $vd)"
    puts "let st_x = vecmax(st_gs + st_gd - abs(st_gs - st_gd))/2"
    puts "if st_x > st_vg"
    puts "  let st_vg = st_x"
    puts "  set st_vg_dev = $name"
    puts "end"
    puts "let st_x = vecmax(abs($vd - $vs))"
    puts "if st_x > st_vds"
    puts "  let st_vds = st_x"
    puts "  set st_vds_dev = $name"
    puts "end"
    puts "let st_x = vecmax(abs($vb - $vs))"
    puts "if st_x > st_vbs"
    puts "  let st_vbs = st_x"
    puts "  set st_vbs_dev = $name"
    puts "end"
}
puts "echo \"stress: [llength $devices] devices, gate \$st_vg_dev, vds \$st_vds_dev, vbs \$st_vbs_dev\""
puts "echo \"vg_max_v = \$&st_vg\""
puts "echo \"vds_max_v = \$&st_vds\""
puts "echo \"vbs_max_v = \$&st_vbs\""
puts ".endc"
