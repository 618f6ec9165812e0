# ------------------------------------------------------------------------------
# report.py    Sizing report of a build, in Markdown
# ------------------------------------------------------------------------------

from .sizer import _row_checks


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
             "## 2 Devices", ""]
    for number, (name, prediction) in enumerate(sizing.predictions.items(), 1):
        lines += [f"### 2.{number} {name}", "",
                  f"The operating point of every device at {name}, with the currents that the mirrors give, "
                  f"is listed below.", "",
                  *device_lines(sizing.design, prediction), ""]
    return "\n".join(lines)
