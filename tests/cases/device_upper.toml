# ------------------------------------------------------------------------------
# device_upper.toml    Device name with a capital letter
# ------------------------------------------------------------------------------

cell         = "small"
ports        = ["out", "inp", "vss"]
finger_width = 2.0

[[device]]
name    = "M1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
