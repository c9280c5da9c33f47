import argparse
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, read_table, report, run
from measure import model, touchstone
from measure.intercept import SOURCE, available_dbm
from measure.tone import checked_fit, tone_level
from measure.tran import settling

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "ip" / "lna.spice"
PADS = ROOT / "benches" / "pads.spice"
MODES = ("hg", "lg")
FREQUENCY = 2e9

# TONE RUNS
# Records are short and start from the operating point. On the extracted core at tt, |a3| in high
# gain from the periods after 7 ns of a 10 ns record lies 0.4 % from that after 17 ns of a 20 ns
# one, which moves the intercept by 0.02 dB.
LEVELS_DBM = {"hg": (-35.0, -32.5, -30.0), "lg": (-25.0, -22.5, -20.0)}  # available, the middle one checks the fit
CLIP_ABOVE_DB = 15.0  # above the upper level, for the clamp of an expansive mode
TONE_STOP = 10e-9
TONE_STEP = 2.5e-12  # a 200th of the period
TONE_START = 7e-9  # the DFT takes the whole periods after this

# MODE CHANGE
MODE_DBM = -40.0
MODE_SWITCH = 3e-9
MODE_STOP = 15e-9  # settling needs 10 ns of record after the change
MODE_STEP = 8e-12
EDGE = 100e-12
CHANGES = {"hg_lg": "hg", "lg_hg": "lg"}  # named from the mode before the change

# MODEL RUNS
TWO_TONE_DBM = {"hg": -35.0, "lg": -25.0}  # the weaker level of the transistor two-tone bench
SMALL_DBM = -50.0
STRONG_ABOVE_DB = 10.0
COMPRESSION_DB = 1.0
SAMPLES = 4096  # a period, for the model's describing function

ERROR_LINE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


def emf_peak(tone_dbm):
    """Source EMF for this available power, twice the incident wave of a matched source."""
    return 2 * float(np.sqrt(2 * SOURCE * 10 ** (tone_dbm / 10) * 1e-3))


# DECKS
def wrapper_text(path=WRAPPER):
    """The lna subcircuit, without its own include of lna_core and with every other include made absolute."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise MeasureError(f"{path}: cannot read '{line}'")
            target = words[1].strip("'\"")
            if Path(target).name == "lna_core.spice":
                continue
            target = (path.parent / target).resolve()
            if not target.is_file():
                raise MeasureError(f"{path}: included {target} does not exist")
            line = f".include {target}"
        lines.append(line)
    if not any(re.match(r"\s*\.subckt\s+lna\s", line, re.IGNORECASE) for line in lines):
        raise MeasureError(f"{path}: no subcircuit lna")
    return "\n".join(lines)


def deck(title, header, netlist, sources, control):
    for name, path in (("header", header), ("netlist", netlist), ("pads", PADS)):
        if not Path(path).is_file():
            raise MeasureError(f"{name} {path} does not exist")
    return "\n".join([
        f"* {title}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        wrapper_text(),
        f".include {PADS}",
        "",
        "vdd VDD 0 {vdd}",
        "iref VDD IBIAS 50u",
        "rgain gain_drive GAIN_HI 1k",
        "venable ENABLE 0 {vdd}",
        "vband BAND_HI 0 0",
        sources,
        "xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        "",
    ])


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    outputs: tuple


def gain_source(mode):
    return "vgain gain_drive 0 {vdd}" if mode == "hg" else "vgain gain_drive 0 0"


def source_and_load(peak):
    return f"vemf emf 0 dc 0 sin(0 {peak:.9g} {FREQUENCY:g} 0)\nrsource emf RF_IN 50\nrload RF_OUT 0 50"


def tone_deck(header, netlist, mode, level, tone_dbm):
    name = f"tone_{mode}_{level}"
    sources = f"{gain_source(mode)}\n{source_and_load(emf_peak(tone_dbm))}"
    control = "\n".join([
        ".option reltol=1e-5",
        "save emf rf_out",
        f"tran {TONE_STEP:g} {TONE_STOP:g} 0 {TONE_STEP:g}",
        f"wrdata {name}.txt v(emf) v(rf_out)",
    ])
    title = f"model bench, {tone_dbm:g} dBm available at 2 GHz, {'high' if mode == 'hg' else 'low'} gain"
    return Deck(name, deck(title, header, netlist, sources, control), (f"{name}.txt",))


def mode_deck(header, netlist, change):
    name = f"mode_{change}"
    before, after = ("{vdd}", "0") if CHANGES[change] == "hg" else ("0", "{vdd}")
    edge = MODE_SWITCH + EDGE
    sources = "\n".join([
        f"vgain gain_drive 0 pwl(0 {before} {MODE_SWITCH:g} {before} {edge:g} {after})",
        source_and_load(emf_peak(MODE_DBM)),
    ])
    control = "\n".join([
        "save emf rf_out gain_drive",
        f"tran {MODE_STEP:g} {MODE_STOP:g} 0 {MODE_STEP:g}",
        f"wrdata {name}.txt v(emf) v(rf_out) v(gain_drive)",
    ])
    title = f"model bench, mode change {change.replace('_', ' to ')} with a {MODE_DBM:g} dBm tone"
    return Deck(name, deck(title, header, netlist, sources, control), (f"{name}.txt",))


def sp_deck(header, netlist):
    sources = "\n".join([
        "vgain gain_drive 0 {vdd}",
        "vport1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 RF_OUT 0 dc 0 ac 0 portnum 2 z0 50",
    ])
    control = "\n".join([
        "let Rbase = 50",
        f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "wrs2p sp_hg.s2p",
        "alter vgain dc = 0",
        f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "wrs2p sp_lg.s2p",
    ])
    text = deck("model bench, S-parameters at 2 GHz in both modes", header, netlist, sources, control)
    return Deck("sp", text, ("sp_hg.s2p", "sp_lg.s2p"))


def transistor_decks(header, netlist):
    decks = [tone_deck(header, netlist, mode, level, dbm)
             for mode in MODES for level, dbm in enumerate(LEVELS_DBM[mode], 1)]
    decks += [mode_deck(header, netlist, change) for change in CHANGES]
    decks.append(sp_deck(header, netlist))
    return decks


def clip_deck(header, netlist, mode):
    dbm = LEVELS_DBM[mode][-1] + CLIP_ABOVE_DB
    return tone_deck(header, netlist, mode, "clip", dbm)


# NGSPICE
def run_one(folder, item):
    """A fault message, empty when the deck ran, and the seconds it took."""
    folder = Path(folder)
    for output in item.outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{item.name}.sp").write_text(item.text)
    begin = time.monotonic()
    with open(folder / f"{item.name}.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", f"{item.name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            return f"{item.name}: {error}", 0.0
    seconds = time.monotonic() - begin
    text = (folder / f"{item.name}.log").read_text(errors="replace")
    if status != 0:
        return f"{item.name}: ngspice exit status {status}", seconds
    if match := ERROR_LINE.search(text):
        return f"{item.name}: {text[match.start():].splitlines()[0].strip()}", seconds
    missing = [output for output in item.outputs if not (folder / output).is_file()]
    if missing:
        return f"{item.name}: wrote no {', '.join(missing)}", seconds
    return "", seconds


def run_decks(folder, decks, jobs):
    """Every deck as its own ngspice process, jobs at once; the seconds of each run by name."""
    if jobs < 1:
        raise MeasureError(f"--jobs {jobs} is not positive")
    if not decks:
        return {}
    with ThreadPoolExecutor(max_workers=min(jobs, len(decks))) as pool:
        results = list(pool.map(lambda item: run_one(folder, item), decks))
    faults = [fault for fault, _ in results if fault]
    if faults:
        raise MeasureError("ngspice failed: " + "; ".join(faults))
    return {item.name: seconds for item, (_, seconds) in zip(decks, results)}


# TRANSISTOR FIGURES
def whole_record(path, stop):
    table = read_table(path)
    if "time" not in table:
        raise MeasureError(f"{path}: no time column")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the record ends at {table['time'][-1]:g} s, before {stop:g} s")
    return table


def tone(folder, mode, level):
    path = Path(folder) / f"tone_{mode}_{level}.txt"
    whole_record(path, TONE_STOP)
    return tone_level(path, FREQUENCY, TONE_START)


def delay_ps(a1, frequency=FREQUENCY):
    """Phase lag of a1 as a delay within one period."""
    period = 1e12 / frequency
    delay = (-np.angle(a1) / (2 * np.pi) % 1.0) * period
    return 0.0 if delay >= period else float(delay)


def signed_cubic(fit):
    sign = -1.0 if np.real(fit.a3 / fit.a1) < 0 else 1.0
    return sign * abs(fit.a3)


def turning_point(gain, cubic):
    return float(np.sqrt(gain / (3 * abs(cubic))))


# A compressive mode's clamp stands this far under the turning point of its cubic. Printed to
# four significant digits, each of gain, cubic and clamp moves by up to 5e-4 of itself, which
# moves the printed turning point by up to 5e-4 and the clamp by up to 5e-4 the other way: a
# printed set needs 1e-3, and this gives twice that. The output at the clamp, the greatest the
# mode gives, falls by 1.5 CLAMP_MARGIN^2 (6e-6) of itself, and the tones of the IIP3, S21 and
# compression runs peak under the clamp.
CLAMP_MARGIN = 2e-3


def clip_amplitude(gain, cubic, output):
    """Tone amplitude at which gain x + (3/4) cubic x^3, the polynomial's fundamental, reaches output."""
    if not (gain > 0 and cubic >= 0 and output > 0):
        raise MeasureError(f"no clipping level for gain {gain:g}, cubic {cubic:g} and output {output:g} V")
    roots = np.roots([0.75 * cubic, 0.0, gain, -output]) if cubic > 0 else np.array([output / gain])
    real = [root.real for root in np.atleast_1d(roots) if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0]
    if len(real) != 1:
        raise MeasureError(f"no single clipping level for gain {gain:g} and cubic {cubic:g}")
    return float(real[0])


def parameters(fits, settle_ns, clipped=None):
    """Model parameters from the fit of each mode; clipped holds the measured output amplitude of an expansive mode."""
    clipped = clipped or {}
    values = {"settle_ns": float(settle_ns)}
    for mode, fitted in fits.items():
        gain, cubic = abs(fitted.fit.a1), signed_cubic(fitted.fit)
        values[f"gain_{mode}"] = float(gain)
        values[f"delay_{mode}_ps"] = delay_ps(fitted.fit.a1)
        values[f"cubic_{mode}"] = float(cubic)
        if fitted.expansive:
            if mode not in clipped:
                raise MeasureError(f"the {mode} cubic is expansive, and no clipping tone was measured")
            values[f"clamp_{mode}_v"] = clip_amplitude(gain, cubic, clipped[mode])
        else:
            values[f"clamp_{mode}_v"] = turning_point(gain, cubic) * (1 - CLAMP_MARGIN)
    return values


def change_settling(folder, change):
    path = Path(folder) / f"mode_{change}.txt"
    table = whole_record(path, MODE_STOP)
    for name in ("v(rf_out)", "v(gain_drive)"):
        if name not in table:
            raise MeasureError(f"{path}: no vector {name}")
    drive, time_s = table["v(gain_drive)"], table["time"]
    half = 0.5 * (drive.max() + drive.min())
    crossings = np.flatnonzero(np.diff(np.sign(drive - half)) != 0)
    if drive.max() - drive.min() <= 0 or not len(crossings):
        raise MeasureError(f"{path}: the gain drive never changes")
    return 1e9 * settling(time_s, table["v(rf_out)"], time_s[crossings[0] + 1], FREQUENCY)


def settle_times(folder):
    """Settling of each mode change, and the longer of the two."""
    times = {change: change_settling(folder, change) for change in CHANGES}
    return times, max(times.values())


def sp_s21_db(folder, mode):
    network = touchstone.read(Path(folder) / f"sp_{mode}.s2p")
    index = int(np.argmin(np.abs(network.f - FREQUENCY)))
    if abs(network.f[index] - FREQUENCY) > 1e3:
        raise MeasureError(f"sp_{mode}.s2p: no point at {FREQUENCY / 1e9:g} GHz")
    return float(touchstone.decibel(network.s[index, 1, 0]))


# MODEL FIGURES
def model_fundamental(gain, cubic, clamp, amplitude):
    """Fundamental out of the clamped polynomial for a tone of this amplitude."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    limited = np.clip(amplitude * np.cos(phase), -clamp, clamp)
    return float(2 * np.mean((gain * limited + cubic * limited**3) * np.cos(phase)))


def model_compression_dbm(values, mode):
    """Available power at which the model's fundamental falls 1 dB under its small-signal gain."""
    gain, cubic, clamp = values[f"gain_{mode}"], values[f"cubic_{mode}"], values[f"clamp_{mode}_v"]

    def short_db(amplitude):
        return 20 * np.log10(model_fundamental(gain, cubic, clamp, amplitude) / (gain * amplitude)) + COMPRESSION_DB

    grid = clamp * np.logspace(-3, 3, 601)
    below = np.flatnonzero([short_db(amplitude) < 0 for amplitude in grid])
    if not len(below) or below[0] == 0:
        raise MeasureError(f"the {mode} model does not compress by {COMPRESSION_DB:g} dB")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if short_db(middle) >= 0 else (low, middle)
    return float(available_dbm(np.sqrt(low * high)))


def model_figures(values, folder, sp_db):
    figures = {}
    for mode in MODES:
        figures[f"iip3_{mode}_dbm"] = model.iip3_dbm(values, folder, mode, TWO_TONE_DBM[mode])
    for mode in MODES:
        figures[f"model_s21_{mode}_db"] = model.s21_db(values, folder, mode, SMALL_DBM)
        figures[f"s21_{mode}_error_db"] = abs(figures[f"model_s21_{mode}_db"] - sp_db[mode])
    for mode in MODES:
        compression = model_compression_dbm(values, mode)
        figures[f"model_p1db_{mode}_dbm"] = compression
        figures[f"strong_rise_{mode}_db"] = model.strong_rise_db(values, folder, mode, compression,
                                                                 compression + STRONG_ABOVE_DB)
    return figures


# BENCH
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; signoff runs this bench")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder, header, netlist


def main():
    parser = argparse.ArgumentParser(description="Characterise lna_core on transistors and check the model fitted to it.")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every deck, at most one a core)")
    arguments = parser.parse_args()
    folder, header, netlist = environment()

    # TRANSISTOR RUNS
    decks = transistor_decks(header, netlist)
    jobs = arguments.jobs or min(len(decks), len(os.sched_getaffinity(0)))
    begin = time.monotonic()
    seconds = run_decks(folder, decks, jobs)
    fits = {mode: checked_fit([tone(folder, mode, level) for level in (1, 2, 3)]) for mode in MODES}

    # An expansive cubic never turns over, so its clamp comes from a stronger tone.
    expansive = [mode for mode in MODES if fits[mode].expansive]
    seconds |= run_decks(folder, [clip_deck(header, netlist, mode) for mode in expansive], jobs)
    clipped = {mode: abs(tone(folder, mode, "clip")[1]) for mode in expansive}
    ngspice_s = time.monotonic() - begin

    settle, longest = settle_times(folder)
    sp_db = {mode: sp_s21_db(folder, mode) for mode in MODES}
    figures = {}
    for mode, fitted in fits.items():
        figures[f"tone_gain_{mode}_db"] = fitted.fit.gain_db
        figures[f"sp_s21_{mode}_db"] = sp_db[mode]
        figures[f"cubic_{mode}"] = signed_cubic(fitted.fit)
        figures[f"cubic_phase_{mode}_deg"] = fitted.fit.phase_deg
        figures[f"cubic_check_{mode}_pct"] = 100 * fitted.check
        figures[f"tone_iip3_{mode}_dbm"] = fitted.fit.iip3_dbm
        figures[f"expansive_{mode}"] = int(fitted.expansive)
    for change, value in settle.items():
        figures[f"settle_{change}_ns"] = value
    figures["settle_ns"] = longest
    figures["ngspice_wall_s"] = ngspice_s
    figures["ngspice_longest_run_s"] = max(seconds.values())
    report(figures)

    # MODEL RUNS
    values = parameters(fits, figures["settle_ns"], clipped)
    model.write_parameters(folder / "model_params.txt", values)
    begin = time.monotonic()
    found = model_figures(values, folder / "model", sp_db)
    found["model_wall_s"] = time.monotonic() - begin
    report(found)


if __name__ == "__main__":
    run(main)
