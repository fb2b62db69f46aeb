set liberty [dict create slow ss_n40C_1v60 fast ff_n40C_1v95]
set corner $env(CORNER)
set results $env(RESULTS)

read_db $results/6_final.odb
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__[dict get $liberty $corner].lib
read_spef $env(SPEF)
set clk_edge $env(EDGE)
set clk_network 1
read_sdc $env(ROOT)/flow/constraint.sdc

# REPORTS
# figures.tcl reads the sections between these markers.
puts "== setup"
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -format end -digits 3
puts "== paths"
report_checks -path_delay max -group_path_count 2 -digits 3
puts "== end"
