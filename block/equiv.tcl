# ==========================================================================
# equiv.tcl    Static-mode equivalence of a netlist with the RTL
# ==========================================================================

# NETLIST=path yosys -c block/equiv.tcl; fast is held at 0 in every cycle.

set netlist [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : "block/build/wakeup_match.v"}]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

foreach path [list block/rtl/wakeup_match.v $netlist $kit lib/tumol_typ_1p20V_25C.lib] {
    if {![file isfile $path]} {
        puts stderr "equiv: $path is missing"
        exit 1
    }
}

# Reference
yosys read_verilog -sv block/rtl/wakeup_match.v
yosys prep -top wakeup_match
yosys flatten
yosys async2sync
yosys rename wakeup_match gold
yosys design -stash gold

# Netlist, with every cell from its Liberty function
yosys read_liberty -ignore_miss_func $kit
yosys read_liberty lib/tumol_typ_1p20V_25C.lib
yosys read_verilog $netlist
yosys hierarchy -check -top wakeup_match
yosys flatten
yosys prep -top wakeup_match
yosys async2sync
yosys rename wakeup_match gate
yosys design -stash gate

# Both from reset; k-induction over the two register stages
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -tempinduct -set in_fast 0 -set-init-zero -seq 1 -maxsteps 8 miter
puts "equiv: $netlist equals block/rtl/wakeup_match.v with fast = 0"
