# Global routing
# Each layer keeps 30 % of its capacity free, against the platform's 5 %. With the tracks on the
# cells' grid, global and detailed routing take about a third of the platform's time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
