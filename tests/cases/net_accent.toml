# ------------------------------------------------------------------------------
# net_accent.toml    Net name with a letter outside ASCII
# ------------------------------------------------------------------------------

cell         = "small"
ports        = ["out", "vss"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inpé", source = "vss", body = "vss" }
