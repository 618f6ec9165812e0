# hastesizer

hastesizer sizes an auto-zeroed charge amplifier from a typed specification and
writes its SPICE netlist, GDS and LEF. Its first design is the integrator stage of a
capacitive humidity-sensor converter, built on SKY130 thick-oxide devices at 3.3 V
around a folded-cascode OTA, `chargeamp_ota`.

## 1 Set-up

Two commands do everything on a fresh machine, from the repository's root. The first
of them makes the Python environment of Section 2 in `.venv/`.

| Command | What it does |
|---|---|
| `make` | Builds or reuses the gm/ID tables, sizes the default design and writes its SPICE, GDS, LEF, predictions and sizing report under `build/` |
| `make test` | Runs the unit tests on every core, builds every view, prints the table lookups of Section 4, runs the prediction check of Section 5, runs `signoff run signoff/chargeamp.toml` whole and prints `signoff/pending` |

The default design is `specs/humidity_frontend.toml`. `make pytest PYTEST_FLAGS=-rP`
prints the output of the tests that passed too.

## 2 Tools

The project needs the tools below on PATH, and the SKY130 kit (`sky130A`) under
`$PDK_ROOT`.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: the kit's DRC, LVS, extraction, the benches over corners and mismatch, and the planted faults |
| `ngspice` | Benches and device operating points |
| `magic`, `netgen` | Extraction and LVS, called by `signoff` |
| Python 3.11 | The package, in a virtual environment with numpy, klayout, pytest and pytest-xdist from PyPI |

`signoff`'s last line is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending`, which holds each
row, cell and fault of the specification that is not met or not built yet.

`.ci/run` checks that the tools are on PATH, installs `make` and `patch` when they are
missing and runs the two commands of Section 1 in order, with `make install` and
`make tables` run and timed first. It fails when `make` leaves the SPICE, GDS, LEF or
predictions of `chargeamp_ota`, the schematic of `chargeamp` or the bench include
missing. It ends with one time line a part: install, tables, views, pytest, check
and signoff.

The parts of CI took the times below in the rehearsal of commit 967ad0e on a clean
clone, on 2 cores with an empty HOME, where `make` and `make test` took 1104 s. Signoff
took 620 s, and its checks are listed as its report timed them; they overlap, so they
add up to more.

| Part | Seconds on 2 cores |
|---|---|
| Install | 16 |
| Tables, twenty | 168 |
| Views | 8 |
| pytest | 272 |
| Prediction check | 15 |
| Signoff, DRC, LVS and extraction of the OTA | 9 |
| Signoff, benches at the corners and on 30 samples | 497 |
| Signoff, four faults | 121 |

Signoff ran the benches two at a time. The time of each bench in that run, from the
first to the last file of each of its runs, is listed below in seconds of one core,
489 s of the 497 s when halved. `python -m hastesizer.runtimes FOLDER` reads them from
a finished run's folder.

| Bench | Corners | 30 samples at tt |
|---|---|---|
| op | 4 | 16 |
| ac | 5 | 40 |
| loop | 3 | 37 |
| psrr | 1 | none |
| sample_loop | 2 | none |
| startup | 12 | none |
| settle | 89 | none |
| transfer | 57 | 553 |
| offset | none | 154 |
| noise | 5 | none |

## 3 Layout of the repository

The repository is laid out as below.

| Path | Contents |
|---|---|
| `hastesizer/` | The Python package |
| `specs/` | Design inputs (TOML) |
| `benches/` | ngspice decks and the block's command benches |
| `signoff/` | `chargeamp.toml`, the locked limits file and the pending list |
| `tests/` | pytest tests, with own inputs in `tests/cases/` and deliberate bug patches in `tests/faults/` |
| `doc/` | Hand sizing, design review table and reports |

Generated views go under `build/`, which is not committed.

## 4 Commands

The package's command line is `hastesizer`, run as `.venv/bin/python -m hastesizer` or
through the `hastesizer` script in the environment. Its commands are listed below.

| Command | What it does |
|---|---|
| `build SPEC` | Builds or reuses the tables, sizes the specification's OTA and writes its SPICE, GDS, LEF, device list and predictions; `--no-layout` leaves out the GDS and LEF |
| `draw DESIGN` | Writes the SPICE, GDS and LEF of a device list such as `build/design/chargeamp_ota.toml` |
| `tables [SPEC]` | Builds the gm/ID tables of both devices at every corner of the limits file at both finger widths, and at every other crossing of the specification at the device finger width without noise, or reuses them |
| `lookup DEVICE CORNER --l L --vgs V --vds V --vsb V` | Prints gm/ID, drain current, gds, vth and cgg of one finger; `--gm-id X` in place of `--vgs` inverts gm/ID |
| `ceiling DEVICE CORNER --l L --vds V --vsb V` | Prints the highest usable gm/ID of one finger |
| `wiring NETLIST [--net NET]` | Prints the extracted wiring capacitance on one net (default `out`) of a netlist that signoff extracted, for the specification's `output_stray` |

DEVICE is `nfet` or `pfet`, and CORNER is a corner name of the limits file (`tt`,
`ss_hot` or `ff_cold`) or a crossing name of the specification, such as `ss_cold`. The
table of that corner's process and temperature is read. Voltages are magnitudes
referred to the source. `--width` picks the 0.42 um tables of the switches in place of
the 2 um ones. A crossing has tables at the 2 um width only, unless it shares its
process and temperature with a corner of the limits file. An unknown corner name exits
with status 2 and lists the names. A request outside a table exits with status 2 and
names the device, process, temperature and quantity.

The tables lie in one cache, `build/tables/` under the folder the tool runs in, unless
`--tables DIR` or `$HASTESIZER_TABLES` names another. A table is rebuilt only when the kit's model files,
the sweep or the finger width change. The cache also keeps in `passives/` the sizer's
ngspice runs of the MIM unit, the switches and the plate resistor at each corner, each
under a key of its deck and the model files that the deck includes, so a second sizing
with the same passives starts no ngspice. The kit's mismatch coefficients of the offset
budget are kept there in the same way. Each takes one ngspice process on one thread,
and `make` runs as many at once as the machine has cores. The report "gm/ID tables of
the thick-oxide devices" gives the grid, the quantities and the accuracy of a lookup.

The first `make` on a machine builds the twenty tables of the default specification.
With the noise densities on their sub-grid, as from commit 449ca67, they took 145 s on
2 cores at that commit, against 862 s with noise on the whole grid in the CI rehearsal
of commit b37259d. They take 1.1 GB of `build/tables`, as `du` measured at commit
449ca67. A build that must make a table first prints the cache's whole path
and names `--tables DIR` and `$HASTESIZER_TABLES`, which point the tool at tables built
before.

`make bench-sizer`, outside CI, sizes the default specification on one core with warm
tables and times one ngspice `.op` of the sized OTA in the same run, on core 0 or on
the core that `CORE=N` names. Its sizing times on this machine are listed below, each
the middle of three runs. The runs of the first two rows were taken in turn on core 6,
and those of the next two rows later on core 7. The runs of the last two rows were
taken in turn on core 6 at commit cdfc5a5. The machine is shared, and runs of the same
code there differ by up to 40 %.

| Code | Sizing (s) | `.op` (s) | Ratio |
|---|---|---|---|
| Commit 9c789b5 | 30.04 | 0.68 | 44.3 |
| Commit 0eec6b8 | 7.33 | 0.71 | 10.3 |
| Commit 8b96f3c | 6.26 | 0.80 | 7.9 |
| Commit 9fe3421 | 6.22 | 0.78 | 8.0 |
| Commit c9a03c8 | 4.97 | 0.64 | 7.7 |
| Commit cdfc5a5 | 2.19 | 0.66 | 3.3 |

This meets the 3 s or less of the hastesizer architecture, Section 4.3. Tables are
stored uncompressed and mapped from the file, so a sizing run reads only the pages that
its lookups touch, and the reuse check reads a table's key alone. The passive runs are
kept in the table cache. The search relaxes the bias points of all its designs at all
corners together, on arrays. The steps of a sweep that take no value set earlier in the
same sweep are searched together, so a sweep takes four searches of the tables. The
operating points of one prediction are looked up together, and a device's sixteen
quantities are blended by one matrix product. The drain current is searched in its
logarithm. Where every current of a grid cell rises along VGS, the crossing is found
among a few VGS points instead of the whole column. The vbn2 chain's drain voltages
are solved inside their grid cell, where a lookup is linear in VDS.
`tests/cases/held_predictions.py` wrote `tests/cases/predictions_held.json` with the
code of commit 9c789b5, and a test holds the predictions within 1e-9 of it.

When a table's ngspice run fails, or the build is interrupted by Ctrl-C or SIGTERM,
the build starts no more tables, ends the ngspice runs that it started and lets the
tables being written finish. It prints `tables: stopped, N of M kept` and exits with
status 2, or 130 on an interrupt and 143 on SIGTERM. Every finished table stays and is
reused by the next build. The run folders of the ended runs are removed, and a run
that failed by itself keeps its log.

`build` and `draw` write each view under a temporary name beside its place and rename
them all once the last one is written, so a failed write leaves the folder's earlier
views as they were. A view that the folder holds read-only is not replaced, and the
build stops before any view is. Either exits with status 2 and a line
`hastesizer: PATH: reason`. With `--no-layout` they remove the cell's earlier GDS and
LEF from the folder, so that no view of another design stays beside the new netlist.

## 5 Sizer and its prediction check

`build` sizes the OTA along the hastesizer architecture, Section 4.3, from the
specification and the tables. When a binding row of the limits file can't be met at a
corner, it names the row, the corner and the shortfall, exits with status 2 and writes
nothing. A prediction inside a limit but short of the design margin of the
specification is printed as a note, and so are a current source or cascode below
ID/gds of 5 V and a crossing of the specification whose gain falls below the dc_gain
limit. A near tie in the search is a note too. It names the choice taken and another
whose ranked figures lie within one part in a million of its own, so that a small move
of the predictions could swap them. The default specification has none.

The settling row's limit is the lesser of the limits file's and the transfer phase
less the plate delay and two phase edges of 3 ns, so that the output settles before
the transfer switch opens. A prediction past the phase is refused with the clock's
figures.

The DC gain is predicted with `out` at VCM and at each bench end point, 20 mV inside
the corner's sized output range, with the output stack solved at each. The gain counts
the conductance of each output device's substrate current, which BSIM's gds leaves out
and which lowers the gain by up to 6 dB at the top of the range at ff_cold; the tables
keep it as `gsub`, the slope of `isub` against VDS. The least of the three gains is the
dc_gain prediction. Each side's output stack is chosen by the gain at VCM and at the end
point where it has the least headroom, against the design target at the corners and
against the limit at the crossings. Then the vbn2 chain, its current and the fingers of
each of its three series elements, is chosen for the highest least margin of the gain
over the corners and crossings. When no choice of lengths and cascode shares holds a
side's gain at every corner, the refusal names the nearest choice and its worst miss,
the corner and the gain against the design target. When the output range at a corner
is wider than the output stacks hold, so that an end of it leaves the tables, the
refusal says so and names the keys that narrow it. The predicted phase margins follow each loop's phase
up from 1 kHz to its crossover, so that a phase beyond -180 deg is read as a negative
margin and never as a wrapped positive one.

Every key of the specification changes the sizing or the views, as
`tests/test_spec_keys.py` shows key by key. `topology.ota` and `topology.switch` take
one value each, and `topology.input_pair` takes `pfet` only, since the tool draws no
nfet pair yet. Any other value is refused with the file, the key and the reason.

The views of the default design lie under `build/`, as listed below.

| File | Contents |
|---|---|
| `spice/chargeamp_ota.spice` | Schematic netlist, one instance a finger, each with the ad, as, pd and ps of the diffusion that the layout draws for it |
| `spice/chargeamp.spice` | Schematic of the integrator block, one subcircuit a cell |
| `spice/chargeamp_bench.spice` | Bench include: sensor, load, bias, clock and MIM unit of the specification, and the block's switch cells under names of their own |
| `gds/chargeamp_ota.gds`, `lef/chargeamp_ota.lef` | Layout and its abstract |
| `design/chargeamp_ota.toml` | Device list that `draw` reads |
| `predictions.json` | Fingers, lengths, currents and gate voltages of every device, and at each corner the node voltages, every device's operating point, the bench end points, the gains at VCM and at both end points, UGF, the phase margins of the transfer and sample loops, slew, settling time, supply current, the sized output range and the bound on the start-up device's current, unrounded; at the corner of nominal capacitance the offset budget, and at each corner the predicted noise; at each crossing the range, the end points, the three gains, the saturation figures and the start-up bound |

`make check-sizer` simulates the emitted netlist with ngspice at every corner of the
limits file, as a follower at VCM for the gm of each device, in the ac bench for
the DC gain and UGF, in the transfer network of `benches/loop_network.sp` for the
phase margin and crossover of the transfer loop, and in `benches/sample_loop.sp` for
those of the auto-zero loop, and compares each with the prediction. The follower also
gives the start-up device's VGS and current. The transfer network takes Cint, Cref, the plate resistor and the
switches' capacitances from the bench include, and the check adds the specification's
`output_stray` on out, which the prediction counts. The ac bench takes the
specification's load and bias from the bench include that `build` writes,
`spice/chargeamp_bench.spice`, which it names as `$ROOT/build/spice/chargeamp_bench.spice`.
signoff puts the project's root for `$ROOT`, and the check puts its `--out` folder for
`$ROOT/build`, so both simulate the load of the specification that was built. The
check stops with a message that names the include when it is missing. The tool states its
factors below. The check prints one line a comparison and ends with the worst miss,
if any, and exits non-zero on a miss or on a simulation that fails.

| Figure | Prediction against ngspice |
|---|---|
| gm of each device | within 1.25 times |
| UGF | within 1.25 times |
| DC gain at VCM and at each end point, each against its own prediction | within 3 dB |
| Phase margin of the transfer network and of the sample loop | within 3 deg |
| Crossover of the transfer network and of the sample loop | within 1.25 times |
| gm of a device that carries no current | below 1 nS |
| VGS of the start-up device | within 30 mV |
| Current of the start-up device | at most the predicted bound |
| Input noise at 1 kHz and at 1 MHz, and the OTA's noise of one transfer, in `benches/noise.sp` | within 1.5 times |

With `--extracted NETLIST` the check runs the ac and transfer-network benches on an
extracted netlist of the OTA, such as `build/signoff/chargeamp/netlists/chargeamp_ota.spice`,
and compares gain, UGF, phase margin and crossover only, without the added wiring.
This run is not part of `make test`.

The fault `gmid_swap` of `signoff/chargeamp.toml` plants `tests/faults/gmid_swap.patch`,
which draws the devices from gm x (gm/ID) in place of gm / (gm/ID), and the check
must name its miss.

The wide-swing bias has a second state, with vbn2 near 0 V and ibias at VDD, which
`.op` never finds. The OTA therefore holds a start-up device, an nfet of one finger
from vbp1 to vbn2 with its gate on ibias. It conducts while ibias stands above vbn2,
and in operation its gate lies below its source. The sizer bounds its
current there by the table's current at a VGS 30 mV above its own, but not below 0 V,
and at a VSB no higher than the table's top. It takes the first length whose bound,
with the design margin, stays below 2.5 nA at every corner and crossing, as the
hastesizer architecture, Section 4.3, step 8, asks. The report "chargeamp_ota, sized
and laid out", Section 10, gives its figures and those of the auto-zero loop.


## 6 Integrator block and its benches

`build` also writes the schematic of the whole integrator stage, `chargeamp`, with one
subcircuit a cell: the sized OTA, the sample and transfer switches with their dummies,
the reset switch, four phase buffers, two plate drivers with their poly resistors, and
Cref and Cint as kit MIM units. Its pins are those of the hastesizer architecture,
Section 1.2. The block has no layout yet, so `signoff` holds its rows on the schematic
and keeps them open in `signoff/pending`.

The benches of the block, and the ac bench of the OTA, are command benches, because
each needs the corner's sized output range from the build's `predictions.json` or a netlist
changed at named nets. Each runs its deck body from `benches/` through
`benches/runner.py` and prints its figures as `name = number`. They and the OTA's
plain decks that the block's rows use are listed below.

| Bench | Cell | Figures |
|---|---|---|
| `ac` | chargeamp_ota | `gain_vcm_db`, `gain_low_db` and `gain_high_db` with `out` held at VCM and at each bench end point by a source in series with the DC-closing inductor, inp at VCM; `gain_db`, the least of the three; `ugf_mhz` at VCM |
| `loop` | chargeamp | `pm_deg`, `loop_ugf_mhz` by Tian's probe at the OTA's input gates on `sum`, transfer phase held |
| `loop_network` | chargeamp_ota | `network_pm_deg`, the second figure of the transfer loop in a bench-built network |
| `settle` | chargeamp | `t_settle_us` and `drift_uv_per_us` of a transfer stretched to 20 us, at dC of -100 fF and +100 fF |
| `transfer` | chargeamp | `charge_error_pct` against (Csen - Cref) x VDD, with Cref the run's own, the charge that it delivers into `sum` over the voltage moved across it; `charge_error_delivered_pct` against the charge delivered into `sum`, and `charge_error_nominal_pct` against the kit's nominal Cref |
| `psrr` | chargeamp_ota | `psrr_1k_db` of the follower loaded by the integrator load |
| `sample_loop` | chargeamp_ota | `pm_deg`, `ugf_mhz` of the auto-zero loop by Tian's probe at the OTA's inverting input, with the block's switch cells as kit devices around it |
| `offset` | chargeamp | `c_offset_ff`, the mean step at dC = 0 over the gain, and `g_mv_per_ff`, the gain, from a reset and four cycles at dC = 0 and a second reset and four cycles at dC = +50 fF in one sample, with the sensor at the sizer's Cref at tt |
| `noise` | chargeamp_ota | `c_noise_rms_af`, the noise of one transfer referred to capacitance, from `.noise` on the OTA in the transfer network weighted for the two samples of a transfer, with the switches' kT/C by hand; its thermal, flicker and kT/C parts apart |
| `noise_transient` | chargeamp | `c_noise_tran_af`, the rms charge of 200 transfers of the block at tt with the OTA's input noise as a PWL source of fixed seed, beside the `.noise` figure and their ratio; no row reads it, and `make noise-transient` runs it outside CI |
| `startup` | chargeamp_ota | `t_start_us`, the latest of `t_supply_us` after a 10 us supply ramp, `t_reference_us` after the reference steps on 20 us later, and `t_forced_us` after a start from the bias's zero-current state forced by initial conditions |

Every bench that moves `out` prints `out_min_v` and `out_max_v` and ends with an
ngspice error when `out` leaves the sized output range, so a clipped integrator never
yields a figure. The start-up bench is the exception, as its `out` rises from 0 V by
design. It takes each node's band from the `.op` of the same deck, and a node that
ends a run outside its band gives that run's whole length after its start, 101 us,
80 us or 110 us, so a bias held in its second state fails the row. It prints no error then,
because signoff counts a run that ends in an error as no catch of the fault
`startup_removed`. The report "The integrator block chargeamp on its schematic" gives
the figures at the three corners with the run that made them.

The transfer bench meters every capacitor that joins `sum` to `cref_top` or to
`cint_top`, so that on an extracted block the capacitance between the plates' metals,
which lies beside the MIM device, counts in Cref and in the charge moved onto Cint. A
plate that does not finish its swing lowers the charge that it delivers but not the
reference, so it shows in `charge_error_pct`.

The offset bench runs once a mismatch sample, and signoff keeps the sample's mismatch
across `alterparam` and `reset`. It takes the gain and the step at dC = 0 from the
second to the fourth transfer after each reset, and lets ngspice choose its step up to
20 ns between the phase edges, 5.5 s of one core a sample in the run of commit c3c81f1.
Where four steps of 50 fF would move `out` by more than 0.45 V, it takes a smaller step
of dC. The sizer predicts the same figure as a budget at the corner of nominal
capacitance, from the kit's mismatch coefficients of the MIM unit and of the
thick-oxide threshold: the OTA's input offset left by finite gain, the switches'
injected charge and Cref against the sensor's C0. `predictions.json` holds it under
`offset`, and the sizing report lists its terms. The report "The integrator block
chargeamp on its schematic" compares it with the 30 samples.

The sizer also predicts the OTA's input noise at 1 kHz and 1 MHz and the noise of one
transfer at each corner, from the tables' noise densities of the pair, the sinks and
the top sources, and writes them to `predictions.json` under `noise`. `make
check-sizer` compares them with the noise bench within a factor of 1.5. The report
"Noise of the integrator, referred to capacitance" gives the figures, the comparison
with the transient run, and the noise as a share of one count.

`make crossings`, outside CI, runs every bench of `signoff/chargeamp.toml` through
`signoff sim` at each crossing of the default specification. It writes
`build/crossings/chargeamp_crossings.toml`, which includes the project's configuration
and adds the crossings as corners, and keeps each run's output and the figures and row
lines that signoff printed in `build/crossings/`. The benches run on the extracted OTA
and the block's schematic. The report "The integrator block at the crossings" gives
the figures with the run that made them.


## 7 Specification of a new sensor

A new sensor starts from a copy of `specs/humidity_frontend.toml` and of
`signoff/chargeamp.limits.toml`, with the copy's `limits` key naming the copied limits
file. The limits file holds the corners and rows, and the specification holds the
design's choices. Every key of the specification is listed below. A quantity is a
number and its unit, with an SI prefix or none, such as `"500 fF"`, `"1.2e-12 F"` or
`"0.5 µA"`, and a value outside its range is refused with the file, the key and the
reason. A folder given as the specification is refused with its path, an unknown key
with the keys of its table, and a unit in another case with the prefixes.

| Key | Meaning | Unit | Range |
|---|---|---|---|
| `kit` | Process kit under `$PDK_ROOT` | name | `sky130A` |
| `limits` | Limits file, relative to the specification | path | an existing file |
| `crossing` | Crossings checked for range and saturation, each a name, process, vdd, temp, res and cap | table | vdd 3.0 V to 3.6 V, temp -40 C to 125 C, res equal to cap |
| `capacitors.sensor_base` | Sensor at dC = 0, C0 | F | 10 fF to 100 pF |
| `capacitors.mim_unit` | One MIM unit of Cref and Cint at nominal capacitance | F | 10 fF to 10 pF |
| `capacitors.reference_units` | MIM units of Cref | count | 1 to 64 |
| `capacitors.integrator_units` | MIM units of Cint | count | 1 to 64 |
| `capacitors.comparator` | Load of the comparator on out | F | 1 fF to 10 pF |
| `capacitors.output_stray` | Wiring on out, which the schematic leaves out | F | 0.1 fF to 10 pF |
| `sensor.delta_min`, `sensor.delta_max` | Range of dC | F | below C0 in size, delta_min below delta_max |
| `clock.frequency` | Clock | Hz | 1 kHz to 10 MHz |
| `clock.phase` | Each of the sample and transfer phases | s | 10 ns to 500 us, two phases and two non-overlaps within the period |
| `clock.non_overlap` | Gap between the phases | s | 1 ns to 100 us |
| `clock.plate_delay` | Delay of `phi_p` after a phase rises | s | 1 ns to 100 us, shorter than the phase |
| `bias.common_mode` | VCM as a fraction of VDD | number | 0.5 to 0.525 |
| `bias.reference` | Reference current into ibias | A | 10 nA to 100 uA |
| `margins.binding` | Design margin on each binding row | % | 0 % to 100 % |
| `margins.gain` | Design margin on the DC gain | dB | 0 dB to 40 dB |
| `topology.ota` | OTA | name | `folded_cascode` |
| `topology.input_pair` | Input pair | name | `pfet` |
| `topology.switch` | Sample and transfer switches | name | `transmission_gate` |
| `topology.device_finger` | Finger width of the OTA's devices | m | 0.42 um to 100 um on the 0.005 um grid; the layout draws 2 um |
| `topology.switch_finger` | Finger width of the switches | m | 0.42 um to 100 um on the 0.005 um grid |

The range of `bias.common_mode` is the range in which the default sensor's design sizes
and its prediction check holds. `doc/ota_report/common_mode.py` sized the default
specification at eleven values of the common mode and checked each design that sized,
on the code of commit a0bd0c9. 0.5, 0.5125 and 0.525
size with all 105 comparisons inside. 0.54 and 0.55 size, but the sample loop's phase
margin lies 7.93 deg and 3.60 deg from ngspice at ff_cold, against 3 deg. 0.475 and
0.45 miss the gain's design target at ss_hot's low end point by 2.05 dB and 10.46 dB,
and 0.35, 0.4, 0.6 and 0.65 find no operating point for an output stack at an end
point. The range's bottom, 0.5, is the default specification, and its middle and top
are the cases `tests/cases/sizer/common_mode_0p5125.toml` and
`tests/cases/sizer/common_mode_0p525.toml`, sized and checked in CI.

The sizer searches the bias branches and the folding branches for the least supply.
The vbp1, vbp2 and vbn2 branches are counted in unit currents of half of
`bias.reference`, and the folding cascodes' current as a share of the pair's side
current, never below one. It takes the setting of least supply at which every other
row holds with its design margin and every crossing that the chosen lengths hold stays
held, and the sizing report names, for each branch above its least setting, the row
that the next lower setting misses. The default design's predicted supply fell from
5.75 uA to 5.50 uA at every corner, as the vbp1 branch went from two unit currents to
one. The vbp2 branch stays at two, since one unit current misses dc_gain at ss_hot,
75.36 dB against the design target of 76 dB. The `signoff run` of commit 9c789b5,
which brought the search, read 5.5354 uA to 5.5626 uA over the three corners. Against a copy
of the limits with the supply row at 6 uA the default sizes with a note, and at 5 uA it
is refused, naming the least supply of 5.50 uA and what sets each of its branches.
With `bias.reference` at 0.25 uA it sizes at 4.25 uA. The cases lie in
`tests/cases/sizer/` as `supply_6ua.toml`, `supply_5ua.toml` and
`reference_0p25ua.toml`.

A specification of another sensor is built and checked into a folder of its own as
below. The tables stay in the one cache, `build/tables`, unless `--tables DIR` or
`$HASTESIZER_TABLES` names another, so a second folder builds no tables of its own.

    .venv/bin/python -m hastesizer build specs/mine.toml --out build/mine
    .venv/bin/python -m hastesizer.check specs/mine.toml --out build/mine --work build/mine/check
    signoff run build/mine/mine.toml

`build` writes beside the views a signoff configuration named after the specification,
`mine.toml` here, which includes the specification's own limits file. Its command
benches take the build folder after `--out`, and its plain decks are copies in
`build/mine/benches/` whose bench include is that folder's. Every command bench stops
with an error when the predictions of its folder belong to another design than the
netlist under test, judged by the OTA's fingers of each type, width and length. The
configuration holds no faults, and signoff keys its open items by its name, so the
project's `signoff/pending` does not cover it; run it from the project's root. A
specification may not be named `chargeamp`, which is the project's own configuration.

While it builds, the tool prints each table as it finishes with the count and the
time left, and one line a sizing stage. Beside the views it writes `sizing_report.md`,
generated and marked so. It gives each binding row that the sizer predicts with its
worst corner and its margin to the design target, which of the two settling limits
binds, the binding rows that the sizer does not predict or predicts without mismatch
only, the row or rule that sets each part's size, every note that the build printed,
the crossings with their range and gains, and every device's current, gm/ID, VDS and
ID/gds at each corner.
