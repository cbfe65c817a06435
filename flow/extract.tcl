# Parasitics and netlist of the routed design for sign-off timing
set results $::env(FLOW_RESULTS)
set out $::env(TIMING_DIR)

read_db $results/5_route.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

write_spef $out/ishwake_test.spef
write_verilog $out/ishwake_test.v
