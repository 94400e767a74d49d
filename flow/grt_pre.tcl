# grt_pre.tcl: the flow's PRE_GLOBAL_ROUTE_TCL (flow/config.mk), sourced in the global route's step
# before its pin access and global_route. docs/notes/ci-time-flow-route.md gives the runs.

# conb_1 padding before the step's legalisations, as before every other one
source $::env(JIROA_FLOW_DIR)/padding.tcl

# Routing capacity left to the global router on each layer (the fraction taken off; the platform's
# fastroute.tcl takes 0.2 off all five). With 0.2 everywhere it put 40% of the wire on met1 and 41%
# on met2 (usage 54% and 53%, met3 23%, met4 16%), the detailed route's first pass then left 13,423
# violations, most of them met1 shorts, and needed 16 CPU-min for it. met1 (horizontal, beside the
# cells' pins and their rails) and met2 are derated more, so the router takes met3 and met4: usage
# 70/70/52/43% of the derated capacities, no overflow, 6,507 violations after the first pass.
# With the 7-bit trim (the delay codes moved to the right edge) 0.7 and 0.5 left 57 gcells of
# overflow by the right edge after 30 extra iterations and the step failed (GRT-0116); 0.6 and 0.4
# route it with none (docs/notes/ci-time-flow-route.md).
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3 0.2
set_global_routing_layer_adjustment met4 0.2
set_global_routing_layer_adjustment met5 0.2

# The step's pin access (the flow's global_route.tcl runs `pin_access` before global_route) costs
# about 9 CPU-min and the detailed route's step analyses every pin again before it routes (in its own
# process, from the odb), so the global router's copy is not run: global_route then places each pin
# by its shapes. The detailed route's passes came out within 2% of those with it, to 0 violations
# (docs/notes/ci-time-flow-route.md).
rename pin_access jiroa_pin_access_unused
proc pin_access {args} { puts "jiroa: pin access left to the detailed route (flow/grt_pre.tcl)" }
