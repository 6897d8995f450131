# Global routing for iris_cal: signal layers Metal2..Metal5, each derated to 70% of its tracks
# (adjustment 0.3), which leaves the detailed router room and keeps it to a few iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
