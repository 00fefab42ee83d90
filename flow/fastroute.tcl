# routing layers as the platform gives them
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# global routing capacity
# The platform keeps 80% of each layer. At that, metal1 took most of the 3,200 shorts of the
# detailed router's first pass on cal_search, and with 55% the first pass left 1,900 and the
# router finished in half the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.45
