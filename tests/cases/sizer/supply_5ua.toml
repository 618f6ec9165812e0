# ------------------------------------------------------------------------------
# supply_5ua.toml    Default design held to a 5 uA supply limit
# ------------------------------------------------------------------------------
# The default design's choices against a copy of the limits whose supply row
# allows 5 uA. Paths are relative to this file.

kit    = "sky130A"
limits = "supply_5ua.limits.toml"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The crossings of hastesizer architecture, Section 2, at which the sizer checks
# output range and saturation. The transistor crossings take nominal passives.

crossing = [
    { name = "ss_cold",     process = "ss", vdd = 3.0, temp = -40, res = "nom",  cap = "nom"  },
    { name = "ff_hot",      process = "ff", vdd = 3.0, temp = 125, res = "nom",  cap = "nom"  },
    { name = "sf",          process = "sf", vdd = 3.0, temp = 27,  res = "nom",  cap = "nom"  },
    { name = "fs",          process = "fs", vdd = 3.0, temp = 27,  res = "nom",  cap = "nom"  },
    { name = "ss_cap_low",  process = "ss", vdd = 3.0, temp = 125, res = "low",  cap = "low"  },
    { name = "ff_cap_high", process = "ff", vdd = 3.6, temp = -40, res = "high", cap = "high" },
]

# ------------------------------------------------------------------------------
# Capacitors and sensor
# ------------------------------------------------------------------------------
# Cref and Cint are whole MIM units and follow the kit's cap corner; the sensor
# does not.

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

# ------------------------------------------------------------------------------
# Clock and bias
# ------------------------------------------------------------------------------

[clock]
frequency   = "200 kHz"
phase       = "2.45 us"
non_overlap = "50 ns"
plate_delay = "100 ns"

[bias]
common_mode = 0.5          # fraction of VDD
reference   = "0.5 uA"

# ------------------------------------------------------------------------------
# Margins and topology
# ------------------------------------------------------------------------------

[margins]
binding = "20 %"
gain    = "6 dB"

[topology]
ota           = "folded_cascode"
input_pair    = "pfet"
switch        = "transmission_gate"
device_finger = "2 um"
switch_finger = "0.42 um"
