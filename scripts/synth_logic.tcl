set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
file mkdir $out

# CELL STUBS
# write_spice orders the pins of a cell as its module does, so the kit cells are
# declared as stubs in the order of their subcircuits; VDD and VSS are added below.
set source [open $kit/spice/sg13g2_stdcell.spice]
set stubs [open $out/sg13g2_stubs.v w]
foreach line [split [read $source] "\n"] {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} continue
    set signals [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $pins] {^(VDD|VSS)$}]
    puts $stubs "(* blackbox *) module $cell ([join $signals {, }]);"
    foreach pin $signals {
        if {[regexp {^(X|Y|Z|Q|Q_N|GCLK|L_HI|L_LO)$} $pin]} {
            puts $stubs "  output $pin;"
        } else {
            puts $stubs "  input $pin;"
        }
    }
    puts $stubs "endmodule"
}
close $stubs
close $source

# SYNTHESIS
yosys read_verilog -lib $out/sg13g2_stubs.v
yosys read_slang rtl/cdc_ctrl.sv rtl/cdc_decim.sv rtl/cdc_logic.sv --top cdc_logic
yosys synth -top cdc_logic -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys rename -enumerate -pattern n%
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/cdc_logic_stat.txt stat -liberty $liberty

# NETLISTS
yosys write_verilog -noattr $out/cdc_logic_gates.v
yosys setattr -mod -unset top cdc_logic
yosys write_spice -big_endian $out/cdc_logic_raw.spice

# the subcircuit takes the port order of the RTL, then VDD and VSS
set ports {CLK RST_N EN START BIT PARK1 PARK2 BIT_OUT FRAME_BIT}
for {set bit 15} {$bit >= 0} {incr bit -1} { lappend ports DATA.$bit }
lappend ports VALID VDD VSS

set raw [open $out/cdc_logic_raw.spice]
set spice [open $out/cdc_logic.spice w]
foreach line [split [read $raw] "\n"] {
    if {[regexp {^\.SUBCKT cdc_logic (.*)$} $line -> found]} {
        if {[lsort [concat $found VDD VSS]] ne [lsort $ports]} {
            error "unexpected ports of cdc_logic: $found"
        }
        set line ".SUBCKT cdc_logic $ports"
    } elseif {[regexp {^(X\S+ .*) (sg13g2_\S+)$} $line -> connections cell]} {
        set line "$connections VDD VSS $cell"
    }
    puts $spice $line
}
close $spice
close $raw
