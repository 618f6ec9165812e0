# ------------------------------------------------------------------------------
# device_underscore.toml    Device name that starts with an underscore
# ------------------------------------------------------------------------------

cell         = "small"
ports        = ["out", "inp", "vss"]
finger_width = 2.0

[[device]]
name    = "_m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
