# ------------------------------------------------------------------------------
# spec_crossing_process.toml    Crossing with a process the kit does not have
# ------------------------------------------------------------------------------

kit    = "sky130A"
limits = "../../signoff/chargeamp.limits.toml"

crossing = [
    { name = "ss_cold",     process = "ss", vdd = 3.0, temp = -40, res = "low",  cap = "low"  },
    { name = "ff_hot",      process = "ff", vdd = 3.0, temp = 125, res = "low",  cap = "low"  },
    { name = "sf",          process = "xx", vdd = 3.0, temp = 27,  res = "nom",  cap = "nom"  },
    { name = "fs",          process = "fs", vdd = 3.0, temp = 27,  res = "nom",  cap = "nom"  },
    { name = "ss_cap_low",  process = "ss", vdd = 3.0, temp = 125, res = "low",  cap = "low"  },
    { name = "ff_cap_high", process = "ff", vdd = 3.6, temp = -40, res = "high", cap = "high" },
]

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
common_mode = 0.5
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
