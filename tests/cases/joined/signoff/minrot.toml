# fake project configuration for the joined netlist tests

[library]
cells = ["alpha", "beta", "gamma"]

[[cell]]
name   = "alpha"
bench  = "other"

[[cell]]
name      = "beta"
layout    = "build/layout/beta.gds"
extracted = "build/layout/beta_merged.spice"

[[bench]]
name = "other"
