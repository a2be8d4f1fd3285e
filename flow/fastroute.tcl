# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity
# ----------------------------------------------------------------------------

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 and Metal3 also carry the pin access of the Metal1 pins, and the
# detailed router's shorts were almost all on Metal2 while Metal4 and
# Metal5 stayed nearly empty, so global routes are steered upward.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.6

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
