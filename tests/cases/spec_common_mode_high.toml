# ------------------------------------------------------------------------------
# spec_common_mode_high.toml    Common mode far above its range
# ------------------------------------------------------------------------------

kit    = "sky130A"
limits = "../../signoff/chargeamp.limits.toml"

[capacitors]
sensor_base      = "500 fF"
mim_unit         = "250 fF"
reference_units  = 2
integrator_units = 6
comparator       = "50 fF"
output_stray     = "40 fF"

[sensor]
delta_min = "-100 fF"
delta_max = "100 fF"

[clock]
frequency   = "200 kHz"
phase       = "2.45 us"
non_overlap = "50 ns"
plate_delay = "100 ns"

[bias]
common_mode = 0.81
reference   = "0.5 uA"

[margins]
binding = "20 %"
gain    = "6 dB"

[topology]
ota           = "folded_cascode"
input_pair    = "pfet"
switch        = "transmission_gate"
device_finger = "2 um"
switch_finger = "0.42 um"
