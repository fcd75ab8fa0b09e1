# ==============================================================================
# fastroute.tcl: global-routing layers and capacity
# ==============================================================================
# Every pin lands on Metal2 through Via1, and Metal3 takes the next via up, so
# their capacity is cut hardest to push through-routes onto Metal4.
set_global_routing_layer_adjustment Metal2        0.8
set_global_routing_layer_adjustment Metal3        0.4
set_global_routing_layer_adjustment Metal4-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
