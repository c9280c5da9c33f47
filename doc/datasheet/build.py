import argparse
import csv
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, run  # noqa: E402
from measure import finite_number as number  # noqa: E402
from measure import noise, touchstone  # noqa: E402
from measure.agreement import read_figures  # noqa: E402
from measure.compression import compression_point, level_gain  # noqa: E402
from measure.intercept import available_dbm  # noqa: E402
from measure.model import PARAMETERS, read_parameters, validate  # noqa: E402

FIGURES = Path(__file__).resolve().parent
MODES = {"hg": "high gain", "lg": "low gain"}
COMMANDS = {
    "build/signoff/lna": "signoff run signoff/lna.toml",
    "build/compression/spec/compression/tt": "make compression",
    "build/twotone/spec/twotone": "make twotone",
    "build/model/spec/model": "make model",
}

# PLOTS
WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.0, 100  # 700 px wide
SPAN_HZ = (1.0e9, 3.0e9)
BAND_HZ = (1.8e9, 2.1e9)
BAND_40_HZ = (2.3e9, 2.4e9)
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_hot_rhigh": "tab:orange", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
STYLES = {"hg": "-", "lg": "--"}

# COMPRESSION AND TWO TONES
FREQUENCY = 2e9
COMPRESSION_START = 8e-9  # as the bench's post: the last four periods of each 10 ns record
TWO_TONE_LEVELS = {"hg": (-35.0, -30.0), "lg": (-25.0, -20.0)}  # dBm a tone, levels 1 and 2 of the bench
MODEL_SPAN = {"hg": (-45.0, -25.0), "lg": (-35.0, -15.0)}
LOAD = 50.0
AGREEMENT_COLUMNS = ("corner", "mode", "model_iip3_dbm", "transistor_iip3_dbm", "difference_db", "held")

# TYPICAL FIGURES
# bench, post figure, description, unit
TYPICAL = (
    ("sp", "s21_hg_2g_db", "S21 in high gain at 2 GHz", "dB"),
    ("sp", "s21_lg_2g_db", "S21 in low gain at 2 GHz", "dB"),
    ("sp", "s22_hg_2g_db", "S22 in high gain at 2 GHz", "dB"),
    ("sp", "s22_lg_2g_db", "S22 in low gain at 2 GHz", "dB"),
    ("noise", "nf_2g_db", "Noise figure in high gain at 2 GHz", "dB"),
    ("noise", "nf_lg_2g_db", "Noise figure in low gain at 2 GHz", "dB"),
    ("noise", "nf_lg_max_db", "Noise figure in low gain, greatest over the band", "dB"),
    ("tran", "core_ma", "Core current (M1 and M2), idle", "mA"),
    ("tran", "gain_lg_db", "Tone gain in low gain, whole circuit from power-up", "dB"),
    ("tran", "settle_ns", "Settling of the mode change, GAIN_HI falling, within 5 % at 2 GHz", "ns"),
    ("sp", "s21_lg_b40_min_db", "S21 in low gain with BAND_HI high, least over 2.3 to 2.4 GHz", "dB"),
    ("tran", "gain_hg_b40_db", "Tone gain in high gain at 2.35 GHz with BAND_HI high, whole circuit", "dB"),
    ("tran", "band_settle_ns", "Settling of the band change, BAND_HI rising, within 5 % at 2.35 GHz", "ns"),
)


# INPUTS
def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def read_limits(path):
    path = need_file(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    corners = [corner["name"] for corner in limits.get("corner", [])]
    specs = [spec for spec in limits.get("spec", []) if not spec.get("stretch")]
    if not corners or not specs:
        raise MeasureError(f"{path}: no corners or no rows")
    if "tt" not in corners:
        raise MeasureError(f"{path}: no typical corner tt")
    return corners, specs


def read_own_rows(path, prefix):
    """Gating rows of the project's own configuration whose figure comes from one bench."""
    path = need_file(path)
    try:
        configuration = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    specs = [spec for spec in configuration.get("spec", [])
             if spec.get("figure", "").startswith(f"{prefix}.") and not spec.get("stretch")]
    if not specs:
        raise MeasureError(f"{path}: no rows on bench {prefix}")
    return specs


def read_band_rows(path, tag="_b40"):
    """Gating rows of the project's own configuration: those named with the band's tag, and all."""
    path = need_file(path)
    try:
        configuration = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    gating = [spec for spec in configuration.get("spec", []) if not spec.get("stretch")]
    specs = [spec for spec in gating if spec.get("name", "").endswith(tag)]
    if not specs:
        raise MeasureError(f"{path}: no rows named with {tag}")
    return specs, gating


def read_values(path):
    """Entries of signoff's values.csv by row, each a list of (where, value, unit, netlist)."""
    path = need_file(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: header must hold row, where, value, unit and netlist")
        values, seen = {}, set()
        for line, entry in enumerate(reader, 2):
            if None in entry or None in entry.values():
                raise MeasureError(f"{path}:{line}: wrong number of columns")
            key = (entry["row"], entry["where"])
            if key in seen:
                raise MeasureError(f"{path}:{line}: {entry['row']} at {entry['where']} is repeated")
            seen.add(key)
            value = number(entry["value"], f"{path}:{line}")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    if not values:
        raise MeasureError(f"{path}: no rows")
    return values


def sample_number(where):
    match = re.fullmatch(r"(\S+) sample (\d+)", where)
    return (match.group(1), int(match.group(2))) if match else None


def summary(entries, corners):
    """Least, typical and greatest of a row, each with where it was read."""
    samples = [(where, value) for where, value, *_ in entries if sample_number(where)]
    if samples:
        least = min(samples, key=lambda item: item[1])
        greatest = max(samples, key=lambda item: item[1])
        return {"least": least, "typical": ("mean", float(np.mean([value for _, value in samples]))),
                "greatest": greatest, "samples": len(samples)}

    by_corner = {}
    for where, value, *_ in entries:
        if where not in corners:
            raise MeasureError(f"value at {where!r}, which is no corner")
        by_corner[where] = value
    if "tt" not in by_corner:
        raise MeasureError("no value at tt")
    ordered = [(corner, by_corner[corner]) for corner in corners if corner in by_corner]
    return {"least": min(ordered, key=lambda item: item[1]), "typical": ("tt", by_corner["tt"]),
            "greatest": max(ordered, key=lambda item: item[1]), "samples": 0}


def worst(spec, entries, corners):
    """Where a row comes closest to its limit."""
    figures = summary(entries, corners)
    return figures["least"] if "min" in spec else figures["greatest"]


def netlist_of(run_folder, bench, where, netlist):
    if bench == "model":
        return "model"
    if netlist == "schematic":
        return "schematic"
    located = sample_number(where)
    folder = f"{located[0]}_sample_{located[1]}" if located else where
    cells = need_file(Path(run_folder) / "spec" / bench / folder / "cells.spice")
    return "extracted core" if "extracted by Magic" in cells.read_text(errors="replace")[:2000] else "schematic"


def run_date(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def run_name(folder, date_file):
    """The command that makes a run folder, or the folder itself, with the date of the run."""
    try:
        relative = Path(folder).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        relative = str(folder)
    name = f"`{COMMANDS[relative]}`" if relative in COMMANDS else f"the run in {relative}"
    return f"{name} of {run_date(date_file)}"


def with_path(path, read):
    """What read(path) returns, with the file named in any error."""
    try:
        return read(path)
    except MeasureError as error:
        if str(path) in str(error):
            raise
        raise MeasureError(f"{path}: {error}") from error


def post_figures(path):
    figures = read_figures(need_file(path))
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


# FORMATTING
def fmt(value, digits=3):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g} or more")
    if "max" in spec:
        parts.append(f"{spec['max']:g} or less")
    return " and ".join(parts)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if any(str(cell).strip() == "" for cell in row):
            raise MeasureError(f"blank cell in row {row}")
        lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    return "\n".join(lines)


# ELECTRICAL CHARACTERISTICS
def electrical(run_folder, corners, specs, values):
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        entries = values.get(spec["name"])
        if not entries:
            if bench != "model":
                raise MeasureError(f"{run_folder}/spec/values.csv: no value for row {spec['name']}")
            rows.append([spec["about"], limit_text(spec), "no figure yet", "no figure yet", "no figure yet",
                         unit or "none", "model"])
            continue

        # A corner or sample missing from the run must fail rather than narrow the range.
        read = {where for where, *_ in entries}
        if "samples" in spec:
            if len(read) != spec["samples"]:
                raise MeasureError(f"{run_folder}/spec/values.csv: {spec['name']} has {len(read)} samples, "
                                   f"expected {spec['samples']}")
        else:
            missing = [corner for corner in spec.get("corners", corners) if corner not in read]
            if missing:
                raise MeasureError(f"{run_folder}/spec/values.csv: no value for row {spec['name']} at {', '.join(missing)}")
        figures = with_path(f"{run_folder}/spec/values.csv, row {spec['name']}", lambda _: summary(entries, corners))
        sources = sorted({netlist_of(run_folder, bench, where, netlist) for where, _, _, netlist in entries})
        (low_where, low), (_, typical), (high_where, high) = figures["least"], figures["typical"], figures["greatest"]
        if figures["samples"]:
            source = f"{', '.join(sources)}, {figures['samples']} mismatch samples at tt"
            typical_text = f"{fmt(typical)} (mean)"
            low_where, high_where = (f"sample {sample_number(where)[1]}" for where in (low_where, high_where))
        else:
            source = ", ".join(sources)
            typical_text = fmt(typical)
        rows.append([spec["about"], limit_text(spec), f"{fmt(low)} ({low_where})", typical_text,
                     f"{fmt(high)} ({high_where})", unit or "none", source])
    header = ["Parameter", "Limit", "Min", "Typ (tt)", "Max", "Unit", "From"]
    return table(header, rows)


def band_table(specs, band_specs, values, corners):
    """Each band-1 row beside its band-40 row, worst value and corner of each."""
    by_name = {spec["name"]: spec for spec in specs + band_specs}
    rows = []
    for band_spec in band_specs:
        name = band_spec["name"].removesuffix("_b40")
        if name not in by_name:
            raise MeasureError(f"band-40 row {band_spec['name']} has no band-1 row {name}")
        cells = []
        for spec in (by_name[name], band_spec):
            if spec["name"] not in values:
                raise MeasureError(f"no value for row {spec['name']}")
            where, value = worst(spec, values[spec["name"]], corners)
            cells.append(f"{fmt(value)} ({where})")
        rows.append([by_name[name]["about"].split(",")[0], limit_text(band_spec), *cells,
                     band_spec.get("unit", "none")])
    return table(["Parameter", "Limit", "1.8 to 2.1 GHz", "2.3 to 2.4 GHz", "Unit"], rows)


def step_margins(values, corners, window=(8.0, 12.0)):
    """The step's least and greatest at each corner in both bands, with its margin inside the window."""
    rows = []
    for corner in corners:
        cells = []
        for low_row, high_row in (("step_min", "step_max"), ("step_min_b40", "step_max_b40")):
            found = {}
            for name in (low_row, high_row):
                read = dict((where, value) for where, value, *_ in values.get(name, []))
                if corner not in read:
                    raise MeasureError(f"no value for row {name} at {corner}")
                found[name] = read[corner]
            least, greatest = found[low_row], found[high_row]
            cells += [f"{fmt(least)} to {fmt(greatest)}", fmt(min(least - window[0], window[1] - greatest))]
        rows.append([corner, *cells])
    return table(["Corner", "Step, 1.8 to 2.1 GHz (dB)", "Margin (dB)", "Step, 2.3 to 2.4 GHz (dB)", "Margin (dB)"], rows)


def typical(run_folder, corners):
    rows = []
    for bench, name, about, unit in TYPICAL:
        values = []
        for corner in corners:
            folder = Path(run_folder) / "spec" / bench / corner
            figures = post_figures(folder / "post.log")
            if name not in figures:
                raise MeasureError(f"{folder / 'post.log'}: no figure {name}")
            values.append((corner, figures[name]))
        source = netlist_of(run_folder, bench, "tt", "configured")
        least = min(values, key=lambda item: item[1])
        greatest = max(values, key=lambda item: item[1])
        rows.append([about, f"{fmt(least[1])} ({least[0]})", fmt(dict(values)["tt"]),
                     f"{fmt(greatest[1])} ({greatest[0]})", unit, source])
    return table(["Parameter", "Min", "Typ (tt)", "Max", "Unit", "From"], rows)


def plotted_corners(specs, values, corners, benches):
    """tt and the corners where the rows of these benches come closest to their limits."""
    chosen = {"tt"}
    for spec in specs:
        if spec["figure"].split(".")[0] in benches and spec["name"] in values and "samples" not in spec:
            chosen.add(worst(spec, values[spec["name"]], corners)[0])
    return [corner for corner in corners if corner in chosen]


# PLOTS
def figure_axes(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": "made by doc/datasheet/build.py (make datasheet)"},
                   pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise MeasureError(f"{path}: {size} bytes, above 100 kB")


def shade_band(axis, band=BAND_HZ):
    axis.axvspan(band[0] / 1e9, band[1] / 1e9, color="0.92", zorder=0)


def plot_sparameters(run_folder, corners, out, tag="", band=BAND_HZ):
    networks = {}
    for corner in corners:
        for mode in MODES:
            networks[corner, mode] = touchstone.read(need_file(Path(run_folder) / "spec" / "sp" / corner / f"{mode}{tag}.s2p"))

    paths = []
    for name, (row, column) in (("s21", (1, 0)), ("s11", (0, 0)), ("s22", (1, 1))):
        figure, (axis,) = figure_axes()
        shade_band(axis, band)
        for (corner, mode), network in networks.items():
            inside = (network.f >= SPAN_HZ[0]) & (network.f <= SPAN_HZ[1])
            if not inside.any():
                raise MeasureError(f"{run_folder}/spec/sp/{corner}/{mode}{tag}.s2p: no point from 1 to 3 GHz")
            axis.plot(network.f[inside] / 1e9, touchstone.decibel(network.s[inside, row, column]),
                      STYLES[mode], color=COLOURS.get(corner, "grey"), label=f"{corner}, {MODES[mode]}")
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(f"{name.upper()} (dB)")
        axis.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
        axis.grid(True, color="0.8", linewidth=0.5)
        axis.legend(fontsize=7, ncol=2)
        path = Path(out) / f"{name}{tag}.png"
        save(figure, path)
        paths.append(path)
    return paths


def plot_noise(run_folder, corners, out, spectra=(("hg", "noise_spectrum.txt"), ("lg", "noise_lg_spectrum.txt")),
               name="noise"):
    figure, (axis,) = figure_axes()
    for corner in corners:
        for mode, file_name in spectra:
            path = need_file(Path(run_folder) / "spec" / "noise" / corner / file_name)
            spectrum = with_path(path, noise.read)
            figure_db = with_path(path, lambda _: noise.noise_figure_db(spectrum["inoise_spectrum"]))
            axis.plot(spectrum["frequency"] / 1e9, figure_db, STYLES[mode],
                      color=COLOURS.get(corner, "grey"), label=f"{corner}, {MODES[mode]}")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(True, color="0.8", linewidth=0.5)
    axis.legend(fontsize=7, ncol=2)
    path = Path(out) / f"{name}.png"
    save(figure, path)
    return path


# COMPRESSION
def compression(folder):
    """Per mode: available input power in dBm, gain in dB, small-signal gain and input 1 dB compression."""
    results = {}
    for mode in MODES:
        paths = sorted(Path(folder).glob(f"compression_{mode}_*.txt"))
        if not paths:
            raise MeasureError(f"{folder}: no compression_{mode}_*.txt")
        levels = sorted(with_path(path, lambda path: level_gain(path, FREQUENCY, COMPRESSION_START)) for path in paths)
        incident, gain = (np.array(column) for column in zip(*levels))
        small, p1db = with_path(folder, lambda _: compression_point(incident, gain))
        results[mode] = {"power": available_dbm(incident), "gain": 20 * np.log10(gain), "small": small, "p1db": p1db}
    return results


def plot_compression(results, out):
    figure, (axis,) = figure_axes()
    for mode, result in results.items():
        colour = "black" if mode == "hg" else "tab:blue"
        power = result["power"]
        axis.plot(power, power + result["gain"], "o-", color=colour, markersize=3, label=MODES[mode])
        axis.plot(power, power + result["small"], ":", color=colour, linewidth=0.8)
        output = result["p1db"] + result["small"] - 1
        axis.plot([result["p1db"]], [output], "D", color="tab:red", markersize=6)
        axis.annotate(f"{result['p1db']:.1f} dBm in", (result["p1db"], output), textcoords="offset points",
                      xytext=(8, -14), fontsize=8, color="tab:red")
    axis.set_xlabel("Available input power at 2 GHz (dBm)")
    axis.set_ylabel("Output power into 50 ohm (dBm)")
    axis.grid(True, color="0.8", linewidth=0.5)
    axis.legend(fontsize=8)
    path = Path(out) / "compression.png"
    save(figure, path)
    return path


def compression_table(results):
    rows = [[MODES[mode], f"{result['small']:.2f} dB", f"{result['p1db']:.1f} dBm",
             f"{result['p1db'] + result['small'] - 1:.1f} dBm"] for mode, result in results.items()]
    return table(["Mode", "Small-signal gain", "Input 1 dB compression", "Output at compression"], rows)


# TWO TONES AND THE MODEL
def transistor_points(folder, corners):
    points = {}
    for corner in corners:
        path = Path(folder) / corner / "post.log"
        figures = post_figures(path)
        for mode, levels in TWO_TONE_LEVELS.items():
            for level, expected in enumerate(levels, 1):
                names = [f"pin_{mode}_{level}_dbm", f"pim3_1950_{mode}_{level}_dbm", f"pim3_2100_{mode}_{level}_dbm"]
                missing = [name for name in names if name not in figures]
                if missing:
                    raise MeasureError(f"{path}: no figure {missing[0]}")
                pin, lower, upper = (figures[name] for name in names)
                if abs(pin - expected) > 0.1:
                    raise MeasureError(f"{path}: {names[0]} = {pin:.2f} dBm, expected {expected:g} dBm")
                points.setdefault((corner, mode), []).append((pin, max(lower, upper)))
    return points


def model_parameters(model_folder, corners):
    """Parameters of each corner from a folder of model-bench runs, one a corner."""
    return {corner: read_parameters(need_file(Path(model_folder) / corner / "model_params.txt")) for corner in corners}


def model_im3_dbm(parameters, mode, tone_dbm):
    """IM3 output of the model's cubic for two equal tones, each of this available power."""
    amplitude = np.sqrt(2 * LOAD * 10 ** (np.asarray(tone_dbm) / 10) * 1e-3)
    im3 = 0.75 * abs(parameters[f"cubic_{mode}"]) * amplitude**3
    return 10 * np.log10(im3**2 / (2 * LOAD) / 1e-3)


def plot_two_tones(points, parameters, out):
    figure, axes = figure_axes(2)
    for axis, mode in zip(axes, MODES):
        span = np.linspace(*MODEL_SPAN[mode], 41)
        for (corner, point_mode), levels in points.items():
            if point_mode != mode:
                continue
            colour = COLOURS.get(corner, "grey")
            pin, im3 = zip(*levels)
            axis.plot(pin, im3, "o", color=colour, markersize=5)
            if parameters:
                values = parameters[corner]

                # The cubic holds only while the two tones' peak stays under the clamp.
                peak = 2 * np.sqrt(2 * LOAD * 10 ** (span / 10) * 1e-3)
                held = peak <= values[f"clamp_{mode}_v"]
                if not held.any():
                    raise MeasureError(f"clamp_{mode}_v of {corner} lies below every level of the plot")
                axis.plot(span[held], model_im3_dbm(values, mode, span[held]), "-", color=colour, linewidth=1)
        axis.set_title(MODES[mode], fontsize=9)
        axis.set_xlabel("Input a tone (dBm)")
        axis.set_xlim(MODEL_SPAN[mode][0] - 1, MODEL_SPAN[mode][1] + 1)
        axis.grid(True, color="0.8", linewidth=0.5)
    axes[0].set_ylabel("Worse IM3 output (dBm)")
    shown = sorted({corner for corner, _ in points}, key=list(COLOURS).index)
    handles = [Line2D([], [], color=COLOURS[corner], marker="o", linestyle="-" if parameters else "")
               for corner in shown]
    axes[0].legend(handles, shown, fontsize=7)
    path = Path(out) / "twotone.png"
    save(figure, path)
    return path


def printed(values, digits, where):
    """Each parameter as printed to this many significant digits; a printed set that the model would refuse fails."""
    text = {name: f"{values[name]:.{digits}g}" for name in PARAMETERS}
    validate({name: float(value) for name, value in text.items()}, f"{where}, printed to {digits} digits")
    return text


def parameter_table(parameters):
    rows = []
    for corner, values in parameters.items():
        text = printed(values, 4, corner)
        rows.append([corner, *(text[name] for name in PARAMETERS)])
    return table(["Corner", *(name.upper() for name in PARAMETERS)], rows)


def instance_example(values, corner):
    text = printed(values, 6, corner)
    names = [f".{name.upper()}({text[name]})" for name in PARAMETERS]
    rows = [", ".join(names[index:index + 4]) for index in range(0, len(names), 4)]
    return "\n".join([
        "```systemverilog",
        f"// {corner} parameters",
        "lna #(",
        *(f"  {row}{',' if index < len(rows) - 1 else ''}" for index, row in enumerate(rows)),
        f") lna_{corner} (",
        "  .rf_in(lna_in),      // incident wave, V",
        "  .gain_hi(gain_hi),",
        "  .rf_out(lna_out)     // across the 50 ohm load, V",
        ");",
        "```",
    ])


def read_agreement(path, corners):
    path = need_file(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(AGREEMENT_COLUMNS) <= set(reader.fieldnames):
            raise MeasureError(f"{path}: header must hold {', '.join(AGREEMENT_COLUMNS)}")
        rows = {}
        for line, entry in enumerate(reader, 2):
            if None in entry or None in entry.values():
                raise MeasureError(f"{path}:{line}: wrong number of columns")
            key = (entry["corner"], entry["mode"])
            if entry["mode"] not in MODES or entry["corner"] not in corners:
                raise MeasureError(f"{path}:{line}: unknown corner or mode {key}")
            if key in rows:
                raise MeasureError(f"{path}:{line}: {key} is repeated")
            if entry["held"] not in ("0", "1"):
                raise MeasureError(f"{path}:{line}: held must be 0 or 1")
            model, transistor, difference = (number(entry[name], f"{path}:{line}") for name in AGREEMENT_COLUMNS[2:5])
            if abs(model - transistor - difference) > 0.01:
                raise MeasureError(f"{path}:{line}: difference_db is not the model less the transistors")
            rows[key] = (model, transistor, difference, entry["held"] == "1")
    missing = [f"{corner} {mode}" for corner in corners for mode in MODES if (corner, mode) not in rows]
    if missing:
        raise MeasureError(f"{path}: no row for {', '.join(missing)}")
    return [(corner, mode, *rows[corner, mode]) for corner in corners for mode in MODES]


def agreement_table(rows):
    return table(
        ["Corner", "Mode", "Model", "Transistors", "Model less transistors", "Within 1 dB"],
        [[corner, MODES[mode], f"{model:+.2f} dBm", f"{transistor:+.2f} dBm", f"{difference:+.2f} dB",
          "yes" if held else "no, missed"] for corner, mode, model, transistor, difference, held in rows],
    )


# DOCUMENT
GENERATOR = "doc/datasheet/build.py (make datasheet)"


def marker(name, source, generator=GENERATOR):
    return f"<!-- generated block {name}, by {generator} from {source}; edit the script -->"


def refill(text, blocks, generator=GENERATOR):
    """The document with each generated block replaced, every block required to stand once."""
    for name, (source, content) in blocks.items():
        pattern = re.compile(
            rf"<!-- generated block {re.escape(name)},[^\n]*-->\n.*?<!-- end of generated block {re.escape(name)} -->",
            re.DOTALL,
        )
        found = pattern.findall(text)
        if len(found) != 1:
            raise MeasureError(f"block {name} stands {len(found)} times in the document, expected once")
        replacement = f"{marker(name, source, generator)}\n{content.strip()}\n<!-- end of generated block {name} -->"
        text = pattern.sub(lambda _: replacement, text)
    return text


def image(path, text):
    return f"![{text}](datasheet/{Path(path).name})"


def netlist_in(folder):
    cells = need_file(Path(folder) / "cells.spice")
    return "extracted core" if "extracted by Magic" in cells.read_text(errors="replace")[:2000] else "schematic"


def model_blocks(parameters, source, name):
    return {
        "model-parameters": (f"{source}/CORNER/model_params.txt, {name}",
                             parameter_table(parameters) + f"\n\nFrom the model bench of {name}."),
        "model-instance": (f"{source}/tt/model_params.txt, {name}", instance_example(parameters["tt"], "tt")),
    }


def build_model_only(arguments):
    """Refill the model's two parameter blocks alone, from the model-bench runs of every corner."""
    corners, _ = read_limits(arguments.limits)
    runs = Path(arguments.model_only)
    parameters = model_parameters(runs, corners)
    document = need_file(arguments.doc).read_text()
    name = run_name(runs, runs / "tt" / "model_params.txt")
    generator = "doc/datasheet/build.py --model-only (make datasheet-model)"
    Path(arguments.doc).write_text(refill(document, model_blocks(parameters, runs, name), generator))
    print(f"refilled the model blocks of {arguments.doc}")


def build(arguments):
    if arguments.model_only:
        build_model_only(arguments)
        return
    run_folder = Path(arguments.signoff)
    values_path = run_folder / "spec" / "values.csv"
    compression_folder, twotone_folder = Path(arguments.compression), Path(arguments.twotone)

    # INPUTS
    # Every input is read before anything is written.
    corners, specs = read_limits(arguments.limits)
    power_down_specs = read_own_rows(arguments.own, "power_down")
    band_specs, own_specs = read_band_rows(arguments.own)
    values = read_values(values_path)
    sparameter_corners = plotted_corners(specs, values, corners, {"sp"})
    noise_corners = plotted_corners(specs, values, corners, {"noise"})
    band_sparameter_corners = plotted_corners(band_specs, values, corners, {"sp"})
    band_noise_corners = plotted_corners(band_specs, values, corners, {"noise"})
    compression_netlist = netlist_in(compression_folder)
    twotone_netlist = netlist_in(twotone_folder / "tt")
    for folder, found in ((compression_folder, compression_netlist), (twotone_folder / "tt", twotone_netlist)):
        if found != "extracted core":
            raise MeasureError(f"{folder}/cells.spice: the run is of the {found}, and the datasheet needs the extracted core")
    compressed = compression(compression_folder)
    points = transistor_points(twotone_folder, corners)
    parameters = agreement = None
    if not arguments.no_model:
        parameters = model_parameters(run_folder / "spec" / "model", corners)
        agreement = read_agreement(arguments.agreement, corners)
    document = need_file(arguments.doc).read_text()

    signoff = run_name(run_folder, values_path)
    compression_run = run_name(compression_folder, need_file(compression_folder / "run.log"))
    twotone_run = run_name(twotone_folder, need_file(twotone_folder / "tt" / "post.log"))
    netlist = netlist_of(run_folder, "sp", "tt", "configured")
    noise_netlist = netlist_of(run_folder, "noise", "tt", "configured")

    # PLOTS
    out = Path(arguments.figures)
    out.mkdir(parents=True, exist_ok=True)
    s21, s11, s22 = plot_sparameters(run_folder, sparameter_corners, out)
    noise_plot = plot_noise(run_folder, noise_corners, out)
    band_s21, band_s11, band_s22 = plot_sparameters(run_folder, band_sparameter_corners, out, "_b40", BAND_40_HZ)
    band_noise_plot = plot_noise(run_folder, band_noise_corners, out, (("hg", "noise_b40_spectrum.txt"),), "noise_b40")
    compression_plot = plot_compression(compressed, out)
    twotone_plot = plot_two_tones(points, parameters, out)

    # BLOCKS
    blocks = {
        "electrical": (f"{values_path}, {signoff}", electrical(run_folder, corners, specs, values)
                       + f"\n\nFrom {signoff}, on the {netlist} unless the last column says otherwise."),
        "power-down": (f"{values_path}, {signoff}", electrical(run_folder, corners, power_down_specs, values)
                       + f"\n\nOwn rows of {arguments.own}, from {signoff}, on the {netlist_of(run_folder, 'power_down', 'tt', 'configured')}."),
        "bands": (f"{values_path}, {signoff}", band_table(specs + own_specs, band_specs, values, corners)
                  + f"\n\nThe worst corner of each row, from {signoff}, on the {netlist}."),
        "band-40": (f"{values_path}, {signoff}", electrical(run_folder, corners, band_specs, values)
                    + f"\n\nOwn rows of {arguments.own}, from {signoff}, on the {netlist}."),
        "step-margins": (f"{values_path}, {signoff}", step_margins(values, corners)
                         + f"\n\nFrom {signoff}, on the {netlist}. The margin is the nearer distance to 8 or 12 dB."),
        "band-40-plots": (f"{run_folder}/spec/sp and {run_folder}/spec/noise, {signoff}", "\n\n".join([
            image(band_s21, "S21 with BAND_HI high"), image(band_s11, "S11 with BAND_HI high"),
            image(band_s22, "S22 with BAND_HI high"),
            image(band_noise_plot, "Noise figure with BAND_HI high"),
            f"With BAND_HI high, from {signoff}, on the {netlist}, S-parameters at "
            f"{', '.join(band_sparameter_corners)} and the noise figure in high gain at {', '.join(band_noise_corners)}. "
            "Solid lines are high gain, dashed lines low gain, and 2.3 to 2.4 GHz is shaded."])),
        "typical": (f"{run_folder}/spec/BENCH/CORNER/post.log, {signoff}",
                    typical(run_folder, corners) + f"\n\nFrom {signoff}, on the {netlist}."),
        "sparameters": (f"{run_folder}/spec/sp, {signoff}", "\n\n".join([
            image(s21, "S21"), image(s11, "S11"), image(s22, "S22"),
            f"S-parameters from {signoff}, on the {netlist}, at {', '.join(sparameter_corners)}. "
            "Solid lines are high gain, dashed lines low gain, and the band is shaded."])),
        "noise": (f"{run_folder}/spec/noise, {signoff}", "\n\n".join([
            image(noise_plot, "Noise figure"),
            f"Noise figure from {signoff}, on the {noise_netlist}, at {', '.join(noise_corners)}. "
            "Solid lines are high gain, dashed lines low gain."])),
        "compression": (f"{compression_folder}, {compression_run}", "\n\n".join([
            compression_table(compressed), image(compression_plot, "Output against input"),
            f"From {compression_run} at tt, on the {compression_netlist}, single 2 GHz tones 3 dB apart. "
            "The dotted lines extend the small-signal gain, and the diamonds mark the input 1 dB compression."])),
    }
    if parameters is None:
        blocks["twotone"] = (f"{twotone_folder}, {twotone_run}, without the model", "\n\n".join([
            image(twotone_plot, "Two-tone IM3"),
            f"Transistor points from {twotone_run}, on the {twotone_netlist}, the worse IM3 side at each level. "
            "The model's lines are missing, because its parameter files did not exist when the plot was made."]))
        blocks["model-parameters"] = ("no model run", "No figure yet, because no model_params.txt existed when this block was made.")
        blocks["agreement"] = ("no agreement file", f"No figure yet, because {arguments.agreement} did not exist when this block was made.")
        blocks["model-instance"] = ("no model run", "No example yet, because no model_params.txt existed when this block was made.")
    else:
        blocks["twotone"] = (f"{twotone_folder} and {run_folder}/spec/model, {twotone_run} and {signoff}",
                             "\n\n".join([
            image(twotone_plot, "Two-tone IM3"),
            f"Transistor points (dots) from {twotone_run}, on the {twotone_netlist}, the worse IM3 side at each "
            f"level. The model's lines follow its cubic, with the parameters of {signoff}, up to its clamp."]))
        blocks |= model_blocks(parameters, f"{run_folder}/spec/model", signoff)
        blocks["agreement"] = (str(arguments.agreement), agreement_table(agreement)
                               + f"\n\nRead from {arguments.agreement}. The transistor side is the two-tone bench "
                               f"on the {twotone_netlist}.")

    generator = "doc/datasheet/build.py --no-model" if arguments.no_model else GENERATOR
    Path(arguments.doc).write_text(refill(document, blocks, generator))
    for path in (s21, s11, s22, noise_plot, band_s21, band_s11, band_s22, band_noise_plot, compression_plot, twotone_plot):
        print(f"wrote {path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path}")
    print(f"refilled {arguments.doc}")


def main():
    parser = argparse.ArgumentParser(description="Refill the generated blocks and plots of the datasheet.")
    parser.add_argument("--signoff", default="build/signoff/lna", help="folder of the last full signoff run")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    parser.add_argument("--own", default="signoff/lna.toml", help="configuration holding the own rows")
    parser.add_argument("--compression", default="build/compression/spec/compression/tt",
                        help="run folder of the compression bench at tt")
    parser.add_argument("--twotone", default="build/twotone/spec/twotone", help="two-tone runs, a folder a corner")
    parser.add_argument("--agreement", default="build/agreement/agreement.csv")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--figures", default=str(FIGURES), help="folder for the PNGs")
    parser.add_argument("--no-model", action="store_true",
                        help="leave the model's blocks and lines out, while its inputs do not exist")
    parser.add_argument("--model-only", metavar="RUNS",
                        help="refill only the model-parameters and model-instance blocks, from the model-bench runs "
                             "in RUNS, a folder a corner (make model writes build/model/spec/model)")
    build(parser.parse_args())


if __name__ == "__main__":
    run(main)
