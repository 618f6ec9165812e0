# ------------------------------------------------------------------------------
# ota_duplicate_out.toml    OTA with out twice and no ibias
# ------------------------------------------------------------------------------

cell         = "chargeamp_ota"
ports        = ["vdd", "vss", "inp", "inn", "out", "out"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
