# Worst slack of the routed jiafrac_ctrl at one corner

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
array set liberty [list \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# Load the design with one corner's Liberty
read_liberty $liberty($corner)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report setup and hold
puts "corner $corner setup [sta::worst_slack -max]"
puts "corner $corner hold [sta::worst_slack -min]"
