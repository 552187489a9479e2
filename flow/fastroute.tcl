# Global routing layers

# Derate met1 to half and the upper layers by 30%. The platform's 20% on every layer packs the
# global routes into met1 and met2, and the detailed router then spends most of its time on met1
# shorts at the cell pins.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-met5 0.3

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
