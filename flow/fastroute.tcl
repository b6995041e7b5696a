# Global routing on Metal2 to Metal5 with 30% of each layer's capacity held back, and most of Metal2 and
# Metal3 left to reach the cells' pins: vertical runs go to Metal4 and horizontal ones to Metal5
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.6
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
