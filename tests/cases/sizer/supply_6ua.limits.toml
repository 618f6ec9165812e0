# ------------------------------------------------------------------------------
# supply_6ua.limits.toml    Limits with the supply row at 6 uA
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Supply 3.0 V to 3.6 V, junction temperature -40 C to 125 C. The crossings that
# CI does not run (ss cold, ff hot at 3.0 V, passives against transistors) are
# run once outside CI before the corners are closed.

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 3.6
temp    = -40
res     = "low"
cap     = "low"

# ------------------------------------------------------------------------------
# Binding rows
# ------------------------------------------------------------------------------

[[spec]]
name   = "supply_current"
figure = "op.idd_ua"
max    = 6
unit   = "uA"
about  = "OTA supply current, bias reference included"

[[spec]]
name   = "dc_gain"
figure = "ac.gain_db"
min    = 70
unit   = "dB"
about  = "OTA open-loop DC gain"

[[spec]]
name   = "ugf"
figure = "ac.ugf_mhz"
min    = 2
unit   = "MHz"
about  = "OTA unity-gain frequency into the integrator load"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 60
unit   = "deg"
about  = "loop-gain probe in the transfer configuration"

[[spec]]
name   = "settling"
figure = "settle.t_settle_us"
max    = 2.5
unit   = "us"
about  = "transfer phase to 0.1 % at a 200 kHz clock"

[[spec]]
name      = "offset"
figure    = "offset.c_offset_ff"
min       = -5
max       = 5
samples   = 30
statistic = "3sigma"
unit      = "fF"
about     = "residual offset after auto-zero referred to capacitance, |mean| + 3 sigma"

[[spec]]
name   = "charge_transfer"
figure = "transfer.charge_error_pct"
min    = -0.5
max    = 0.5
unit   = "%"
about  = "charge moved per transfer against (Csen - Cref) x VDD, output near the range edge"

[[spec]]
name   = "phase_margin_sample"
figure = "sample_loop.pm_deg"
min    = 60
unit   = "deg"
about  = "loop-gain probe in the sample (auto-zero) configuration, through the sample switch"

[[spec]]
name   = "start_up"
figure = "startup.t_start_us"
max    = 50
unit   = "us"
about  = "from the supply at 90 % of a 10 us ramp until bias and out hold within 1 % of their operating point, with a transistor reference"

# ------------------------------------------------------------------------------
# Binding rows under mismatch
# ------------------------------------------------------------------------------
# Every one of 30 fixed-seed samples at the typical corner must hold.

[[spec]]
name    = "supply_current_mc"
figure  = "op.idd_ua"
max     = 10
samples = 30
unit    = "uA"

[[spec]]
name    = "dc_gain_mc"
figure  = "ac.gain_db"
min     = 70
samples = 30
unit    = "dB"

[[spec]]
name    = "ugf_mc"
figure  = "ac.ugf_mhz"
min     = 2
samples = 30
unit    = "MHz"

[[spec]]
name    = "phase_margin_mc"
figure  = "loop.pm_deg"
min     = 60
samples = 30
unit    = "deg"

[[spec]]
name    = "charge_transfer_mc"
figure  = "transfer.charge_error_pct"
min     = -0.5
max     = 0.5
samples = 30
unit    = "%"
about   = "switch and dummy mismatch against the charge moved per transfer"

# ------------------------------------------------------------------------------
# Stretch rows
# ------------------------------------------------------------------------------

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_1k_db"
min     = 60
stretch = true
unit    = "dB"
about   = "OTA supply rejection at 1 kHz"

[[spec]]
name    = "area"
figure  = "chargeamp.area_um2"
max     = 20000
stretch = true
unit    = "um2"
about   = "layout area of the whole block"

[[spec]]
name    = "noise"
figure  = "noise.c_noise_rms_af"
stretch = true
unit    = "aF"
about   = "integrated noise from .noise referred to capacitance, rms per transfer"
