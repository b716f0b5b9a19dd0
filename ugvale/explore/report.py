import dataclasses
import math
import subprocess

from ugvale.explore.path import worst
from ugvale.spice import SpiceError, workers
from ugvale.params import CIRCUITS, ROOT, write_atomic

FIGURES = "supply_figures.rst"
PLOT = "supply_sweep.png"
DERIVED = ("worst_rise", "worst_fall", "worst_delay", "worst_energy", "ratio", "path_s", "setup_s")


def plain(value):
    """Records as JSON-ready values: dataclasses as tables, tuple keys joined, infinity as text."""
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        table = {field.name: plain(getattr(value, field.name)) for field in dataclasses.fields(value)}
        for name in DERIVED:
            if hasattr(type(value), name):
                try:
                    table[name] = plain(getattr(value, name))
                except SpiceError:
                    table[name] = None
        return table
    if isinstance(value, dict):
        return {(" ".join(str(part) for part in key) if isinstance(key, tuple) else str(key)): plain(item)
                for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return value


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "no git revision"


def _time(seconds):
    if not math.isfinite(seconds):
        return "none"
    for unit, scale in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds / 1e-15:.3g} fs"


def _table(header, rows, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}   * - {row[0]}")
        lines += [f"{indent}     - {cell}" for cell in row[1:]]
    return lines + [""]


def sweep_rows(records):
    sweep = records["sweep"]
    tt = {circuit: dict(sweep["chains"][("tt", 25.0, circuit)]) for circuit in CIRCUITS}
    temperatures = sorted({temp for by_temp in sweep["paths"].values() for temp in by_temp})
    rows = []
    for vdd in sorted(sweep["paths"], reverse=True):
        row = [f"{vdd:.2f}"]
        for circuit in CIRCUITS:
            result = tt[circuit].get(vdd)
            working = result is not None and result.functional
            row += [f"{result.worst_energy * 1e15:.3g}" if working else "none",
                    _time(result.worst_delay) if working else "none"]
        row += [_time(worst(sweep["paths"][vdd][temp])) for temp in temperatures]
        rows.append(row)
    header = ["VDD (V)"] + [f"{circuit.upper()} {what}" for circuit in CIRCUITS
                            for what in ("energy (fJ)", "delay")]
    header += [f"path ss {temp:g} °C" for temp in temperatures]
    return header, rows


def floor_lines(records):
    sweep = records["sweep"]
    lines = [f"The functional floor is {sweep['floor']:.2f} V."]
    if sweep["floor_is_bound"]:
        lines[0] = f"Every test circuit still worked at the slow corner at {sweep['floor']:.2f} V, the lowest point of the grid."
    for (process, temp, circuit), chain in sorted(sweep["chains"].items()):
        vdd, last = chain[-1]
        if process == "ss" and not last.functional:
            lines.append(f"At {vdd:.2f} V (ss, {last.condition.vdd:.3f} V, {temp:g} °C) {circuit.upper()} stops: {last.reason}.")
    return lines


def length_rows(records):
    rows = []
    scores = records["choice"]["length_scores"]
    for length in sorted(records["lengths"]):
        results = records["lengths"][length]
        row = [f"{length:.2f}"]
        for circuit in CIRCUITS:
            row += [f"{results[circuit].worst_energy * 1e15:.3g}", _time(results[circuit].worst_delay)]
        paths = records["length_paths"][length]
        row += [f"{scores[f'{length:.2f}']:.3f}", _time(max(worst(edges) for edges in paths.values()))]
        rows.append(row)
    header = ["L (um)"] + [f"{circuit.upper()} {what}" for circuit in CIRCUITS
                           for what in ("energy (fJ)", "delay")]
    return header + ["energy-delay against 0.13 um", "path at ss"], rows


def search_lines(circuit, found):
    limits = found.bounds
    endings = {"balanced": f"The pair balanced after {len(found.steps)} steps.",
               "bound": f"The search stopped at the edge of the drawable set ({found.reason}).",
               "count": f"The search stopped at its count ({found.reason})."}
    lines = [circuit.upper(), "^" * len(circuit), "",
             f"Rooms from {', '.join(limits.cells)}: NMOS {limits.room['nmos']:.2f} um, "
             f"PMOS {limits.room['pmos']:.2f} um, two fingers {'allowed' if limits.fingers else 'not allowed'}.",
             endings[found.end], ""]
    rows = [[str(index + 1), f"{step.pair.nmos:.3f}", f"{step.pair.pmos:.3f}", str(step.pair.fingers),
             _time(step.rise), _time(step.fall), f"{step.ratio:.3f}", step.note or ""]
            for index, step in enumerate(found.steps)]
    return lines + _table(["step", "NMOS (um)", "PMOS (um)", "fingers", "rise", "fall", "rise over fall", "note"],
                          rows)


def figures_text(records):
    choice = records["choice"]
    lines = [f".. Written by ugvale explore (make explore) at revision {records['revision']}, do not edit",
             "", "Sweep figures", "-------------", "",
             f"These figures come from one run of ``make explore`` at revision {records['revision']}, "
             f"{records['runs']} ngspice runs in {records['seconds']:.0f} s on {workers()} cores.",
             "Energy and delay are the worst over inputs and edges at tt and 25 °C with the sweep sizes and L = 0.13 um.",
             "The path columns are the register path at the ss process and 0.9 times the grid point.", ""]
    header, rows = sweep_rows(records)
    lines += _table(header, rows)
    lines += floor_lines(records) + [""]
    lines += [f"V_C is {choice['vdd']:.2f} V, chosen by the {choice['supply']['rule']}.", ""]
    lines += ["Gate length", "~~~~~~~~~~~", ""]
    header, rows = length_rows(records)
    lines += _table(header, rows)
    lines += [f"The chosen length is {choice['l_um']:.2f} um.", "", "Width searches", "~~~~~~~~~~~~~~", ""]
    for circuit in CIRCUITS:
        lines += search_lines(circuit, records["widths"][circuit])
    lines += ["Chosen values", "~~~~~~~~~~~~~", ""]
    rows = [[circuit.upper(), f"{entry['wn_um']:.3f}", f"{entry['wp_um']:.3f}", str(entry["fingers"]),
             f"{entry['rise_over_fall']:.3f}", entry["search"]]
            for circuit, entry in choice["widths"].items()]
    lines += _table(["test circuit", "NMOS (um)", "PMOS (um)", "fingers", "rise over fall", "search"], rows)
    rows = [[name, process, f"{vdd:.3f}", f"{temp:g}"] for name, (process, vdd, temp) in choice["corners"].items()]
    lines += _table(["corner", "process", "supply (V)", "temperature (°C)"], rows)
    rows = [[key, f"{value:.3g}"] for key, value in choice["supply"]["path_ns"].items()]
    lines += ["Register path at V_C and the chosen length, by which the corner temperatures were chosen:", ""]
    lines += _table(["corner", "path (ns)"], rows)
    return "\n".join(lines)


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    sweep = records["sweep"]
    figure, (energy_axis, delay_axis) = pyplot.subplots(1, 2, figsize=(10, 4))
    for circuit in CIRCUITS:
        points = sorted((vdd, result) for vdd, result in sweep["chains"][("tt", 25.0, circuit)]
                        if result.functional and vdd in sweep["paths"])
        energy_axis.plot([vdd for vdd, _ in points], [result.worst_energy * 1e15 for _, result in points],
                         marker="o", label=circuit.upper())
        delay_axis.plot([vdd for vdd, _ in points], [result.worst_delay * 1e9 for _, result in points],
                        marker="o", label=f"{circuit.upper()} at tt")
    temperatures = sorted({temp for by_temp in sweep["paths"].values() for temp in by_temp})
    for temp in temperatures:
        points = sorted((vdd, worst(by_temp[temp])) for vdd, by_temp in sweep["paths"].items())
        delay_axis.plot([vdd for vdd, _ in points], [value * 1e9 for _, value in points], marker="s",
                        linestyle="--", label=f"path at ss, {temp:g} °C")
    delay_axis.axhline(records["budget_ns"], color="grey", linewidth=0.8)
    delay_axis.axvline(records["choice"]["vdd"], color="grey", linestyle=":")
    energy_axis.axvline(records["choice"]["vdd"], color="grey", linestyle=":")
    energy_axis.set(xlabel="VDD (V)", ylabel="worst energy per transition (fJ)", yscale="log")
    delay_axis.set(xlabel="VDD (V)", ylabel="worst delay (ns)", yscale="log")
    energy_axis.legend()
    delay_axis.legend(fontsize=7)
    figure.tight_layout()
    write_atomic(path, lambda partial: figure.savefig(partial, dpi=100, format="png"))
    pyplot.close(figure)


def write(records, doc):
    write_atomic(doc / FIGURES, figures_text(records) + "\n")
    plot(records, doc / PLOT)
