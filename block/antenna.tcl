# ==========================================================================
# antenna.tcl    Antenna check of the routed block
# ==========================================================================

# ODB=path openroad -exit -no_splash block/antenna.tcl

if {![info exists ::env(ODB)] || ![file isfile $::env(ODB)]} {
    puts stderr "antenna: routed database [expr {[info exists ::env(ODB)] ? $::env(ODB) : {(ODB unset)}}] is missing"
    exit 1
}
read_db $::env(ODB)

# The LEF antenna areas of the TUMOL pins come in with the database.
set report [file rootname $::env(ODB)]_antenna.rpt
set found  [check_antennas -report_file $report]
if {![string is integer -strict $found]} {
    puts stderr "antenna: check_antennas gave '$found'"
    exit 1
}
if {$found != 0} {
    puts stderr "antenna: $found violations, see $report"
    exit 1
}
puts "antenna: no violation in $::env(ODB)"
