import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import strong
from measure.strong import Core, Device, Level

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "strong_core.sp"
EXTRACTED = ROOT / "tests" / "cases" / "strong_extracted.sp"
SCHEMATIC = ROOT / "tests" / "cases" / "strong_schematic.sp"
BAND_SWITCHED = ROOT / "tests" / "cases" / "strong_band_switch.sp"
FREQUENCY = 2e9
SWITCH = "@n.xdut.xcore.xswitch.nsg13_lv_pmos"
FINGER = "@n.xdut.xcore.x2.nsg13_lv_pmos"  # drain on the branch
REVERSED = "@n.xdut.xcore.x4.nsg13_lv_pmos"  # drain on VDD


def record_time(periods=4, points=400, frequency=FREQUENCY):
    return 20e-9 + 1 / frequency / points * np.arange(periods * points + 1)


def write_raw(path, vectors):
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = [
        "Title: strong-input test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + columns.astype("<f8").tobytes())
    return path


def incident_for(dbm):
    return np.sqrt(10 ** (dbm / 10) * 1e-3 * 100)


def level_vectors(dbm, high_gain, gain, dc=1.2, vdd=1.2, frequency=FREQUENCY, periods=4):
    """D swings gain times the incident wave around dc, so VDB of xm1 reaches 1.6 V where gain * incident = 1.6 - dc."""
    time = record_time(periods, frequency=frequency)
    phase = 2 * np.pi * frequency * time
    incident = incident_for(dbm)
    return {
        "time": time,
        "v(emf)": 2 * incident * np.sin(phase),
        "v(in)": 0.5 + incident * np.sin(phase),
        "v(d)": dc + gain * incident * np.sin(phase + 2.0),
        "v(gain_hi)": np.full_like(time, vdd if high_gain else 0.0),
        "v(vdd)": np.full_like(time, vdd),
        "i(vdd)": np.full_like(time, -0.012),
        "v(xdut.xcore.xstage.mid)": 0.01 + 0.005 * np.sin(phase),
        f"i({SWITCH}[ids])": np.full_like(time, 1e-9),
        f"i({SWITCH}[ijd])": np.full_like(time, -1e-12),
        f"i({SWITCH}[ijs])": np.zeros_like(time),
        f"v({SWITCH}[sdint])": np.ones_like(time),
    }


def level_record(path, dbm, high_gain, gain, dc=1.2, vdd=1.2):
    return write_raw(path, level_vectors(dbm, high_gain, gain, dc, vdd))


def extracted_record(path, dbm, high_gain, gain, vdd=1.2):
    """The same drive on the flat core, whose two switch fingers face opposite ways and hold the branch at VDD."""
    vectors = {name: values for name, values in level_vectors(dbm, high_gain, gain, vdd=vdd).items() if SWITCH not in name}
    time = vectors["time"]
    gate = vdd if high_gain else 0.0
    vectors |= {
        "v(xdut.xcore.xstage_mid)": vectors.pop("v(xdut.xcore.xstage.mid)"),
        "v(xdut.xcore.xswitch_branch)": np.full_like(time, vdd),
        "v(xdut.xcore.xswitch_switch_gate)": np.full_like(time, gate),
        "v(xdut.xcore.xswitch_gain_lo)": np.full_like(time, vdd - gate),
    }
    for finger, sdint in ((FINGER, 1.0), (REVERSED, -1.0)):
        vectors |= {
            f"i({finger}[ids])": np.full_like(time, 1e-9),
            f"i({finger}[ijd])": np.full_like(time, -1e-12),
            f"i({finger}[ijs])": np.zeros_like(time),
            f"v({finger}[sdint])": np.full_like(time, sdint),
        }
    return write_raw(path, vectors)


def ladder(folder, high_gain=10.0, low_gain=10 ** 0.5, record=level_record):
    for dbm in range(-28, -13):
        record(folder / f"strong_hg_{dbm}.raw", dbm, True, high_gain)
    for dbm in range(-18, -3):
        record(folder / f"strong_lg_{dbm}.raw", dbm, False, low_gain)
    return folder


def run_cli(folder, netlist=NETLIST):
    return subprocess.run(
        [sys.executable, "-m", "measure.strong", str(folder), "--netlist", str(netlist), "--frequency", str(FREQUENCY)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# NETLIST

def test_core_devices_and_their_nodes():
    core = strong.find_core(NETLIST)
    assert core.path == "xdut.xcore"
    assert core.ports["vdd"] == "vdd" and core.ports["gain_hi"] == "gain_hi" and core.ports["vss"] == "0"
    devices = {core.name(device): device for device in core.devices}
    assert sorted(devices) == ["xstage.xm1", "xswitch"]
    assert devices["xstage.xm1"].nodes == {"d": "d", "g": "in", "s": "xdut.xcore.xstage.mid", "b": "0"}
    assert devices["xstage.xm1"].polarity == 1
    assert devices["xswitch"].nodes == {"d": "d", "g": "gain_hi", "s": "vdd", "b": "vdd"}
    assert devices["xswitch"].polarity == -1


def test_flat_extracted_core():
    core = strong.find_core(EXTRACTED)
    assert core.path == "xdut.xcore"
    devices = {core.name(device): device for device in core.devices}
    assert sorted(devices) == ["x0", "x1", "x2", "x3", "x4"]
    assert devices["x4"].nodes == {"d": "vdd", "g": "xdut.xcore.xswitch_switch_gate", "s": "xdut.xcore.xswitch_branch", "b": "vdd"}
    assert devices["x3"].nodes == {"d": "d", "g": "in", "s": "xdut.xcore.xstage_mid", "b": "0"}


def test_netlist_without_core_fails(tmp_path):
    netlist = tmp_path / "flat.sp"
    netlist.write_text("Flat\nxm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u\n.end\n")
    with pytest.raises(MeasureError, match="0 instances of lna_core"):
        strong.find_core(netlist)


def test_unknown_mos_in_core_fails(tmp_path):
    netlist = tmp_path / "hv.sp"
    netlist.write_text(
        "High voltage\n.subckt lna_core D VSS\nxm1 D D VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\nxcore d 0 lna_core\n.end\n"
    )
    with pytest.raises(MeasureError, match="no terminal limits known for sg13_hv_nmos"):
        strong.find_core(netlist)


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "broken.sp"
    netlist.write_text("Broken\n.include nowhere.spice\n.end\n")
    with pytest.raises(MeasureError, match="no such netlist"):
        strong.find_core(netlist)


# RECORD

def test_raw_keeps_node_voltage_and_branch_current_apart(tmp_path):
    time = record_time(periods=1)
    path = write_raw(tmp_path / "r.raw", {"time": time, "v(vdd)": np.full_like(time, 1.2), "i(vdd)": np.full_like(time, -0.01)})
    table = strong.read_raw(path)
    assert table["vdd"][0] == 1.2 and table["i(vdd)"][0] == -0.01


def test_truncated_raw_fails(tmp_path):
    path = level_record(tmp_path / "strong_hg_-20.raw", -20, True, 10.0)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes of data"):
        strong.read_raw(path)


def test_text_file_is_no_raw(tmp_path):
    path = tmp_path / "strong_hg_-20.raw"
    path.write_text("time v(d)\n0 1.2\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        strong.read_raw(path)


# STRESS

def sine_table():
    time = record_time(periods=2)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    return {"time": time, "d": 1.2 + 0.3 * wave, "g": 0.5 - 0.1 * wave, "s": 0.05 * wave}


NODES = {"d": "d", "g": "g", "s": "s", "b": "0"}


def test_known_terminal_peaks():
    peaks = strong.terminal_peaks(sine_table(), Device("x", 1, NODES))
    expected = {"vgs": 0.65, "vgd": 1.1, "vgb": 0.6, "vds": 1.45, "vdb": 1.5, "vsb": 0.05}
    assert peaks == pytest.approx(expected, abs=1e-9)


def test_forward_voltage_follows_polarity():
    table = sine_table()
    nmos = strong.forward_peaks(table, Device("x", 1, NODES))
    pmos = strong.forward_peaks(table, Device("x", -1, NODES))
    assert nmos == pytest.approx({"drain": -0.9, "source": 0.05}, abs=1e-9)
    assert pmos == pytest.approx({"drain": 1.5, "source": 0.05, "well": 0.0}, abs=1e-9)


def test_missing_node_fails():
    with pytest.raises(MeasureError, match="no voltage of node elsewhere"):
        strong.terminal_peaks(sine_table(), Device("x", 1, dict(NODES, g="elsewhere")))


@pytest.mark.parametrize("order", [1, -1], ids=["as-listed", "reversed"])
def test_worst_device_in_both_orders(tmp_path, order):
    core = strong.find_core(NETLIST)
    core = Core(core.path, core.ports, core.devices[::order])
    level = strong.level_result(level_record(tmp_path / "strong_hg_-20.raw", -20, True, 10.0, dc=1.0), core, FREQUENCY)
    assert level.dbm == pytest.approx(-20.0, abs=0.01)

    # VDB of xm1 is D against ground, while the switch sees D against its well at 1.2 V.
    assert (level.device, level.terminal) == ("xstage.xm1", "vdb")
    assert level.volts == pytest.approx(1.0 + 10 * incident_for(-20), abs=1e-3)
    assert (level.junction_device, level.junction) == ("xswitch", "drain")
    assert level.forward == pytest.approx(-0.2 + 10 * incident_for(-20), abs=1e-3)


@pytest.mark.parametrize("entries", [[("a", "vds", 1.2), ("b", "vdb", 1.5)], [("b", "vdb", 1.5), ("a", "vds", 1.2)]])
def test_worst_entry_in_both_orders(entries):
    assert strong.worst(entries) == ("b", "vdb", 1.5)


def test_record_of_the_wrong_mode_fails(tmp_path):
    path = level_record(tmp_path / "strong_lg_-20.raw", -20, True, 10.0)
    with pytest.raises(MeasureError, match="GAIN_HI is high in a lg record"):
        strong.level_result(path, strong.find_core(NETLIST), FREQUENCY)


def test_level_of_a_band40_tone(tmp_path):
    vectors = level_vectors(-20, True, 10.0, frequency=2.35e9, periods=5)
    # 2 ns of record, as the deck keeps, holds 4.7 periods at 2.35 GHz
    vectors = {name: values[vectors["time"] <= 22e-9] for name, values in vectors.items()}
    level = strong.level_result(write_raw(tmp_path / "strong_hg_-20.raw", vectors), strong.find_core(NETLIST), 2.35e9)
    assert level.dbm == pytest.approx(-20.0, abs=0.01)
    assert level.volts == pytest.approx(1.2 + 10 * incident_for(-20), abs=1e-3)


def test_record_of_another_tone_fails(tmp_path):
    path = level_record(tmp_path / "strong_hg_-20.raw", -20, True, 10.0)
    with pytest.raises(MeasureError, match="ran another tone"):
        strong.level_result(path, strong.find_core(NETLIST), 2.35e9)


# GAIN SWITCH

def switch_table(drain_node="d"):
    time = record_time()
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    swapped = wave > 0
    return {
        "time": time,
        drain_node: 1.2 + 0.5 * wave,
        "vdd": np.full_like(time, 1.2),
        f"{SWITCH}[sdint]": np.where(swapped, -1.0, 1.0),
        f"{SWITCH}[ids]": np.where(swapped, 1e-3 * wave, 0.0),
        f"{SWITCH}[ijs]": np.where(swapped, 2e-6 * wave, 0.0),
        f"{SWITCH}[ijd]": np.full_like(time, -1e-9),
    }


def test_switch_channel_and_junctions_in_the_external_frame():
    figures = strong.switch_figures(switch_table(), strong.find_core(NETLIST), FREQUENCY)
    assert figures["channel_peak_ua"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["channel_mean_ua"] == pytest.approx(1000 / np.pi, rel=1e-3)
    assert figures["drain_junction_peak_na"] == pytest.approx(2000.0, rel=1e-6)
    assert figures["drain_junction_mean_na"] == pytest.approx(2000 / np.pi - 0.5, rel=1e-3)
    assert figures["source_junction_peak_na"] == pytest.approx(0.0, abs=1e-9)
    assert figures["source_junction_mean_na"] == pytest.approx(-0.5, rel=0.01)
    assert figures["branch_over_vdd_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["branch_least_v"] == pytest.approx(0.7, abs=1e-9)


def test_switch_without_sdint_fails():
    table = switch_table()
    del table[f"{SWITCH}[sdint]"]
    with pytest.raises(MeasureError, match=r"lacks \[sdint\]"):
        strong.switch_figures(table, strong.find_core(NETLIST), FREQUENCY)


def test_reversed_finger_adds_to_the_switch():
    # X4 sees the same branch swing from its other side, so its own frame is swapped exactly when X2's is not.
    table = {name.replace(SWITCH, FINGER): values for name, values in switch_table().items()}
    table |= {name.replace(FINGER, REVERSED): values for name, values in table.items() if FINGER in name}
    table[f"{REVERSED}[sdint]"] = -table[f"{FINGER}[sdint]"]
    table["xdut.xcore.xswitch_branch"] = table.pop("d")

    figures = strong.switch_figures(table, strong.find_core(EXTRACTED), FREQUENCY)
    assert figures["fingers"] == 2
    assert figures["channel_peak_ua"] == pytest.approx(2000.0, rel=1e-6)
    assert figures["channel_mean_ua"] == pytest.approx(2000 / np.pi, rel=1e-3)
    assert figures["drain_junction_peak_na"] == pytest.approx(4000.0, rel=1e-6)
    assert figures["drain_junction_mean_na"] == pytest.approx(4000 / np.pi - 1.0, rel=1e-3)
    assert figures["source_junction_mean_na"] == pytest.approx(-1.0, rel=0.01)
    assert figures["branch_over_vdd_v"] == pytest.approx(0.5, abs=1e-9)


def test_switch_with_its_source_off_the_body():
    core = strong.find_core(BAND_SWITCHED)
    (finger,) = strong.switch_fingers(core)
    device = f"@n.{finger.path}.nsg13_lv_pmos"
    table = {name.replace(SWITCH, device): values for name, values in switch_table(finger.nodes["d"]).items()}
    figures = strong.switch_figures(table, core, FREQUENCY)
    assert figures["channel_peak_ua"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["drain_junction_peak_na"] == pytest.approx(2000.0, rel=1e-6)
    assert figures["branch_over_vdd_v"] == pytest.approx(0.5, abs=1e-9)


def test_switch_without_a_frame_fails():
    finger = Device("xdut.xcore.xfloating", -1, {"d": "xdut.xcore.upper", "g": "xdut.xcore.gate", "s": "xdut.xcore.lower", "b": "vdd"})
    core = Core("xdut.xcore", {"vdd": "vdd"}, (finger,))
    with pytest.raises(MeasureError, match="neither a channel side on xswitch_branch nor one tied to its body"):
        strong.switch_frame(core, [finger.path])


def test_devices_not_in_parallel_fail():
    table = {name.replace(SWITCH, FINGER): values for name, values in switch_table().items()}
    table |= {name.replace(FINGER, "@n.xdut.xcore.x1.nsg13_lv_pmos"): values for name, values in table.items() if FINGER in name}
    with pytest.raises(MeasureError, match="x2 is not in parallel with x1"):
        strong.switch_figures(table, strong.find_core(EXTRACTED), FREQUENCY)


@pytest.mark.parametrize(
    "netlist, fingers",
    [(SCHEMATIC, ["xswitch.xmsw"]), (EXTRACTED, ["x2", "x4"])],
    ids=["schematic", "extracted"],
)
def test_switch_fingers_in_both_forms(netlist, fingers):
    core = strong.find_core(netlist)
    assert [core.name(device) for device in strong.switch_fingers(core)] == fingers


def test_core_without_switch_fails():
    with pytest.raises(MeasureError, match="no pMOS of lna_core is gated by xswitch_switch_gate"):
        strong.switch_fingers(strong.find_core(NETLIST))


def test_probe_script_names_every_finger(tmp_path):
    script = tmp_path / "switch.ngs"
    completed = subprocess.run(
        [sys.executable, "-m", "measure.strong", "--netlist", str(EXTRACTED), "--probes", str(script)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode == 0, completed.stderr
    lines = script.read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert lines[1] == "set switch_ids = ( @n.xdut.xcore.x2.nsg13_lv_pmos[ids] @n.xdut.xcore.x4.nsg13_lv_pmos[ids] )"
    assert [line.split()[1] for line in lines[1:]] == ["switch_ids", "switch_ijd", "switch_ijs", "switch_sdint"]


def test_schematic_probe_is_the_whole_device():
    script = strong.probe_script(strong.switch_fingers(strong.find_core(SCHEMATIC)))
    assert "set switch_sdint = ( @n.xdut.xswitch.xmsw.nsg13_lv_pmos[sdint] )" in script.splitlines()


def test_probes_without_switch_fail(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "measure.strong", "--netlist", str(NETLIST), "--probes", str(tmp_path / "switch.ngs")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode == 1
    assert "no pMOS of lna_core" in completed.stderr
    assert not (tmp_path / "switch.ngs").exists()


# RATING

def ladder_levels(volts, forward=None, start=-22.0):
    forward = forward or [0.1] * len(volts)
    return [
        Level("hg", start + index, "xcascode.xm2", "vdb", value, "xswitch.xmsw", "drain", junction, {})
        for index, (value, junction) in enumerate(zip(volts, forward))
    ]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_rating_and_edge(order):
    levels = ladder_levels([1.50, 1.55, 1.59, 1.62, 1.70])[::order]
    rated, edge = strong.rating(levels)
    assert rated.dbm == -20.0
    assert edge == pytest.approx(-20 + 1 / 3, abs=1e-9)


def test_junction_can_set_the_rating():
    rated, edge = strong.rating(ladder_levels([1.50, 1.52, 1.54, 1.56], forward=[0.2, 0.3, 0.5, 0.6]))
    assert rated.dbm == -21.0
    assert edge == pytest.approx(-20.5, abs=1e-9)


def test_rating_stops_at_the_first_failure():
    rated, _ = strong.rating(ladder_levels([1.50, 1.62, 1.55, 1.70]))
    assert rated.dbm == -22.0


def test_ladder_that_starts_too_high_fails():
    with pytest.raises(MeasureError, match="start lower"):
        strong.rating(ladder_levels([1.61, 1.70]))


def test_ladder_that_stops_too_low_fails():
    with pytest.raises(MeasureError, match="go higher"):
        strong.rating(ladder_levels([1.40, 1.50]))


# COMMAND LINE

def test_printed_ratings(tmp_path):
    completed = run_cli(ladder(tmp_path))
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)

    # VDB reaches 1.6 V at an incident wave of 40 mV in high gain, -17.96 dBm available, and 10 dB higher in low gain.
    assert printed["rating_hg_dbm"] == pytest.approx(-18.0, abs=0.01)
    assert printed["edge_hg_dbm"] == pytest.approx(-17.96, abs=0.02)
    assert printed["rating_lg_dbm"] == pytest.approx(-8.0, abs=0.01)
    assert printed["edge_lg_dbm"] == pytest.approx(-7.96, abs=0.02)
    assert printed["stress_hg_v"] == pytest.approx(1.2 + 10 * incident_for(-18), abs=1e-3)
    assert printed["switch_channel_peak_ua"] == pytest.approx(1e-3, rel=1e-6)
    assert printed["switch_branch_over_vdd_v"] == pytest.approx(10 * incident_for(-18), abs=1e-3)


def test_printed_ratings_on_the_extracted_core(tmp_path):
    completed = run_cli(ladder(tmp_path, record=extracted_record), netlist=EXTRACTED)
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["rating_hg_dbm"] == pytest.approx(-18.0, abs=0.01)
    assert printed["edge_hg_dbm"] == pytest.approx(-17.96, abs=0.02)
    assert printed["rating_lg_dbm"] == pytest.approx(-8.0, abs=0.01)
    assert printed["switch_fingers"] == 2
    assert printed["switch_channel_peak_ua"] == pytest.approx(2e-3, rel=1e-6)
    assert printed["switch_branch_over_vdd_v"] == pytest.approx(0.0, abs=1e-9)
    assert "5 MOS" in completed.stdout


def test_folder_is_needed_without_probes():
    completed = subprocess.run(
        [sys.executable, "-m", "measure.strong", "--netlist", str(EXTRACTED), "--frequency", str(FREQUENCY)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode != 0
    assert "unless --probes is given" in completed.stderr


def test_missing_mode_fails(tmp_path):
    ladder(tmp_path)
    for path in tmp_path.glob("strong_lg_*.raw"):
        path.unlink()
    completed = run_cli(tmp_path)
    assert completed.returncode == 1
    assert "no strong_lg_*.raw" in completed.stderr


def test_garbled_record_fails(tmp_path):
    ladder(tmp_path)
    path = tmp_path / "strong_hg_-20.raw"
    path.write_bytes(path.read_bytes()[:-100])
    completed = run_cli(tmp_path)
    assert completed.returncode == 1
    assert "error:" in completed.stderr


def test_missing_netlist_fails(tmp_path):
    completed = run_cli(ladder(tmp_path), netlist=tmp_path / "absent.sp")
    assert completed.returncode == 1
    assert "no such netlist" in completed.stderr
