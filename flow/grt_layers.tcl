set_global_routing_layer_adjustment M2 0.7   ;# 30 % of M2 to global route: the rest for the pins and their hops
set_global_routing_layer_adjustment M3 0.5   ;# half of M3: the wire moves up to M4 and M5
