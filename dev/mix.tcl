# dev/mix.tcl: DEVELOPMENT ONLY. Writes a netlist of the lane's leaves in which the
# blocks named on the command line are the transistor circuits (their files as listed in
# signoff/lane.toml) and every other leaf is its behavioural stand-in from
# dev/standins.spice. Used to swap blocks in one at a time; never used by signoff.
#   tclsh dev/mix.tcl OUT.spice BLOCK ...
set out [lindex $argv 0]
set real [lrange $argv 1 end]
set f [open signoff/lane.toml r]; set toml [read $f]; close $f
set files {}
foreach {- name sch} [regexp -all -inline {name = "(\w+)"\s*\nschematic = \[([^\]]*)\]} $toml] {
    dict set files $name [regexp -all -inline {[^", ]+\.spice} $sch]
}
set f [open dev/standins.spice r]; set sd [read $f]; close $f
set o [open $out w]
puts $o "* dev mix: real [join $real { }]"
foreach line [split $sd \n] { if {[string match .model* $line]} { puts $o $line } }
set done {}
foreach name [dict keys $files] {
    if {$name in $real} {
        foreach p [dict get $files $name] {
            if {$p in $done} continue
            lappend done $p
            set g [open $p r]; set txt [read $g]; close $g
            foreach line [split $txt \n] { if {![string match -nocase .include* $line]} { puts $o $line } }
        }
    } else {
        if {![regexp "\\.subckt $name .*?\\.ends $name" $sd blk]} { error "no stand-in for $name" }
        puts $o $blk
    }
}
close $o
