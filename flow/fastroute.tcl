# =============================================================================
# fastroute.tcl  Global routing layers and capacity
# =============================================================================

# Global routing sees 30% less capacity than the tracks give, so the
# detailed router starts with room to spare.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
