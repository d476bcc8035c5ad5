# Global routing of capcode: signal layers Metal2..Metal5, each with a 0.3 capacity adjustment, so the
# global router leaves room for the detailed router.  Read by the stock flow (FASTROUTE_TCL).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
