# post_cts.tcl: the flow's POST_CTS_TCL (SKIP_CTS_REPAIR_TIMING = 1 in flow/config.mk). With the
# clock tree built, the SDC is read again (after the placement's parasitics, which its choice of
# reference pins needs) so that the clocks are propagated and the IO budgets count from the built
# tree; then setup and hold are repaired at the slow and fast corners together and the repairs
# legalised. SDC_FILE is unset by this step, so the SDC comes by JIROA_SDC.
set ::clock_tree_built 1
estimate_parasitics -placement
source $::env(JIROA_SDC)
repair_timing_helper
source $::env(JIROA_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
