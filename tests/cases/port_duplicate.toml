# ------------------------------------------------------------------------------
# port_duplicate.toml    Port listed twice
# ------------------------------------------------------------------------------

cell         = "small"
ports        = ["out", "inp", "vss", "out"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
