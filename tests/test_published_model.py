"""The model run in Icarus with each parameter set exactly as the datasheet prints it.

A chip bench copies the datasheet's values, so every printed set must compile, pass the model's
own parameter checks and give the printed gain. The values reach iverilog as the text printed,
never through the Python reader, which has checks of its own.
"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model, read_table
from measure.spectrum import fundamental

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
NAMES = [name.upper() for name in model.PARAMETERS]
CORNERS = ["tt", "ss_hot", "ss_hot_rhigh", "ss_cold", "ff_cold"]

FREQUENCY = 2e9
AMPLITUDE = 1e-3  # V incident, -50 dBm, far under every clamp
STOP_NS = 10.0
STEP_PS = 2.5
PERIODS = 10  # the last whole periods, after the longest delay of 500 ps


def block(name):
    """The text of one generated block of the datasheet; a missing or repeated block fails."""
    text = DATASHEET.read_text()
    found = re.findall(rf"<!-- generated block {re.escape(name)},[^\n]*-->\n(.*?)<!-- end of generated block {re.escape(name)} -->",
                       text, re.DOTALL)
    assert len(found) == 1, f"block {name} stands {len(found)} times in {DATASHEET}"
    return found[0]


def printed_table():
    """Each corner's row of the model-parameters table, as the text printed in each cell."""
    lines = [line for line in block("model-parameters").splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    assert cells and cells[0] == ["Corner", *NAMES], f"model-parameters header reads {cells[:1]}"
    rows = {row[0]: dict(zip(NAMES, row[1:])) for row in cells[2:]}
    assert all(len(row) == len(NAMES) + 1 for row in cells[2:]), "a model-parameters row has the wrong number of cells"
    assert sorted(rows) == sorted(CORNERS), f"model-parameters rows are {sorted(rows)}"
    return rows


def printed_instance():
    pairs = re.findall(r"\.([A-Z_]+)\(([^()]*)\)", block("model-instance"))
    values = {name: text.strip() for name, text in pairs if name in NAMES}
    assert len(values) == len(NAMES) == len([name for name, _ in pairs if name in NAMES]), \
        f"model-instance sets {sorted(name for name, _ in pairs)}"
    return values


def printed_sets():
    sets = [pytest.param(values, id=f"table-{corner}") for corner, values in printed_table().items()]
    return sets + [pytest.param(printed_instance(), id="instance")]


def run_model(folder, values, gain_hi):
    """Record of the model with the printed values, driven by one small 2 GHz tone."""
    executable = folder / "lna_tb.vvp"
    command = ["iverilog", "-g2012", "-s", model.TOP, "-o", str(executable)]
    command += [f"-P{model.TOP}.{name}={text}" for name, text in values.items()]
    command += [str(model.MODEL / source) for source in model.SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog: {compiled.stderr}{compiled.stdout}"

    record = folder / f"tone_{gain_hi}.txt"
    arguments = [f"+out={record}", f"+stop_ns={STOP_NS:g}", f"+step_ps={STEP_PS:g}", f"+gain_hi={gain_hi}",
                 f"+a1_v={AMPLITUDE:g}", f"+f1_hz={FREQUENCY:g}"]
    ran = subprocess.run(["vvp", "-n", str(executable), *arguments], capture_output=True, text=True)
    assert ran.returncode == 0 and "FATAL" not in ran.stdout + ran.stderr, f"vvp: {ran.stdout}{ran.stderr}"
    return read_table(record)


def test_the_datasheet_prints_every_corner_and_the_instance():
    assert len(printed_sets()) == len(CORNERS) + 1


@pytest.mark.parametrize("values", printed_sets())
def test_printed_parameters_run_and_give_their_gain(tmp_path, values):
    for gain_hi, name in ((1, "GAIN_HG"), (0, "GAIN_LG")):
        table = run_model(tmp_path, values, gain_hi)
        start = table["time"][-1] - PERIODS / FREQUENCY
        drive = fundamental(table["time"], table["rf_in"], FREQUENCY, start)
        output = fundamental(table["time"], table["rf_out"], FREQUENCY, start)
        gain_db = 20 * np.log10(abs(output / drive))
        assert gain_db == pytest.approx(20 * np.log10(float(values[name])), abs=0.01), name
