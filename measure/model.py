import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, read_lines, read_table
from measure.intercept import SOURCE, available_dbm
from measure.spectrum import fundamental, period_phasors
from measure.tran import settling
from measure.twotone import LOAD, Level, power_dbm, tone_plan

MODEL = Path(__file__).resolve().parents[1] / "model"
SOURCES = ("lna.sv", "lna_tb.sv")
TOP = "lna_tb"

PARAMETERS = (
    "gain_hg", "delay_hg_ps", "cubic_hg", "clamp_hg_v",
    "gain_lg", "delay_lg_ps", "cubic_lg", "clamp_lg_v",
    "settle_ns",
)
MODES = {"hg": 1, "lg": 0}  # gain_hi
LONGEST_DELAY_PS = 500.0  # a period at 2 GHz
TURNING_TOLERANCE = 1e-6  # relative

FREQUENCY = 2e9
STEP = 2.5e-12
TWO_TONE_STOP = 60e-9
TWO_TONE_PERIODS = 2
TONE_PERIODS = 20
TONE_STOP = 12e-9
SWITCH = 20e-9
SETTLED_TAIL = 10e-9  # after twice SETTLE_NS, for the final envelope


# PARAMETERS
def validate(parameters, source="parameters"):
    """Checked copy of a parameter set, as floats, in the order of PARAMETERS."""
    names = set(parameters)
    unknown = sorted(names - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in names]
    if unknown:
        raise MeasureError(f"{source}: unknown parameter {', '.join(unknown)}")
    if missing:
        raise MeasureError(f"{source}: missing parameter {', '.join(missing)}")
    try:
        values = {name: float(parameters[name]) for name in PARAMETERS}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{source}: {error}") from error
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{source}: {name} = {value} is not finite")

    for mode in MODES:
        gain, cubic = values[f"gain_{mode}"], values[f"cubic_{mode}"]
        delay, clamp = values[f"delay_{mode}_ps"], values[f"clamp_{mode}_v"]
        if gain <= 0:
            raise MeasureError(f"{source}: gain_{mode} = {gain:g} is not positive")
        if not 0 <= delay < LONGEST_DELAY_PS:
            raise MeasureError(f"{source}: delay_{mode}_ps = {delay:g} lies outside [0, {LONGEST_DELAY_PS:g}) ps")
        if clamp <= 0:
            raise MeasureError(f"{source}: clamp_{mode}_v = {clamp:g} is not positive")

        # A compressive cubic turns over above this input, so the clamp must come first.
        if cubic < 0:
            turning = np.sqrt(gain / (3 * abs(cubic)))
            if clamp > turning * (1 + TURNING_TOLERANCE):
                raise MeasureError(
                    f"{source}: clamp_{mode}_v = {clamp:g} V lies above the turning point {turning:g} V of the cubic"
                )
    if values["settle_ns"] <= 0:
        raise MeasureError(f"{source}: settle_ns = {values['settle_ns']:g} is not positive")
    return values


def read_parameters(path):
    path = Path(path)
    lines = read_lines(path)

    parameters = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise MeasureError(f"{path}:{number}: expected 'name = value', read '{text}'")
        if name not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise MeasureError(f"{path}:{number}: {name} is repeated")
        try:
            parameters[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {name}: {error}") from error
    return validate(parameters, str(path))


def write_parameters(path, parameters):
    values = validate(parameters)
    Path(path).write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))


# SIMULATION
def tool(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{what}: {error}") from error
    if result.returncode != 0:
        message = (result.stderr + result.stdout).strip() or f"exit status {result.returncode}"
        raise MeasureError(f"{what} failed: {message}")


def build(folder, name, overrides):
    """Compile the testbench with these Verilog parameter values into folder/name.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(executable)]
    command += [f"-P{TOP}.{key}={value!r}" for key, value in overrides.items()]
    command += [str(MODEL / source) for source in SOURCES]
    tool(command, folder, "iverilog")
    return executable


def simulate(parameters, folder, name, tones, gain_hi, stop_s, step_s=STEP, switch_s=None):
    """Record of the model driven by tones, a list of (frequency in Hz, incident amplitude in V)."""
    values = validate(parameters)
    tones = list(tones)
    if len(tones) > 2:
        raise MeasureError(f"{len(tones)} tones, the testbench takes two")
    if gain_hi not in (0, 1):
        raise MeasureError(f"gain_hi = {gain_hi}, must be 0 or 1")

    folder = Path(folder).resolve()
    executable = build(folder, name, {key.upper(): value for key, value in values.items()})
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)

    # plusargs
    arguments = [f"+out={record}", f"+stop_ns={stop_s * 1e9:.12g}", f"+step_ps={step_s * 1e12:.12g}",
                 f"+gain_hi={int(gain_hi)}"]
    if not tones:
        arguments.append("+a1_v=0")
    for number, (frequency, amplitude) in enumerate(tones, 1):
        arguments += [f"+f{number}_hz={float(frequency)!r}", f"+a{number}_v={float(amplitude)!r}"]
    if switch_s is not None:
        arguments.append(f"+switch_ns={switch_s * 1e9:.12g}")

    tool(["vvp", "-n", str(executable), *arguments], folder, "vvp")
    if not record.is_file():
        raise MeasureError(f"vvp wrote no record {record}")
    return read_table(record)


# MEASUREMENTS
def incident(tone_dbm):
    """Peak incident wave of a tone with this available power from 50 ohm."""
    return float(np.sqrt(2 * SOURCE * 10 ** (tone_dbm / 10) * 1e-3))


def mode_input(mode):
    if mode not in MODES:
        raise MeasureError(f"mode {mode!r}, must be one of {', '.join(MODES)}")
    return MODES[mode]


def tag(tone_dbm):
    return f"{tone_dbm:+.2f}dbm"


def two_tone(parameters, folder, mode, tone_dbm, tones=(2.00e9, 2.05e9)):
    """Tones, IM3 lines and both intercepts over the last two beat periods of a 60 ns record."""
    plan = tone_plan(*tones)
    amplitude = incident(tone_dbm)
    table = simulate(parameters, folder, f"twotone_{mode}_{tag(tone_dbm)}",
                     [(plan.low, amplitude), (plan.high, amplitude)], mode_input(mode), TWO_TONE_STOP)

    time = table["time"]
    start = time[-1] - TWO_TONE_PERIODS * plan.period
    drive = period_phasors(time, table["rf_in"], plan.period, plan.lines, start).mean(axis=0)
    output = period_phasors(time, table["rf_out"], plan.period, plan.lines, start).mean(axis=0)

    # The record holds the incident wave itself, so no halving of an EMF.
    pin_low, pin_high = available_dbm(np.abs(drive[1:3]))
    im3_low, fund_low, fund_high, im3_high = power_dbm(output, LOAD)
    return Level(float(pin_low), float(pin_high), float(fund_low), float(fund_high), float(im3_low), float(im3_high))


def worse_iip3_dbm(level):
    return min(level.iip3_low_dbm, level.iip3_high_dbm)


def iip3_dbm(parameters, folder, mode, tone_dbm, tones=(2.00e9, 2.05e9)):
    return worse_iip3_dbm(two_tone(parameters, folder, mode, tone_dbm, tones))


def tone(parameters, folder, mode, tone_dbm, frequency=FREQUENCY):
    """Phasors of the incident wave and the output over the last whole periods of one tone."""
    table = simulate(parameters, folder, f"tone_{mode}_{tag(tone_dbm)}", [(frequency, incident(tone_dbm))],
                     mode_input(mode), TONE_STOP)
    time = table["time"]
    start = time[-1] - TONE_PERIODS / frequency
    return fundamental(time, table["rf_in"], frequency, start), fundamental(time, table["rf_out"], frequency, start)


def s21(parameters, folder, mode, tone_dbm):
    drive, output = tone(parameters, folder, mode, tone_dbm)
    return complex(output / drive)


def s21_db(parameters, folder, mode, tone_dbm):
    return float(20 * np.log10(abs(s21(parameters, folder, mode, tone_dbm))))


def strong_rise_db(parameters, folder, mode, weak_dbm, strong_dbm):
    """Output fundamental at the strong tone over that at the weak tone, dB."""
    if not strong_dbm > weak_dbm:
        raise MeasureError(f"strong tone {strong_dbm:g} dBm is not above the weak tone {weak_dbm:g} dBm")
    _, weak = tone(parameters, folder, mode, weak_dbm)
    _, strong = tone(parameters, folder, mode, strong_dbm)
    return float(20 * np.log10(abs(strong) / abs(weak)))


def settling_ns(parameters, folder, mode, tone_dbm=-40.0, switch_s=SWITCH):
    """Settling of the change from mode to the other, measured as the tran bench does."""
    values = validate(parameters)
    stop = switch_s + 2 * values["settle_ns"] * 1e-9 + SETTLED_TAIL
    stop = np.ceil(stop / STEP - 1e-9) * STEP
    table = simulate(values, folder, f"settle_{mode}_{tag(tone_dbm)}", [(FREQUENCY, incident(tone_dbm))],
                     mode_input(mode), stop, switch_s=switch_s)
    return float(1e9 * settling(table["time"], table["rf_out"], switch_s, FREQUENCY))
