# ----------------------------------------------------------------------
# synth.tcl            Decoder gate netlist on sg13g2_stdcell
# ----------------------------------------------------------------------
# Run from the project root: yosys -q -c rtl/synth.tcl

set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set models  $kit/spice/sg13g2_stdcell.spice
set out     build/decoder

# ---- Cell set ----------------------------------------------------------
set flops   {sg13g2_dfrbp_1}
set gates   {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand3_1 sg13g2_nor3_1
             sg13g2_xnor2_1 sg13g2_a21oi_1 sg13g2_o21ai_1}
set ties    {sg13g2_tielo sg13g2_tiehi}
set buffers {sg13g2_buf_4}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc excluded {library keep} {
    set flags {}
    foreach {match name} [regexp -all -inline {cell\s*\(\s*"?(\w+)"?\s*\)} $library] {
        if {$name ni $keep} {
            lappend flags -dont_use $name
        }
    }
    return $flags
}

file mkdir $out
set library [read_text $liberty]

# ---- Synthesis ---------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang rtl/decoder.sv
yosys hierarchy -check -top decoder
yosys proc
yosys synth -top decoder -flatten

# The flops and line buffers are kit cells in the RTL and pass through
# untouched. The three comparators share the four line pairs, and the
# twelve select pairs that compensation never raises become ties.
# Data-weighted averaging will need separate selects again.
yosys dfflibmap -liberty $liberty {*}[excluded $library $flops]
yosys abc -liberty $liberty {*}[excluded $library $gates]
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys design -save mapped

# ---- SPICE names -------------------------------------------------------
yosys cd decoder
yosys splitnets -ports
yosys rename -hide w:*
yosys opt_clean -purge
yosys rename clk CLK
yosys rename rst_n RST_N
foreach {bus width} {comp 3 sel 24 selb 24 dac 3 dout 2} {
    for {set i 0} {$i < $width} {incr i} {
        yosys rename "$bus\[$i\]" [string toupper $bus]$i
    }
}

# ---- Supply pins -------------------------------------------------------
yosys add -inout DVDD 1
yosys add -inout DVSS 1
yosys tee -q -o $out/instances.txt select -list t:sg13g2_*
foreach line [split [read_text $out/instances.txt] \n] {
    if {$line ne ""} {
        set instance [lindex [split $line /] end]
        yosys connect -port $instance VDD DVDD
        yosys connect -port $instance VSS DVSS
    }
}
yosys cd

# The kit's SPICE port order replaces the Liberty one for write_spice.
set stubs {}
foreach {line name ports} [regexp -all -inline -line {^\.subckt\s+(\w+)\s+(.*)$} [read_text $models]] {
    if {$name in [concat $flops $gates $ties $buffers]} {
        set ports [string trim $ports]
        append stubs "module $name ([join $ports {, }]);\n"
        append stubs "  inout [join $ports {, }];\nendmodule\n"
    }
}
set handle [open $out/cells.v w]
puts -nonewline $handle $stubs
close $handle
yosys read_verilog -lib $out/cells.v

# ---- Netlist -----------------------------------------------------------
yosys setattr -mod -unset top decoder
yosys write_spice -neg DVSS -pos DVDD $out/decoder.spice

# ---- Canonical order ---------------------------------------------------
# write_spice lists its zero-volt port aliases in an order, and numbers
# the unused kept wires, after the clone's path. Another order is another
# pivot sequence in ngspice, which moves the whole-modulator transient
# onto another numerical path. The aliases are sorted and renumbered, and
# those to a wire that no cell uses are dropped.
set lines [split [read_text $out/decoder.spice] \n]
set used_nets [dict create]
foreach line $lines {
    if {[string match X* $line]} {
        foreach net [lrange $line 1 end-1] {
            dict set used_nets $net 1
        }
    }
}
set aliases {}
foreach line $lines {
    if {[regexp {^V\d+ (\S+) (\S+) DC 0$} $line match plus minus]} {
        if {[string is integer $minus] && ![dict exists $used_nets $minus]} {
            continue
        }
        lappend aliases [list $plus $minus]
    }
}
set aliases [lsort -dictionary -index 0 [lsort -dictionary -index 1 $aliases]]
set canonical {}
set index 0
foreach line $lines {
    if {[regexp {^V\d+ } $line]} {
        if {$index == 0} {
            foreach alias $aliases {
                lassign $alias plus minus
                lappend canonical "V$index $plus $minus DC 0"
                incr index
            }
        }
    } else {
        lappend canonical $line
    }
}
set handle [open $out/decoder.spice w]
puts -nonewline $handle [join $canonical \n]
close $handle

# ---- Checks ------------------------------------------------------------
set netlist [read_text $out/decoder.spice]
set expected [list CLK RST_N]
foreach {bus width} {COMP 3 SEL 24 SELB 24 DAC 3 DOUT 2} {
    for {set i 0} {$i < $width} {incr i} {
        lappend expected $bus$i
    }
}
lappend expected DVDD DVSS
regexp -line {^\.SUBCKT decoder (.*)$} $netlist match ports
if {$ports ne [join $expected]} {
    error "decoder ports differ from the matrix interface: $ports"
}
if {[regexp {[\[\]]} $netlist]} {
    error "bracketed net name in $out/decoder.spice"
}

# ---- Cell report -------------------------------------------------------
set used [dict create]
foreach line [split $netlist \n] {
    if {[string match X* $line]} {
        dict incr used [lindex $line end]
    }
}
set devices [dict create]
foreach line [split [read_text $models] \n] {
    if {[regexp {^\.subckt\s+(\w+)} $line match name]} {
        dict set devices $name 0
    } elseif {[regexp {^X\S+\s.*sg13_lv_[np]mos} $line]} {
        dict incr devices $name
    }
}
set transistors 0
foreach {name count} $used {
    incr transistors [expr {$count * [dict get $devices $name]}]
}
puts "decoder cells:"
foreach name [lsort [dict keys $used]] {
    puts [format "  %-18s %3d" $name [dict get $used $name]]
}
puts "decoder transistors: $transistors"

# ---- Flow netlist ------------------------------------------------------
# write_verilog sorts the cells of the design it writes, which would
# reorder the SPICE deck. The flow's copy is written from the mapped
# design saved before renaming, once the deck is done.
yosys design -load mapped
yosys write_verilog -noattr $out/decoder.v
