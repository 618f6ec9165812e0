# ------------------------------------------------------------------------------
# ota_reordered.toml    OTA with its inputs swapped
# ------------------------------------------------------------------------------

cell         = "chargeamp_ota"
ports        = ["vdd", "vss", "inn", "inp", "out", "ibias"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
