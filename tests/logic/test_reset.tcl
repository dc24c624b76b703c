# tests/logic/test_reset.tcl: the reset test (tests/logic/tb_reset.sv) on rx_byte, and on copies of the RTL with
# a known defect, to show that its count of unknown output bits finds them.
#   tclsh tests/logic/test_reset.tcl      prints "N passed, N failed", exits 1 on a failure
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests harness.tcl]

# reset_unknowns RTLFILES H1_BITS: the count tb_reset prints; an error when it cannot compile or run
proc reset_unknowns {files h1} {
    global root
    set dir [file join $root build logic test_reset]
    file mkdir $dir
    set vvp [file join $dir tb_$h1.vvp]
    exec iverilog -g2012 -Wno-timescale -P tb_reset.H1_BITS=$h1 -o $vvp [file join $root tests logic tb_reset.sv] \
        {*}$files 2>@1
    set out [exec vvp -n $vvp 2>@1]
    if {![regexp -line {^reset_unknowns = (\d+)$} $out -> n]} { error "no count in: $out" }
    return $n
}

# a copy of rtl/ with FILE's text OLD replaced by NEW (once each; an error when OLD is not there)
proc mutant {name file args} {
    global root
    set dir [file join $root build logic test_reset $name]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory [file join $root rtl] *.sv] { file copy $f $dir }
    set p [file join $dir $file]
    set fh [open $p r]; set text [read $fh]; close $fh
    foreach {old new} $args {
        set i [string first $old $text]
        if {$i < 0} { error "mutant $name: text not found in $file" }
        set text [string replace $text $i [expr {$i + [string length $old] - 1}] $new]
    }
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return [lsort [glob -directory $dir *.sv]]
}

set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
check "rx_byte, H1_BITS = 5: every output known after reset" {reset_unknowns $rtl 5} 0
check "rx_byte, H1_BITS = 6: every output known after reset" {reset_unknowns $rtl 6} 0
check "known answer: the strobe register without its reset gives 6 unknown bits" {
    reset_unknowns [mutant no_strobe_reset rx_byte.sv "            strobe      <= 6'd0;\n" ""] 5
} 6
check "known answer: cal_en without its reset gives 1 unknown bit (in the last reset cycle)" {
    reset_unknowns [mutant cal_en_noreset rx_byte.sv "            cal_en      <= 1'b0;\n" ""] 5
} 1
check "known answer: h2 never assigned gives 8 x H2_BITS = 48 unknown bits (H2_BITS = 6)" {
    reset_unknowns [mutant h2_open rx_byte.sv "            h2          <= '0;\n" "" \
                        "            h2          <= train_busy ? train_h2 : h2_r;\n" ""] 5
} 48
check "known answer: h1_sign without its reset gives 8 unknown bits (in the last reset cycle)" {
    reset_unknowns [mutant h1s_noreset rx_byte.sv "            h1_sign     <= 8'hFF;\n" ""] 6
} 8
fails "a broken RTL file fails" {
    reset_unknowns [mutant broken gearbox.sv "endmodule" "endmodul"] 5
} "*"
done
