# ------------------------------------------------------------------------------
# heavy_load.toml    Sensor, capacitors and period twice the default's
# ------------------------------------------------------------------------------
# The design's choices from hastesizer architecture, Section 4.1. Corners and
# limits are read from the locked limits file. Paths are relative to this file.
#
# signoff run build/heavy_load/heavy_load.toml, run once on the configuration
# that hastesizer build wrote when it first wrote one, ended SIGNOFF FAIL. The
# settle bench stopped at ff_cold with dC = +100 fF: within 5 ns after the plates
# move, out swings from -0.76 V to 4.29 V, past the sized range. The offset row has no
# bench, and the block's rows are held on the schematic. Every other row was met;
# the least dc_gain was 76.4 dB, at ss_hot.

kit    = "sky130A"
limits = "../../../signoff/chargeamp.limits.toml"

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
# does not. output_stray stands for the wiring and drain junctions on out that
# the schematic leaves out. Before it existed, extraction of the sizing with a
# tail of 6 fingers lowered the UGF at ss_hot by 4.8 %, about 35 fF of the load.

[capacitors]
sensor_base      = "1000 fF"
mim_unit         = "250 fF"
reference_units  = 4
integrator_units = 12
comparator       = "50 fF"
output_stray     = "40 fF"

[sensor]
delta_min = "-200 fF"
delta_max = "200 fF"

# ------------------------------------------------------------------------------
# Clock and bias
# ------------------------------------------------------------------------------

[clock]
frequency   = "100 kHz"
phase       = "4.95 us"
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
