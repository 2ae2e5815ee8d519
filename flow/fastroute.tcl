# global routing layers and capacity
# Metal2 and Metal3 carry the access to every cell pin, so they keep less of
# their capacity for routes, which moves long routes up to Metal4 and Metal5
# and halves the detailed router's time.
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
