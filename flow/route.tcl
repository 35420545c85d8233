source [file join [file dirname [info script]] common.tcl]
sa13_load 5_fill.odb
set_routing_layers -signal [sa13_env MIN_ROUTING_LAYER]-[sa13_env MAX_ROUTING_LAYER]
# The cells keep their Metal2 M2.b away from a Via1_XX + Via2_XX stack on each pin pad
# (layout/gen.rb, tests/test_pin_access.py); the router's own default for a vertical Metal2
# would be Via2_YX, whose Metal2 reaches 0.145 along the track.
detailed_route_set_default_via Via1_XX
detailed_route_set_default_via Via2_XX
global_route -congestion_iterations 50 -verbose
detailed_route -output_drc $RESULTS/route_drc.rpt -output_maze $RESULTS/maze.log \
  -droute_end_iter 64 -verbose 1
set nviol [detailed_route_num_drvs]
puts "sa13: detailed route violations $nviol"
sa13_save 6_route.odb
