# Global-routing set-up of gf_backend (sourced by the flow as FASTROUTE_TCL).
# The platform's 0.05 capacity adjustment leaves the detailed router more work than the tracks can take on
# IHP; 0.3 on Metal2 to Metal5 (30 % of each layer's capacity kept back) with the tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
