# ------------------------------------------------------------------------------
# cell_path.toml    Cell name that climbs out of the build folder
# ------------------------------------------------------------------------------

cell         = "chargeamp_ota/../../evil"
ports        = ["out", "inp", "vss"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
