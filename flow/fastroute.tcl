# Metal2 keeps most of its tracks for the pins' access stubs, so vertical wires go to Metal4
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.3
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
