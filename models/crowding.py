#!/usr/bin/env python3
"""Current crowding in the spiral's turns and leads from a two-dimensional filament solution.

Each conductor's section is split into filaments graded towards its faces. The filaments of one
conductor share its voltage drop per unit length, and the conductors carry fixed currents (the
turns of a coil the same current, a lead pair equal and opposite ones). The solution gives the
resistance per unit length over its DC value and the change of inductance per unit length from
the uniform DC distribution.

Usage:
  crowding.py solve CASE W GAP THICKNESS SHEET FREQUENCY [ACROSS UP]
  crowding.py column W THICKNESS SHEET FREQUENCY [ACROSS UP]
  crowding.py table OUTPUT_TCL OUTPUT_LIB
  crowding.py routes OUTPUT_TCL
Lengths in um, sheet resistance in ohm per square, frequency in Hz. CASE is single, turns or leads.
solve prints the resistance over DC, the change of inductance per um (H/um) and the resistance at
the frequency and at DC per um of all conductors in series (ohm/um). table writes the spiral's
tables for models/spiral.tcl and models/spiral.lib; routes writes the route model's tables, a lone
line and a line with its return beside it on TopMetal2 and TopMetal1, each with axes of its own.
"""
import math
import multiprocessing
import sys

import numpy

MU0 = 4e-7 * math.pi

# the layers of the spiral (kit ITF thickness and sheet resistance)
LAYERS = {"tm2": (3.0, 0.011), "tm1": (2.0, 0.018)}
WIDTHS = [2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0]
SPACES = [2.1, 3.0, 4.0, 5.0, 7.0, 10.0, 14.0, 20.0]
GAPS = [2.1, 3.0, 4.0, 5.0, 7.0, 10.0, 14.0, 20.0, 28.0, 40.0, 60.0]
FREQUENCIES = [1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9, 10e9, 15e9, 20e9, 30e9]
SPICE_FREQUENCY = 5e9
TABLES = [
    ("tm2_single", "single", "tm2", None),
    ("tm1_single", "single", "tm1", None),
    ("tm2_turns", "turns", "tm2", SPACES),
    ("tm2_leads", "leads", "tm2", SPACES),
    ("tm1_leads", "leads", "tm1", GAPS),
]
# the route model's lines: from each layer's least width (TM1.a, TM2.a) to the widest line
# without slits (Slt.c), a return from the least space (TM1.b, TM2.b) to 40 um, and the
# frequencies a route is taken at
ROUTE_WIDTHS = {
    "tm2": [2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 24.0, 30.0],
    "tm1": [1.64, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 24.0, 30.0],
}
ROUTE_GAPS = {
    "tm2": [2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0, 14.0, 20.0, 28.0, 40.0],
    "tm1": [1.64, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0, 14.0, 20.0, 28.0, 40.0],
}
ROUTE_FREQUENCIES = [2e9, 5e9, 10e9, 20e9]
ROUTE_TABLES = [
    ("tm2_route_single", "single", "tm2", None),
    ("tm2_route_leads", "leads", "tm2", ROUTE_GAPS["tm2"]),
    ("tm1_route_single", "single", "tm1", None),
    ("tm1_route_leads", "leads", "tm1", ROUTE_GAPS["tm1"]),
]


def graded(length, count):
    edges = length / 2 * (1 - numpy.cos(numpy.pi * numpy.arange(count + 1) / count))
    return edges[:-1], numpy.diff(edges)


def mesh(conductors, thickness, across, up):
    """Filament centres, sizes and owning conductor for strips side by side on one layer."""
    x_start, x_size = graded(1.0, across)
    y_start, y_size = graded(thickness, up)
    rows = []
    for index, (left, width) in enumerate(conductors):
        for i in range(across):
            for j in range(up):
                rows.append((left + (x_start[i] + x_size[i] / 2) * width, y_start[j] + y_size[j] / 2,
                             x_size[i] * width, y_size[j], index))
    table = numpy.array(rows)
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4].astype(int)


GAUSS_POINTS, GAUSS_WEIGHTS = numpy.polynomial.legendre.leggauss(4)


def log_distance(x, y, a, b):
    """Mean of ln r between every pair of filaments, by quadrature where they lie close."""
    dx = x[:, None] - x[None, :]
    dy = y[:, None] - y[None, :]
    with numpy.errstate(divide="ignore"):
        result = 0.5 * numpy.log(dx * dx + dy * dy)
    size = numpy.maximum(a, b)
    close = numpy.hypot(dx, dy) < 3 * numpy.maximum(size[:, None], size[None, :])
    numpy.fill_diagonal(close, False)
    first, second = numpy.nonzero(close)
    offsets = GAUSS_POINTS / 2
    weights = numpy.outer(GAUSS_WEIGHTS, GAUSS_WEIGHTS).ravel() / 4
    u = (offsets[:, None] * numpy.ones(len(offsets))[None, :]).ravel()
    v = (numpy.ones(len(offsets))[:, None] * offsets[None, :]).ravel()
    px = x[first, None] + u[None, :] * a[first, None]
    py = y[first, None] + v[None, :] * b[first, None]
    qx = x[second, None] + u[None, :] * a[second, None]
    qy = y[second, None] + v[None, :] * b[second, None]
    rx = px[:, :, None] - qx[:, None, :]
    ry = py[:, :, None] - qy[:, None, :]
    terms = 0.5 * numpy.log(rx * rx + ry * ry)
    result[first, second] = numpy.einsum("pij,i,j->p", terms, weights, weights)
    # a rectangle's geometric mean distance to itself
    numpy.fill_diagonal(result, numpy.log(0.2235 * (a + b)))
    return result


def solve(conductors, currents, thickness, sheet, frequency, across=40, up=8):
    """Resistance and inductance per unit length (ohm/m, H/m) at the frequency and at DC."""
    resistivity = sheet * thickness * 1e-6
    x, y, a, b, owner = mesh(conductors, thickness, across, up)
    area = a * b * 1e-12
    inductance = -MU0 / (2 * math.pi) * (log_distance(x, y, a, b) + math.log(1e-6))
    resistance = resistivity / area
    count = len(conductors)
    incidence = numpy.zeros((len(x), count))
    incidence[numpy.arange(len(x)), owner] = 1.0
    current = numpy.array(currents, dtype=complex)

    # DC: each conductor's current spread evenly over its section
    share = incidence * area[:, None] / (incidence * area[:, None]).sum(axis=0)
    uniform = share @ current.real
    dc_resistance = float(uniform @ (resistance * uniform))
    dc_inductance = float(uniform @ inductance @ uniform)
    if frequency <= 0:
        return dc_resistance, dc_inductance, dc_resistance, dc_inductance

    omega = 2 * math.pi * frequency
    impedance = numpy.diag(resistance) + 1j * omega * inductance
    admittance = incidence.T @ numpy.linalg.solve(impedance, incidence)
    voltage = numpy.linalg.solve(admittance, current)
    total = complex(numpy.conj(current) @ voltage)
    return total.real, total.imag / omega, dc_resistance, dc_inductance


def place(case, width, gap):
    if case == "single":
        return [(0.0, width)], [1.0]
    if case == "turns":
        return [(0.0, width), (width + gap, width)], [1.0, 1.0]
    if case == "leads":
        return [(0.0, width), (width + gap, width)], [1.0, -1.0]
    raise ValueError(f"unknown case '{case}'")


def crowding(case, width, gap, thickness, sheet, frequency, across=40, up=8):
    """Resistance over its DC value, and the change of inductance per unit length in H/um."""
    conductors, currents = place(case, width, gap)
    resistance, inductance, dc_resistance, dc_inductance = solve(
        conductors, currents, thickness, sheet, frequency, across, up)
    return resistance / dc_resistance, (inductance - dc_inductance) * 1e-6


def column(width, thickness, sheet, frequency, across=60, up=12):
    """Resistance factor of the middle column of filaments of a lone strip, from its losses."""
    resistivity = sheet * thickness * 1e-6
    x, y, a, b, owner = mesh([(0.0, width)], thickness, across, up)
    area = a * b * 1e-12
    inductance = -MU0 / (2 * math.pi) * (log_distance(x, y, a, b) + math.log(1e-6))
    omega = 2 * math.pi * frequency
    impedance = numpy.diag(resistivity / area) + 1j * omega * inductance
    ones = numpy.ones(len(x))
    flow = numpy.linalg.solve(impedance, ones)
    flow = flow / flow.sum()
    middle = numpy.abs(x - width / 2) <= a / 2 + 1e-12
    strip = flow[middle]
    loss = float((numpy.abs(strip) ** 2 * resistivity / area[middle]).sum())
    dc = resistivity / area[middle].sum()
    return loss / (abs(strip.sum()) ** 2 * dc)


def point(arguments):
    return crowding(*arguments)


def tables(entries=None, widths=None, frequencies=None):
    """Every table, its points solved by two worker processes in a fixed order."""
    entries = TABLES if entries is None else entries
    frequencies = FREQUENCIES if frequencies is None else frequencies
    result = {}
    with multiprocessing.Pool(2) as pool:
        for name, case, layer, axis in entries:
            thickness, sheet = LAYERS[layer]
            gaps = axis if axis else [0.0]
            sizes = WIDTHS if widths is None else widths[layer]
            points = [(case, width, gap, thickness, sheet, frequency)
                      for width in sizes for gap in gaps for frequency in frequencies]
            solved = numpy.array(pool.map(point, points))
            shape = (len(sizes), len(gaps), len(frequencies))
            result[name] = (axis, solved[:, 0].reshape(shape), solved[:, 1].reshape(shape))
    return result


def tcl_list(values, form):
    return "{" + " ".join(form % value for value in values) + "}"


def write_tcl(path, data):
    lines = [
        "# generated by models/crowding.py from its filament solution; run 'make crowding' to rewrite it",
        "namespace eval models::crowding {",
        "    variable widths " + tcl_list(WIDTHS, "%g"),
        "    variable frequencies " + tcl_list(FREQUENCIES, "%g"),
        "    variable spice_frequency %g" % SPICE_FREQUENCY,
        "    variable tables [dict create]",
        "}",
    ]
    for name, (axis, factor, change) in data.items():
        lines.append("")
        lines.append("dict set models::crowding::tables %s gaps %s" % (name, tcl_list(axis if axis else [0.0], "%g")))
        for label, values, form in (("factor", factor, "%.6f"), ("inductance", change, "%.6e")):
            rows = []
            for i in range(len(WIDTHS)):
                rows.append("    {" + " ".join(tcl_list(values[i, j, :], form) for j in range(values.shape[1])) + "}")
            lines.append("dict set models::crowding::tables %s %s {\n%s\n}" % (name, label, "\n".join(rows)))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_routes(path, data):
    """The route tables, each with its own widths and frequencies, for models/routes.tcl."""
    lines = [
        "# generated by models/crowding.py from its filament solution; run 'make crowding' to rewrite it",
        "namespace eval models::crowding {",
        "    variable route_tables [dict create]",
        "}",
    ]
    for name, (axis, factor, change) in data.items():
        layer = name.split("_")[0]
        lines.append("")
        lines.append("dict set models::crowding::route_tables %s widths %s" % (name, tcl_list(ROUTE_WIDTHS[layer], "%g")))
        lines.append("dict set models::crowding::route_tables %s gaps %s" % (name, tcl_list(axis if axis else [0.0], "%g")))
        lines.append("dict set models::crowding::route_tables %s frequencies %s" % (name, tcl_list(ROUTE_FREQUENCIES, "%g")))
        for label, values, form in (("factor", factor, "%.6f"), ("inductance", change, "%.6e")):
            rows = []
            for i in range(values.shape[0]):
                rows.append("    {" + " ".join(tcl_list(values[i, j, :], form) for j in range(values.shape[1])) + "}")
            lines.append("dict set models::crowding::route_tables %s %s {\n%s\n}" % (name, label, "\n".join(rows)))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def hat(variable, nodes, index):
    """Piecewise-linear weight of one node, written for ngspice's expression parser."""
    low = nodes[index - 1] if index > 0 else nodes[0] - 1.0
    high = nodes[index + 1] if index + 1 < len(nodes) else nodes[-1] + 1.0
    node = nodes[index]
    return "max(0, min((%s - %g) / %g, (%g - %s) / %g))" % (variable, low, node - low, high, variable, high - node)


def write_lib(path, data):
    column_index = FREQUENCIES.index(SPICE_FREQUENCY)
    lines = [
        "* generated by models/crowding.py from its filament solution; run 'make crowding' to rewrite it",
        "* resistance over DC and inductance change per um (H/um) at %g Hz, linear between the table's" % SPICE_FREQUENCY,
        "* widths and gaps in um, as models/spiral.tcl reads them",
    ]
    for name, (axis, factor, change) in data.items():
        gaps = axis if axis else [0.0]
        for label, values in (("factor", factor), ("inductance", change)):
            terms = []
            for i in range(len(WIDTHS)):
                for j in range(len(gaps)):
                    weight = hat("w", WIDTHS, i)
                    if axis:
                        weight += " * " + hat("g", gaps, j)
                    terms.append("%.6e * %s" % (values[i, j, column_index], weight))
            lines.append(".func crowding_%s_%s(w, g) {%s}" % (name, label, " + ".join(terms)))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def numbers(values, names, zero=("frequency",)):
    result = []
    for name, value in zip(names, values):
        number = float(value)
        if not math.isfinite(number) or number < 0 or (number == 0 and name not in zero):
            raise ValueError(f"{name} '{value}' is not a positive number")
        result.append(number)
    return result


def counts(values):
    result = [int(value) for value in values]
    if any(count < 2 for count in result):
        raise ValueError("a section needs at least 2 by 2 filaments")
    return result


def main(arguments):
    if not arguments:
        raise SystemExit(__doc__)
    command = arguments[0]
    if command == "solve" and len(arguments) in (7, 9):
        case = arguments[1]
        width, gap, thickness, sheet, frequency = numbers(
            arguments[2:7], ["width", "gap", "thickness", "sheet", "frequency"],
            ("frequency", "gap") if case == "single" else ("frequency",))
        conductors, currents = place(case, width, gap)
        resistance, inductance, dc_resistance, dc_inductance = solve(
            conductors, currents, thickness, sheet, frequency, *counts(arguments[7:9]))
        print("factor %.6f inductance %.6e resistance %.9e dc %.9e" % (
            resistance / dc_resistance, (inductance - dc_inductance) * 1e-6, resistance * 1e-6, dc_resistance * 1e-6))
    elif command == "column" and len(arguments) in (5, 7):
        values = numbers(arguments[1:5], ["width", "thickness", "sheet", "frequency"])
        print("factor %.6f" % column(*values, *counts(arguments[5:7])))
    elif command == "table" and len(arguments) == 3:
        data = tables()
        write_tcl(arguments[1], data)
        write_lib(arguments[2], data)
    elif command == "routes" and len(arguments) == 2:
        write_routes(arguments[1], tables(ROUTE_TABLES, ROUTE_WIDTHS, ROUTE_FREQUENCIES))
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
