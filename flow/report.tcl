# Routed timing of the sequencer at one corner, with the flow's own extraction

set corner   $::env(CORNER)
set library  [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $corner]
set report   $::env(REPORT_DIR)/$corner.rpt
file mkdir $::env(REPORT_DIR)

read_liberty $::env(KIT_LIB)/$library
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# OpenSTA checks recovery and removal at the reset pins only when asked.
set sta_recovery_removal_checks_enabled 1

# worst slack and paths of this corner's side, for the bench
set side [dict get {slow max fast min} $corner]
report_worst_slack -$side -digits 4 > $report
report_tns -$side -digits 4 >> $report

report_checks -path_delay $side -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $report

# the other side, violators and the tree
set checks $::env(REPORT_DIR)/${corner}_checks.rpt
report_checks -path_delay [dict get {max min min max} $side] -digits 3 > $checks
report_check_types -violators -digits 3 >> $checks
report_clock_skew -digits 3 >> $checks
report_clock_latency -digits 3 >> $checks
check_setup -verbose >> $checks
