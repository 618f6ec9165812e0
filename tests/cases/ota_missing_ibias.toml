# ------------------------------------------------------------------------------
# ota_missing_ibias.toml    OTA without its ibias port
# ------------------------------------------------------------------------------

cell         = "chargeamp_ota"
ports        = ["vdd", "vss", "inp", "inn", "out"]
finger_width = 2.0

[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
