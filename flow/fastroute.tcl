# ==============================================================================
# fastroute.tcl: global-routing layers and capacity
# ==============================================================================
# Metal2 carries every pin's Via1 landing, so through-routes on it are cut
# back harder than on the layers above.
set_global_routing_layer_adjustment Metal2        0.5
set_global_routing_layer_adjustment Metal3-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
