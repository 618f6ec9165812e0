# ------------------------------------------------------------------------------
# device_long.toml    Device name of 33 characters
# ------------------------------------------------------------------------------

cell         = "small"
ports        = ["out", "inp", "vss"]
finger_width = 2.0

[[device]]
name    = "mmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmm"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
