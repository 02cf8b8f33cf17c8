# Reads the routed sequencer and prints its worst setup and hold slack at each Liberty corner, and the antenna
# violations. Run by kutpulse/flow.py with RESULTS, SLOW_LIB_FILE and FAST_LIB_FILE set.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "setup_slack_$corner = [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    puts "hold_slack_$corner = [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
check_antennas
