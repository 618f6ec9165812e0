# ------------------------------------------------------------------------------
# net_digit.toml    Net name that starts with a digit
# ------------------------------------------------------------------------------

cell         = "small"
ports        = ["out", "vss"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "1inp", source = "vss", body = "vss" }
