# Global routing layers. met1 also carries the cells' pins and rails, so global routing is given
# less of it than of the layers above, or the detailed router inherits thousands of met1 shorts.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
