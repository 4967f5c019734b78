# ------------------------------------------------------------------------------
# fastroute.tcl          global routing layers and their capacities
# ------------------------------------------------------------------------------

# ---- capacity held back --------------------------------------------------------
# The platform holds back 20 percent on every layer, which left met3 and met4
# nearly empty and met1 crowded around the cell pins. More is held back on met1
# and met2 so that the longer routes go up and met1 is left to pin access.
set_global_routing_layer_adjustment met1      0.7
set_global_routing_layer_adjustment met2      0.5
set_global_routing_layer_adjustment met3-met5 0.2

# ---- layers --------------------------------------------------------------------
set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
