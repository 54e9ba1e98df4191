# Global routing: 30% of each layer's capacity held back, with the tracks of tracks.tcl
# (the kit's setting in `signoff help closing`; the platform's file holds back 5%)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
