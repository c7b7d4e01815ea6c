# Times the routed cfgreg16 at one slow corner with its extracted parasitics:
# openroad -exit block/slow_corner.tcl, with CORNER, KIT_LIBERTY and BITCALM_LIBERTY set.
foreach name {CORNER KIT_LIBERTY BITCALM_LIBERTY RESULTS} {
    if {![info exists ::env($name)]} {
        puts stderr "slow_corner.tcl: $name is not set"
        exit 1
    }
}
read_liberty $::env(KIT_LIBERTY)
read_liberty $::env(BITCALM_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
