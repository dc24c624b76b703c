# tests/logic/test_reset.tcl: the reset test (tests/logic/tb_reset.sv) on rx_byte, and on copies of the RTL with
# a known defect, to show that its count of unknown output bits finds them, and the read path's state it reads
# (RDPATH, 0x59: the read FIFOs running after the deserialisers' release, no FIFO flag).
#   tclsh tests/logic/test_reset.tcl      prints "N passed, N failed", exits 1 on a failure
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests harness.tcl]

# reset_run RTLFILES H1_BITS: tb_reset's two figures {reset_unknowns reset_rdpath}; an error when it cannot
# compile or run or prints either not
proc reset_run {files h1} {
    global root
    set dir [file join $root build logic test_reset]
    file mkdir $dir
    set vvp [file join $dir tb_$h1.vvp]
    exec iverilog -g2012 -Wno-timescale -P tb_reset.H1_BITS=$h1 -o $vvp [file join $root tests logic tb_reset.sv] \
        {*}$files 2>@1
    set out [exec vvp -n $vvp 2>@1]
    if {![regexp -line {^reset_unknowns = (\d+)$} $out -> n]} { error "no count in: $out" }
    if {![regexp -line {^reset_rdpath = (0x[0-9a-fA-FxXzZ]+)$} $out -> rd]} { error "no RDPATH in: $out" }
    return [list $n $rd]
}
# reset_unknowns RTLFILES H1_BITS: the count tb_reset prints
proc reset_unknowns {files h1} { return [lindex [reset_run $files $h1] 0] }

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
check "rx_byte: 60 cycles after the release the read FIFOs run, the deserialisers released, no FIFO flag (RDPATH)" {
    lindex [reset_run $rtl 6] 1
} 0x0005
check "known answer: deser_rstb without its reset gives 1 unknown bit (in the last reset cycle)" {
    reset_unknowns [mutant rstb_noreset rx_byte.sv "            deser_rstb <= 1'b0;\n" ""] 6
} 1
check "known answer: the FIFOs' underflow flags without their reset give 9 unknown bits of RDPATH" {
    reset_unknowns [mutant udf_noreset gearbox.sv "            underflow <= 1'b0;\n" ""] 6
} 9
check "known answer: with the write side's reset synchroniser never released the read path does not run" {
    lindex [reset_run [mutant wrs_stuck gearbox.sv "else             wrs <= {wrs\[0\], 1'b1};" \
                           "else             wrs <= 2'b00;"] 6] 1
} 0x0004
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
