read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set slack [worst_slack -corner $corner -$delay]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      puts stderr "report.tcl: no $check path at the $corner corner"
      exit 1
    }
    puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
  }
}
