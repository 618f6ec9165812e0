# ------------------------------------------------------------------------------
# port_space.toml    Port name with a space
# ------------------------------------------------------------------------------

cell         = "small"
ports        = ["out", "in p", "vss"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "in p", source = "vss", body = "vss" }
