# Lower-layer capacity for global routing
# Most of M2 goes to pin access from the M1 pins, which global routing does not see.
# Reserve most of M2 and part of M3 so that longer wires are lifted to M4 and M5,
# and detailed routing starts with fewer violations on M2.
set_global_routing_layer_adjustment M2 0.9
set_global_routing_layer_adjustment M3 0.6
