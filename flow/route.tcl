source [file join [file dirname [info script]] common.tcl]
sa13_load 5_fill.odb
set_routing_layers -signal [sa13_env MIN_ROUTING_LAYER]-[sa13_env MAX_ROUTING_LAYER]
global_route -congestion_iterations 50 -verbose
detailed_route -output_drc $RESULTS/route_drc.rpt -output_maze $RESULTS/maze.log \
  -droute_end_iter 64 -verbose 1
set nviol [detailed_route_num_drvs]
puts "sa13: detailed route violations $nviol"
sa13_save 6_route.odb
