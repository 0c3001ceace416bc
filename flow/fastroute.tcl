# ROUTING LAYERS
# met1 also carries the cells' pin access, so the global router is given half of it. With the platform's
# 0.2 on every layer, the detailed router started from twice the met1 shorts.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
