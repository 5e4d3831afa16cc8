# Trim logic slack at one corner

set results $::env(FLOW_RESULTS)
set liberty $::env(FLOW_LIBERTY)

# Load the routed block with this corner's cells
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst setup and hold slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
