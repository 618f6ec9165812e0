# ------------------------------------------------------------------------------
# sized.toml    An earlier sizer device list of chargeamp_ota
# ------------------------------------------------------------------------------
# The sizer wrote it for the default specification before the load held the
# output stray capacitance, with a tail of 6 fingers. It is kept as a layout case.
# The start-up device of one finger at L = 1 um is added, since the floorplan places it.

cell         = "chargeamp_ota"
ports        = ["vdd", "vss", "inp", "inn", "out", "ibias"]
finger_width = 2.0

[[device]]
name    = "in_a"
type    = "pfet"
fingers = 12
length  = 1.5
nets    = { drain = "fa", gate = "inp", source = "tail", body = "tail" }

[[device]]
name    = "in_b"
type    = "pfet"
fingers = 12
length  = 1.5
nets    = { drain = "fb", gate = "inn", source = "tail", body = "tail" }

[[device]]
name    = "in_dummy"
type    = "pfet"
fingers = 4
length  = 1.5
nets    = { drain = "tail", gate = "tail", source = "tail", body = "tail" }

[[device]]
name    = "tail"
type    = "pfet"
fingers = 6
length  = 4
nets    = { drain = "tail", gate = "vbp1", source = "vdd", body = "vdd" }

[[device]]
name    = "sink_a"
type    = "nfet"
fingers = 6
length  = 4
nets    = { drain = "fa", gate = "ibias", source = "vss", body = "vss" }

[[device]]
name    = "sink_b"
type    = "nfet"
fingers = 6
length  = 4
nets    = { drain = "fb", gate = "ibias", source = "vss", body = "vss" }

[[device]]
name    = "ncas_a"
type    = "nfet"
fingers = 12
length  = 4
nets    = { drain = "mirror", gate = "vbn2", source = "fa", body = "vss" }

[[device]]
name    = "ncas_b"
type    = "nfet"
fingers = 12
length  = 4
nets    = { drain = "out", gate = "vbn2", source = "fb", body = "vss" }

[[device]]
name    = "pcas_a"
type    = "pfet"
fingers = 3
length  = 6
nets    = { drain = "mirror", gate = "vbp2", source = "pa", body = "vdd" }

[[device]]
name    = "pcas_b"
type    = "pfet"
fingers = 3
length  = 6
nets    = { drain = "out", gate = "vbp2", source = "pb", body = "vdd" }

[[device]]
name    = "top_a"
type    = "pfet"
fingers = 3
length  = 4
nets    = { drain = "pa", gate = "mirror", source = "vdd", body = "vdd" }

[[device]]
name    = "top_b"
type    = "pfet"
fingers = 3
length  = 4
nets    = { drain = "pb", gate = "mirror", source = "vdd", body = "vdd" }

[[device]]
name    = "ref"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "nref", gate = "ibias", source = "vss", body = "vss" }

[[device]]
name    = "ref_cascode"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "ibias", gate = "vbn2", source = "nref", body = "vss" }

[[device]]
name    = "vbp1_sink"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "nb1", gate = "ibias", source = "vss", body = "vss" }

[[device]]
name    = "vbp1_sink_cascode"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "vbp1", gate = "vbn2", source = "nb1", body = "vss" }

[[device]]
name    = "vbp1_diode_cascode"
type    = "pfet"
fingers = 2
length  = 6
nets    = { drain = "vbp1", gate = "vbp2", source = "pb1", body = "vdd" }

[[device]]
name    = "vbp1_diode"
type    = "pfet"
fingers = 2
length  = 4
nets    = { drain = "pb1", gate = "vbp1", source = "vdd", body = "vdd" }

[[device]]
name    = "vbn2_source"
type    = "pfet"
fingers = 1
length  = 4
nets    = { drain = "vbn2", gate = "vbp1", source = "vdd", body = "vdd" }

[[device]]
name    = "vbn2_diode_top"
type    = "nfet"
fingers = 1
length  = 20
nets    = { drain = "vbn2", gate = "vbn2", source = "vbn2_m1", body = "vss" }

[[device]]
name    = "vbn2_diode_middle"
type    = "nfet"
fingers = 1
length  = 20
nets    = { drain = "vbn2_m1", gate = "vbn2", source = "vbn2_m2", body = "vss" }

[[device]]
name    = "vbn2_diode_bottom"
type    = "nfet"
fingers = 1
length  = 20
nets    = { drain = "vbn2_m2", gate = "vbn2", source = "vss", body = "vss" }

[[device]]
name    = "vbp2_sink"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "vbp2", gate = "ibias", source = "vss", body = "vss" }

[[device]]
name    = "vbp2_diode"
type    = "pfet"
fingers = 1
length  = 20
nets    = { drain = "vbp2", gate = "vbp2", source = "vdd", body = "vdd" }

[[device]]
name    = "startup"
type    = "nfet"
fingers = 1
length  = 1
nets    = { drain = "vbp1", gate = "ibias", source = "vbn2", body = "vss" }
