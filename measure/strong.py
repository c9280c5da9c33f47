import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, report, run
from measure.intercept import available_dbm
from measure.spectrum import fundamental

LIMIT_V = 1.6  # VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX of the sg13_lv cards
FORWARD_V = 0.4  # a junction counts as forward-biased beyond this
DRIVE_AT_TONE = 0.9  # least share of the EMF's power in the tone
POLARITY = {"sg13_lv_nmos": +1, "sg13_lv_pmos": -1}
MODEL = {polarity: cell for cell, polarity in POLARITY.items()}
CORE = "lna_core"
GROUND = "0"
MODES = ("hg", "lg")
TERMINALS = {
    "vgs": ("g", "s"),
    "vgd": ("g", "d"),
    "vgb": ("g", "b"),
    "vds": ("d", "s"),
    "vdb": ("d", "b"),
    "vsb": ("s", "b"),
}
SWITCH_VECTORS = ("ids", "ijd", "ijs", "sdint")
SWITCH_GATE = "xswitch_switch_gate"  # core nets, with the schematic's dots as Magic's underscores
SWITCH_BRANCH = "xswitch_branch"


@dataclass(frozen=True)
class Device:
    path: str
    polarity: int
    nodes: dict  # terminal letter to node name in the record


@dataclass(frozen=True)
class Core:
    path: str
    ports: dict
    devices: tuple

    def name(self, device):
        return device.path.removeprefix(self.path + ".")

    def net(self, node):
        """A node as named inside the core, the same for the schematic and the flat extracted netlist."""
        if node == GROUND:
            return node
        return node.removeprefix(self.path + ".").replace(".", "_")


# NETLIST

def statements(path, seen=frozenset(), title=False):
    """Logical lines of a deck, with continuations joined and relative includes expanded."""
    path = Path(path)
    if path.resolve() in seen:
        raise MeasureError(f"{path}: includes itself")
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines()[1 if title else 0:]:
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # The kit's own files are given by absolute path and hold device cards, not the design.
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                result += statements(path.parent / target, seen | {path.resolve()})
                continue
        result.append(line)
    return result


def read_netlist(path):
    """Subcircuits (first definition wins, as in ngspice) and the top-level instances."""
    subcircuits = {}
    top = []
    current = None
    skipping = False
    for line in statements(path, title=True):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".control":
            skipping = True
        elif keyword == ".endc":
            skipping = False
        elif skipping:
            continue
        elif keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subcircuits.setdefault(current[0], (current[1], current[2]))
            current = None
        elif keyword.startswith("x"):
            fields = []
            for word in words[1:]:
                if "=" in word:
                    break
                fields.append(word)
            if len(fields) < 2:
                raise MeasureError(f"{path}: instance {keyword} has no nodes")
            instance = (keyword, fields[:-1], fields[-1])
            (top if current is None else current[2]).append(instance)
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits, top


def find_core(path):
    """Every MOS inside the one instance of lna_core, with its terminals as node names of the record."""
    subcircuits, top = read_netlist(path)
    cores = []
    devices = []

    def walk(instances, prefix, mapping, core):
        for name, nodes, cell in instances:
            actual = [mapping.get(node, node if node == GROUND or not prefix else f"{prefix}.{node}") for node in nodes]
            here = f"{prefix}.{name}" if prefix else name
            if cell in POLARITY:
                if core is not None:
                    if len(actual) != 4:
                        raise MeasureError(f"{here}: {len(actual)} terminals, a MOS has 4")
                    devices.append(Device(here, POLARITY[cell], dict(zip("dgsb", actual))))
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(actual):
                    raise MeasureError(f"{here}: {len(actual)} nodes for the {len(ports)} ports of {cell}")
                inner = core
                if cell == CORE:
                    if core is not None:
                        raise MeasureError(f"{here}: {CORE} inside {CORE}")
                    inner = Core(here, dict(zip(ports, actual)), ())
                    cores.append(inner)
                walk(body, here, dict(zip(ports, actual)), inner)
            elif core is not None and "mos" in cell:
                raise MeasureError(f"{here}: no terminal limits known for {cell}")

    walk(top, "", {}, None)
    if len(cores) != 1:
        raise MeasureError(f"{path}: {len(cores)} instances of {CORE}, need exactly one")
    if not devices:
        raise MeasureError(f"{path}: no MOS inside {CORE}")
    return Core(cores[0].path, cores[0].ports, tuple(devices))


# RECORD

def read_raw(path):
    """Vectors of an ngspice binary raw file by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    head, found, body = path.read_bytes().partition(b"Binary:\n")
    if not found:
        raise MeasureError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if colon and key.strip() != "Variables":
            fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            names = [entry.split()[1].lower() for entry in lines[number + 1:] if len(entry.split()) >= 3]
            break
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the number of variables or points") from error
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise MeasureError(f"{path}: header names {len(names)} real vectors, expected {count}")
    if len(body) != 8 * count * points or points < 2:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {points} points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: value not finite")
    # Node voltages go by node name and device quantities by their @ name, while a branch current keeps i( ).
    table = {}
    for column, name in enumerate(names):
        inner = re.fullmatch(r"v\((.*)\)|i\((@.*)\)", name)
        key = next(group for group in inner.groups() if group) if inner else name
        if key in table:
            raise MeasureError(f"{path}: vector {key} named twice")
        table[key] = values[:, column]
    if "time" not in table or not np.all(np.diff(table["time"]) > 0):
        raise MeasureError(f"{path}: no increasing time vector")
    return table


def voltage(table, node):
    if node == GROUND:
        return np.zeros_like(table["time"])
    if node not in table:
        raise MeasureError(f"no voltage of node {node} in the record")
    return table[node]


def period_mean(time, signal, frequency):
    """Mean over the whole periods that end at the last point."""
    period = 1 / frequency
    count = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError("record shorter than one period")
    begin = time[-1] - count * period
    inside = time > begin
    span = np.concatenate([[begin], time[inside]])
    values = np.concatenate([[np.interp(begin, time, signal)], signal[inside]])
    return float(np.trapezoid(values, span) / (count * period))


# STRESS

def terminal_peaks(table, device):
    """Largest magnitude of each of the six terminal voltages over the record."""
    volts = {terminal: voltage(table, node) for terminal, node in device.nodes.items()}
    return {name: float(np.max(np.abs(volts[a] - volts[b]))) for name, (a, b) in TERMINALS.items()}


def forward_peaks(table, device):
    """Largest forward voltage of each junction: drain and source to the body, and a pMOS well to the substrate."""
    body = voltage(table, device.nodes["b"])
    peaks = {}
    for junction, terminal in (("drain", "d"), ("source", "s")):
        peaks[junction] = float(np.max(device.polarity * (body - voltage(table, device.nodes[terminal]))))
    if device.polarity < 0:
        peaks["well"] = float(np.max(voltage(table, GROUND) - body))
    return peaks


def worst(entries):
    """Largest value of (owner, item, value) entries, the first of equals."""
    entries = list(entries)
    if not entries:
        raise MeasureError("nothing to compare")
    return max(entries, key=lambda entry: entry[2])


def switch_fingers(core):
    """Every pMOS of the core gated by the switch gate with its channel on the branch, one per finger once extracted."""
    fingers = tuple(
        device
        for device in core.devices
        if device.polarity < 0
        and core.net(device.nodes["g"]) == SWITCH_GATE
        and SWITCH_BRANCH in (core.net(device.nodes["d"]), core.net(device.nodes["s"]))
    )
    if not fingers:
        raise MeasureError(f"no pMOS of {CORE} is gated by {SWITCH_GATE} with its channel on {SWITCH_BRANCH}")
    return fingers


def probe_script(fingers):
    """An ngspice script that lists the own-frame vectors of the fingers, one variable a quantity."""
    lines = ["*ng_script"]
    for item in SWITCH_VECTORS:
        names = " ".join(f"@n.{device.path}.n{MODEL[device.polarity]}[{item}]" for device in fingers)
        lines.append(f"set switch_{item} = ( {names} )")
    return "\n".join(lines) + "\n"


def switch_vectors(table):
    """The own-frame vectors that the record holds, by device path."""
    found = {}
    for name, values in table.items():
        match = re.fullmatch(r"@n\.(.+)\.[^.\[]+\[(\w+)\]", name)
        if match and match.group(2) in SWITCH_VECTORS:
            vectors = found.setdefault(match.group(1), {})
            if match.group(2) in vectors:
                raise MeasureError(f"the record holds [{match.group(2)}] of {match.group(1)} twice")
            vectors[match.group(2)] = values
    if not found:
        raise MeasureError("the record holds no device currents of the gain switch")
    for path, vectors in found.items():
        for item in SWITCH_VECTORS:
            if item not in vectors:
                raise MeasureError(f"the record lacks [{item}] of {path}")
    return found


def switch_frame(core, paths):
    """The fingers in the record and the switch's drain node: the channel side on the branch, or else the side off the body."""
    devices = {device.path: device for device in core.devices}
    fingers = []
    for path in sorted(paths):
        if path not in devices:
            raise MeasureError(f"{path} is no MOS of {CORE}")
        fingers.append(devices[path])
    first = fingers[0]
    channel = {first.nodes["d"], first.nodes["s"]}
    for finger in fingers[1:]:
        same = (finger.polarity, finger.nodes["g"], finger.nodes["b"]) == (first.polarity, first.nodes["g"], first.nodes["b"])
        if not same or {finger.nodes["d"], finger.nodes["s"]} != channel:
            raise MeasureError(f"{core.name(finger)} is not in parallel with {core.name(first)}")
    # The band switch parts the switch's source from its body, so the branch comes first.
    on_branch = {node for node in channel if core.net(node) == SWITCH_BRANCH}
    free = on_branch or channel - {first.nodes["b"]}
    if len(free) != 1:
        raise MeasureError(
            f"{core.name(first)} has neither a channel side on {SWITCH_BRANCH} nor one tied to its body, so its frame is unknown"
        )
    return fingers, free.pop()


def switch_figures(table, core, frequency):
    """Channel current from drain to source, junction currents into the body (forward positive), drain node against the rails.

    The fingers of an extracted switch are summed, each turned to the switch's frame."""
    recorded = switch_vectors(table)
    fingers, drain_node = switch_frame(core, recorded)
    time = table["time"]

    channel = np.zeros_like(time)
    drain = np.zeros_like(time)
    source = np.zeros_like(time)
    for finger in fingers:
        vectors = recorded[finger.path]

        # The model swaps drain and source internally when the drain passes the source.
        swapped = vectors["sdint"] < 0
        own_channel = finger.polarity * vectors["sdint"] * vectors["ids"]
        own_drain = np.where(swapped, vectors["ijs"], vectors["ijd"])
        own_source = np.where(swapped, vectors["ijd"], vectors["ijs"])

        # Magic draws every other finger with drain and source exchanged.
        if finger.nodes["d"] == drain_node:
            channel += own_channel
            drain += own_drain
            source += own_source
        else:
            channel -= own_channel
            drain += own_source
            source += own_drain

    node = voltage(table, drain_node)
    rail = voltage(table, core.ports["vdd"])
    return {
        "fingers": len(fingers),
        "channel_peak_ua": 1e6 * float(np.max(np.abs(channel))),
        "channel_mean_ua": 1e6 * period_mean(time, channel, frequency),
        "drain_junction_peak_na": 1e9 * float(np.max(drain)),
        "drain_junction_mean_na": 1e9 * period_mean(time, drain, frequency),
        "source_junction_peak_na": 1e9 * float(np.max(source)),
        "source_junction_mean_na": 1e9 * period_mean(time, source, frequency),
        "branch_over_vdd_v": float(np.max(node - rail)),
        "branch_least_v": float(np.min(node)),
    }


@dataclass(frozen=True)
class Level:
    mode: str
    dbm: float
    device: str
    terminal: str
    volts: float
    junction_device: str
    junction: str
    forward: float
    switch: dict

    @property
    def holds(self):
        return self.volts <= LIMIT_V and self.forward <= FORWARD_V


def level_result(path, core, frequency):
    mode = Path(path).stem.split("_")[1]
    if mode not in MODES:
        raise MeasureError(f"{path}: no mode in the file name")
    table = read_raw(path)
    time = table["time"]

    # level and mode
    source = voltage(table, "emf")
    emf = fundamental(time, source, frequency, time[0])
    if emf == 0:
        raise MeasureError(f"{path}: no drive at {frequency:g} Hz")
    # The deck and the post name the tone apart, so the tone must carry the drive.
    share = abs(emf) ** 2 / 2 / period_mean(time, source**2, frequency)
    if share < DRIVE_AT_TONE:
        raise MeasureError(f"{path}: the tone at {frequency / 1e9:g} GHz carries {100 * share:.0f} % of the drive, so the deck ran another tone")
    high = np.mean(voltage(table, core.ports["gain_hi"])) > 0.5 * np.mean(voltage(table, core.ports["vdd"]))
    if high != (mode == "hg"):
        raise MeasureError(f"{path}: GAIN_HI is {'high' if high else 'low'} in a {mode} record")

    stress = worst(
        (core.name(device), terminal, value)
        for device in core.devices
        for terminal, value in terminal_peaks(table, device).items()
    )
    junction = worst(
        (core.name(device), name, value) for device in core.devices for name, value in forward_peaks(table, device).items()
    )
    switch = switch_figures(table, core, frequency) if mode == "hg" else {}
    return Level(mode, round(float(available_dbm(abs(emf) / 2)), 2), *stress, *junction, switch)


def rating(levels):
    """Highest level of the ladder below which every level holds, and the level where the first limit is reached."""
    levels = sorted(levels, key=lambda level: level.dbm)
    if len(levels) < 2:
        raise MeasureError("need at least 2 levels")
    if np.any(np.diff([level.dbm for level in levels]) < 0.01):
        raise MeasureError("repeated drive level")
    mode = levels[0].mode
    if not levels[0].holds:
        raise MeasureError(f"{mode}: the lowest level, {levels[0].dbm:.1f} dBm, already fails, so the ladder must start lower")
    failing = [index for index, level in enumerate(levels) if not level.holds]
    if not failing:
        raise MeasureError(f"{mode}: every level holds up to {levels[-1].dbm:.1f} dBm, so the ladder must go higher")
    rated, beyond = levels[failing[0] - 1], levels[failing[0]]

    # linear in dB between the two levels
    crossings = []
    for low, high, limit in ((rated.volts, beyond.volts, LIMIT_V), (rated.forward, beyond.forward, FORWARD_V)):
        if high > limit:
            crossings.append(rated.dbm + (limit - low) / (high - low) * (beyond.dbm - rated.dbm))
    return rated, min(crossings)


# PRINTING

def print_stress(levels):
    print(f"{'mode':<5}{'dBm':>7}  {'worst MOS':<24}{'term':<6}{'V':>7}  {'junction':<24}{'side':<8}{'fwd V':>7}  verdict")
    for level in levels:
        print(
            f"{level.mode:<5}{level.dbm:>7.1f}  {level.device:<24}{level.terminal:<6}{level.volts:>7.3f}  "
            f"{level.junction_device:<24}{level.junction:<8}{level.forward:>7.3f}  {'holds' if level.holds else 'fails'}"
        )


def print_switch(levels):
    print(
        f"{'dBm':>7}  {'chan pk uA':>10} {'mean uA':>9}  {'drain pk nA':>11} {'mean nA':>9}  "
        f"{'src pk nA':>9} {'mean nA':>9}  {'over VDD V':>10} {'least V':>8}"
    )
    for level in levels:
        figure = level.switch
        print(
            f"{level.dbm:>7.1f}  {figure['channel_peak_ua']:>10.3g} {figure['channel_mean_ua']:>9.3g}  "
            f"{figure['drain_junction_peak_na']:>11.3g} {figure['drain_junction_mean_na']:>9.3g}  "
            f"{figure['source_junction_peak_na']:>9.3g} {figure['source_junction_mean_na']:>9.3g}  "
            f"{figure['branch_over_vdd_v']:>10.3f} {figure['branch_least_v']:>8.3f}"
        )


def main():
    parser = argparse.ArgumentParser(description="Terminal stress of every MOS in the core and the rating per gain mode.")
    parser.add_argument("folder", nargs="?", help="folder with strong_hg_*.raw and strong_lg_*.raw")
    parser.add_argument("--netlist", required=True, help="the deck as run, to find each MOS and its nodes")
    parser.add_argument("--frequency", type=float, help="tone frequency, Hz")
    parser.add_argument("--probes", help="write the ngspice script that names the switch's own-frame vectors here, and stop")
    arguments = parser.parse_args()

    core = find_core(arguments.netlist)
    if arguments.probes:
        fingers = switch_fingers(core)
        Path(arguments.probes).write_text(probe_script(fingers))
        print(f"{len(fingers)} fingers of the gain switch, from {core.name(fingers[0])}")
        return
    if arguments.folder is None or arguments.frequency is None:
        parser.error("the folder and --frequency are needed unless --probes is given")

    results = {}
    for mode in MODES:
        paths = sorted(Path(arguments.folder).glob(f"strong_{mode}_*.raw"))
        if not paths:
            raise MeasureError(f"{arguments.folder}: no strong_{mode}_*.raw")
        results[mode] = sorted((level_result(path, core, arguments.frequency) for path in paths), key=lambda level: level.dbm)

    print(f"Limits: {LIMIT_V} V on every terminal pair, {FORWARD_V} V forward on every junction, {len(core.devices)} MOS")
    print_stress([level for mode in MODES for level in results[mode]])
    print(f"Gain switch in high gain, {results['hg'][0].switch['fingers']} fingers summed")
    print_switch(results["hg"])

    figures = {}
    failures = []
    for mode in MODES:
        try:
            rated, edge = rating(results[mode])
        except MeasureError as error:
            failures.append(str(error))
            continue
        figures[f"rating_{mode}_dbm"] = rated.dbm
        figures[f"edge_{mode}_dbm"] = edge
        figures[f"stress_{mode}_v"] = rated.volts
        figures[f"forward_{mode}_v"] = rated.forward
        if mode == "hg":
            figures.update({f"switch_{name}": value for name, value in rated.switch.items()})
    report(figures)
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main)
