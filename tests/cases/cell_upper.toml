# ------------------------------------------------------------------------------
# cell_upper.toml    Cell name with a capital letter
# ------------------------------------------------------------------------------

cell         = "Small"
ports        = ["out", "inp", "vss"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
