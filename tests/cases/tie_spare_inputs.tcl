# ==========================================================================
# tie_spare_inputs.tcl    Routed block with two spare inputs on tie cells
# ==========================================================================

# ODB=in.odb OUT=out.odb openroad -exit -no_splash tests/cases/tie_spare_inputs.tcl

proc tie {block library master pin name {buffer ""}} {
    set output [expr {$master eq "sg13g2_tielo" ? "L_LO" : "L_HI"}]
    set cell [odb::dbInst_create $block [$library findMaster $master] $name]
    set net [odb::dbNet_create $block ${name}_net]
    [$cell findITerm $output] connect $net
    if {$buffer ne ""} {
        set stage [odb::dbInst_create $block [$library findMaster sg13g2_buf_1] $buffer]
        [$stage findITerm A] connect $net
        set net [odb::dbNet_create $block ${buffer}_net]
        [$stage findITerm X] connect $net
    }
    lassign [split $pin /] instance term
    set input [[$block findInst $instance] findITerm $term]
    $input disconnect
    $input connect $net
}

read_db $::env(ODB)
set block [ord::get_db_block]
set library [ord::get_db]

# OAI21 as a NAND2 (A2 low) and AOI21 as a NOR2 (A2 high, through a buffer)
tie $block $library sg13g2_tielo u_oai21a_1_1/A2 tie_spare_lo
tie $block $library sg13g2_tiehi u_aoi21b_1_0/A2 tie_spare_hi tie_spare_buffer
write_db $::env(OUT)
