# ------------------------------------------------------------------------------
# report.py    Sizing report of a build, in Markdown
# ------------------------------------------------------------------------------

from .sizer import (CEILING_SHARE, STARTUP_CURRENT, _gain_target, _knob_words, _limit, _row_checks,
                    _units_words, folding_words)

# The figure of the offset bench, which the sizer predicts as a budget.
OFFSET_FIGURE = "offset.c_offset_ff"


def worst(values, minimum):
    """The corner whose figure lies nearest its limit: the least for a lower limit, else the greatest."""
    if not values:
        raise ValueError("no corner to choose from")
    pick = min if minimum is not None else max
    return pick(values, key=values.get)


def row_lines(spec, predictions):
    lines = ["| Row | Limit | Design target | Worst corner | Predicted | Margin to the target |",
             "|---|---|---|---|---|---|"]
    for row, figure, scale, unit, minimum, maximum, target, limit in _row_checks(spec):
        values = {name: figure(prediction) for name, prediction in predictions.items()}
        name = worst(values, minimum)
        value = values[name]
        share = value / target - 1 if minimum is not None else target / value - 1
        bound = f"at least {minimum / scale:g}" if minimum is not None else f"at most {maximum / scale:.4g}"
        source = "" if limit.startswith("the limit of") else " (the clock)"
        lines.append(f"| {row}{source} | {bound} {unit} | {target / scale:.4g} {unit} | {name} | "
                     f"{value / scale:.4g} {unit} | {share * 100:+.1f} % |")
    return lines


def _fingers(sizing, name):
    return sizing.design.device(name).fingers


def size_lines(sizing):
    """Each part of the OTA with its size and the row or rule that sets it."""
    spec, knobs = sizing.spec, sizing.knobs
    worst_corner = sizing.predictions[sizing.sizing_corner]
    ugf_target = _limit(spec, "ugf")[0] * (1 + spec.margins.binding)
    _, gain_target = _gain_target(spec)
    lines = ["| Part | Size | Set by |", "|---|---|---|"]
    lines.append(f"| Pair and tail | {_fingers(sizing, 'in_a')} fingers a side, tail of {_fingers(sizing, 'tail')} "
                 f"fingers | ugf at {sizing.sizing_corner}, the corner that asks for the most current: "
                 f"{worst_corner.ugf / 1e6:.4g} MHz predicted against the design target of {ugf_target / 1e6:.4g} MHz, "
                 f"with the pair at gm/ID {sizing.pair_gm_id:.2f}, {CEILING_SHARE:.0%} of its ceiling there |")
    share = knobs.cascode_current_share
    lines.append(f"| Sinks | {_fingers(sizing, 'sink_a')} fingers each | the tail and the folding share: each sink "
                 f"carries the pair's side current and its cascode's, so that it never starves while slewing |")
    lines.append(f"| Folding cascodes and top sources | {folding_words(share)}, "
                 f"{_fingers(sizing, 'top_a')} fingers a top source | {_supply_reason(sizing, 'cascode_current_share')} |")
    branches = (("vbp1", _units_words(knobs.vbp1_units), "vbp1_units"),
                ("vbp2", _units_words(knobs.vbp2_split[0]), "vbp2_split"),
                ("vbn2", _units_words(knobs.vbn2_split[0]), "vbn2_split"))
    for name, size, key in branches:
        lines.append(f"| {name} bias branch | {size} | {_supply_reason(sizing, key)} |")
    for side, edge, pole in (("n", "low", "folding pole"), ("p", "high", "pole of the mirror path")):
        name, prediction = min(sizing.predictions.items(), key=lambda item: item[1].gains[edge])
        lines.append(f"| {'NMOS' if side == 'n' else 'PMOS'} output stack | {_knob_words(knobs, side)} | dc_gain at "
                     f"the {edge} end point: {prediction.gains[edge]:.2f} dB at {name} against the design target "
                     f"of {gain_target:g} dB; among the choices that hold it, the highest {pole} |")
    chain, elements = knobs.vbn2_split
    lines.append(f"| vbn2 chain | {chain} unit current{'s' if chain > 1 else ''} on {elements} "
                 f"finger{'s' if elements > 1 else ''} an element | the highest least margin of the gain over the "
                 f"corners and crossings, among the chains that meet every design target |")
    bound = max(prediction.startup.bound for prediction in (*sizing.predictions.values(), *sizing.crossings.values()))
    lines.append(f"| Start-up device | one finger, L = {knobs.startup_length:g} um | the first length whose current "
                 f"in operation stays below {STARTUP_CURRENT * 1e9:g} nA with the design margin at every corner and "
                 f"crossing; its bound is {bound * 1e12:.3g} pA |")
    return lines


def _supply_reason(sizing, key):
    reason = sizing.supply_reasons.get(key)
    if reason is None:
        return "the least supply, at the least setting that the search allows"
    return f"the least supply, since one step lower misses {reason}"


def settling_words(spec):
    """Which of the two settling limits binds, the limits file's or the clock's."""
    limits = {words.startswith("the limit of"): maximum
              for row, _, _, _, _, maximum, _, words in _row_checks(spec) if row == "settling"}
    own, clock = limits[True], limits[False]
    binding = "the clock's phase, less the plate delay and two switch edges," if clock < own else "the limits file's row"
    return (f"Of the two limits on settling, {binding} binds, at {min(own, clock) * 1e6:.4g} us against "
            f"{max(own, clock) * 1e6:.4g} us.")


def crossing_lines(sizing):
    lines = ["| Crossing | Process, VDD, temperature, passives | Output range (V) | Gain low / VCM / high (dB) |",
             "|---|---|---|---|"]
    for name, prediction in sizing.crossings.items():
        corner = prediction.corner
        gains = " / ".join(f"{prediction.gains[label]:.2f}" for label in ("low", "vcm", "high"))
        lines.append(f"| {name} | {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, "
                     f"cap {corner.cap} | {prediction.range[0]:.3f} to {prediction.range[1]:.3f} | {gains} |")
    return lines


def unpredicted_lines(spec):
    """The binding rows that the sizer does not predict, or predicts without mismatch only."""
    predicted = {row for row, *_ in _row_checks(spec)}
    figures = {row.figure for row in spec.limits.rows if row.name in predicted}
    lines = []
    for row in spec.limits.rows:
        if row.stretch or row.name in predicted:
            continue
        if row.figure == OFFSET_FIGURE:
            lines.append(f"- {row.name} ({row.figure}, {row.samples} samples): predicted as the budget of "
                         f"Section 5, not checked")
        elif row.samples and row.figure in figures:
            lines.append(f"- {row.name} ({row.figure}, {row.samples} samples): predicted without mismatch only")
        else:
            lines.append(f"- {row.name} ({row.figure}): not checked by the sizer")
    return lines


def offset_lines(budget):
    rows = (("OTA input offset, sigma", f"{budget.input_offset * 1e3:.3g} mV"),
            ("Left after auto-zero, sigma", f"{budget.residual * 1e9:.3g} nV"),
            ("Finite gain, sigma", f"{budget.finite_gain * 1e15:.3g} fF"),
            ("Switch injection, sigma", f"{budget.injection * 1e15:.3g} fF"),
            ("Cref against C0, sigma", f"{budget.reference * 1e15:.3g} fF"),
            ("Mean", f"{budget.mean * 1e15:.3g} fF"),
            ("Sigma", f"{budget.sigma * 1e15:.3g} fF"),
            ("Mean and 3 sigma", f"{budget.total * 1e15:.3g} fF"))
    return ["| Term | Value |", "|---|---|", *(f"| {term} | {value} |" for term, value in rows)]


def device_lines(design, prediction):
    lines = ["| Device | Fingers | L (um) | Current (uA) | gm/ID (1/V) | VDS (V) | ID/gds (V) |",
             "|---|---|---|---|---|---|---|"]
    for device in design.devices:
        point = prediction.devices[device.name]
        if point.current:
            figures = f"{point.current * 1e6:.4g} | {point.gm_id:.3g} | {point.vds:.3f} | {point.early:.3g}"
        else:
            figures = "0 | off | - | -"
        lines.append(f"| {device.name} | {device.fingers} | {device.length:g} | {figures} |")
    return lines


def report_text(sizing):
    spec = sizing.spec
    lines = [f"<!-- sizing_report.md, written by hastesizer build from {spec.path}; generated, not edited -->", "",
             f"# Sizing report of {sizing.design.cell}", "",
             "## 1 Binding rows", "",
             "Each binding row that the sizer predicts is listed below with its worst corner and the share by "
             "which the prediction there clears the design target.", "",
             *row_lines(spec, sizing.predictions), "",
             settling_words(spec), "",
             "The binding rows that the sizer does not predict, or predicts without mismatch only, are listed "
             "below; signoff judges them.", "",
             *unpredicted_lines(spec), "",
             "## 2 What sets each size", "",
             "Each part of the OTA is listed below with the row or rule that sets its size.", "",
             *size_lines(sizing), "",
             "## 3 Notes", "",
             "The notes that the build printed are listed below.", "",
             *([f"- {note}" for note in sizing.notes] or ["- none"]), "",
             "## 4 Crossings", "",
             "The crossings of the specification are listed below with their predicted range and gains. The "
             "sizer judges them against the limits, not the design targets, and a miss is a note.", "",
             *crossing_lines(sizing), "",
             "## 5 Offset budget", "",
             f"The residual offset after auto-zero at {sizing.offset.corner}, referred to capacitance, is "
             f"predicted from the kit's mismatch coefficients as listed below. The finite gain's term counts "
             f"what auto-zero leaves of the input offset as if it did not cancel between the phases, and "
             f"the switches' injection has no mean, since each dummy takes back the half that its pass "
             f"fingers give the held side.", "",
             *offset_lines(sizing.offset), "",
             "## 6 Devices", ""]
    for number, (name, prediction) in enumerate(sizing.predictions.items(), 1):
        lines += [f"### 6.{number} {name}", "",
                  f"The operating point of every device at {name}, with the currents that the mirrors give, "
                  f"is listed below.", "",
                  *device_lines(sizing.design, prediction), ""]
    return "\n".join(lines)
