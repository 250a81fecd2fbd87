"""Terminal voltages of the sg13_lv devices"""

import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
GROUND = ("0", "gnd")
STDCELL_PREFIX = "sg13g2_"

# kit devices that hold no sg13_lv device and are not defined in the netlists read here
KIT_PREFIXES = ("sg13_", "npn13", "pnp_", "rppd", "rsil", "rhigh", "cap_", "dantenna",
                "dpantenna", "schottky", "ptap", "ntap", "sg13g2_bondpad")


class Device(NamedTuple):
    name: str
    model: str
    nets: dict
    cell: str


class Stress(NamedTuple):
    volts: float
    device: str
    pair: str
    time: float


def _logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _include_path(word, parent, roots):
    name = word.strip("'\"")
    name = os.path.expandvars(name)
    candidate = Path(name)
    if candidate.is_absolute():
        return candidate
    for base in [parent, *roots]:
        if (base / candidate).exists():
            return base / candidate
    raise FileNotFoundError(f"{parent}: included file {name} not found")


def read_netlist(path, roots=()):
    """Subcircuits and top-level instances of a deck and its .include files (not .lib)."""
    subckts = {}
    top = []
    roots = [Path(root) for root in roots]

    # read one file into the current scope
    def read(file, stack):
        file = Path(file)
        if not file.exists():
            raise FileNotFoundError(f"netlist {file} not found")
        lines = _logical_lines(file)
        in_control = False
        for index, line in enumerate(lines):
            if file == Path(path) and index == 0:
                continue
            low = line.lower()
            if not low or low.startswith("*"):
                continue
            if low.startswith(".control"):
                in_control = True
                continue
            if low.startswith(".endc"):
                in_control = False
                continue
            if in_control:
                continue
            low = low.split(";")[0].split("$ ")[0].strip()
            words = low.split()
            if words[0] == ".include" or words[0] == ".inc":
                if len(words) < 2:
                    raise ValueError(f"{file}: .include without a file")
                read(_include_path(line.split(None, 1)[1].strip(), file.parent, roots), stack)
            elif words[0] == ".subckt":
                if len(words) < 2:
                    raise ValueError(f"{file}: .subckt without a name")
                ports = [w for w in words[2:] if "=" not in w and w != "params:"]
                stack.append((words[1], ports, []))
            elif words[0] == ".ends":
                if len(stack) == 1:
                    raise ValueError(f"{file}: .ends outside a subcircuit")
                name, ports, body = stack.pop()
                subckts[name] = (ports, body)
            elif words[0].startswith("x"):
                stack[-1][2].append(_instance(words, file))

    stack = [("", [], top)]
    read(path, stack)
    if len(stack) != 1:
        raise ValueError(f"{path}: subcircuit {stack[-1][0]} has no .ends")
    return subckts, top


def _instance(words, file):
    nodes = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        nodes.append(word)
    if len(nodes) < 2:
        raise ValueError(f"{file}: instance {words[0]} has no subcircuit name")
    return words[0], nodes[:-1], nodes[-1]


def lv_devices(subckts, top):
    """Every sg13_lv instance of the flattened deck, with its nets as ngspice names them."""
    devices = []

    # walk one level of the hierarchy
    def walk(instances, prefix, mapping, depth, cell):
        if depth > 50:
            raise ValueError("subcircuit hierarchy deeper than 50 levels (recursion?)")
        for name, nodes, model in instances:
            nets = [_net(node, prefix, mapping) for node in nodes]
            path = prefix + name
            if model in LV_MODELS:
                if len(nets) != 4:
                    raise ValueError(f"{path}: {model} needs 4 terminals, has {len(nets)}")
                devices.append(Device(path, model, dict(zip(TERMINALS, nets)), cell))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise ValueError(f"{path}: {model} has {len(ports)} ports, "
                                     f"the instance gives {len(nets)}")
                walk(body, path + ".", dict(zip(ports, nets)), depth + 1, model)
            elif not model.startswith(KIT_PREFIXES):
                raise ValueError(f"{path}: subcircuit {model} is not defined")

    walk(top, "", {}, 0, "")
    return devices


def _net(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node


def read_raw(path):
    """Real vectors of an ngspice raw file, binary or ASCII, by lower-case name."""
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: raw file header ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise ValueError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise ValueError(f"{path}: variable list ends early")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise ValueError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "0"))
    if points < 1:
        raise ValueError(f"{path}: no points")
    count = len(names)
    if key == "binary":
        size = points * count * 8
        if len(data) - position < size:
            raise ValueError(f"{path}: {points} points announced, data is short")
        table = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        table = table.reshape(points, count)
    else:
        numbers = data[position:].decode("ascii", "replace").split()
        values = []
        for word in numbers:
            if ":" in word:
                break
            values.append(word)
        # every point starts with its index
        if len(values) != points * (count + 1):
            raise ValueError(f"{path}: {points} points announced, "
                             f"{len(values)} numbers found for {count} variables")
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    waves = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match.group(1) if match else name] = np.array(table[:, column])
    if not np.all(np.isfinite(table)):
        bad = [n for c, n in enumerate(names) if not np.all(np.isfinite(table[:, c]))]
        raise ValueError(f"{path}: NaN or infinite values in {', '.join(bad[:5])}")
    return waves


def worst_stress(devices, waves):
    """Largest voltage between any two terminals of any device, over the whole run."""
    if not devices:
        raise ValueError("no sg13_lv device in the netlist")
    if "time" not in waves:
        raise ValueError("the waveforms have no time vector")
    time = waves["time"]
    zero = np.zeros_like(time)
    best = None
    for device in devices:
        for first in range(len(TERMINALS)):
            for second in range(first + 1, len(TERMINALS)):
                a = device.nets[TERMINALS[first]]
                b = device.nets[TERMINALS[second]]
                if a == b:
                    continue
                for net in (a, b):
                    if net != "0" and net not in waves:
                        raise ValueError(f"{device.name}: net {net} is not in the waveforms")
                difference = np.abs((waves[a] if a != "0" else zero)
                                    - (waves[b] if b != "0" else zero))
                index = int(np.argmax(difference))
                if best is None or difference[index] > best.volts:
                    pair = TERMINALS[first] + "-" + TERMINALS[second]
                    best = Stress(float(difference[index]), device.name, pair, float(time[index]))
    return best


def is_kit_cell(device):
    return device.cell.startswith(STDCELL_PREFIX)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    raw = argv[2] if len(argv) > 2 else "phases.raw"
    if not str(folder) or not folder.is_dir():
        print(f"lv_stress: error: run folder {folder} not found", file=sys.stderr)
        return 1
    try:
        print(f"lv_stress: reading {folder / 'run.sp'}", flush=True)
        subckts, top = read_netlist(folder / "run.sp", roots=[Path.cwd()])
        devices = lv_devices(subckts, top)
        print(f"lv_stress: {len(devices)} sg13_lv devices, reading {raw}", flush=True)
        waves = read_raw(folder / raw)
        own = worst_stress([d for d in devices if not is_kit_cell(d)], waves)
        kit_devices = [d for d in devices if is_kit_cell(d)]
        kit = worst_stress(kit_devices, waves) if kit_devices else None
    except (OSError, ValueError) as error:
        print(f"lv_stress: error: {error}", file=sys.stderr)
        return 1

    # report the project's cells apart from the kit's standard cells
    for label, worst in (("own cells", own), ("kit standard cells", kit)):
        if worst is None:
            print(f"lv_stress: {label}: none in the deck")
            continue
        print(f"lv_stress: {label}: {worst.volts:.4f} V on {worst.device} {worst.pair} "
              f"at {worst.time * 1e9:.3f} ns")
    print(f"lv_stress_v = {own.volts:.4f}")
    if kit is not None:
        print(f"lv_stress_kit_v = {kit.volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
