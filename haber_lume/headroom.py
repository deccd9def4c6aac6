import csv
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .spice import ROOT, Setup, SpiceError

TEMPLATE = "benches/headroom.sp"
TOP = "xdut"
MARKER = "* DEVICE REVIEW"
TABLE = "op_review.csv"
GROUND = "0"

# DEVICES
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic"}
STANDARD_CELL = "sg13g2_"
SUPPLY_PINS = {"vdd", "vss"}

# ROLES
BIAS_LINES = {"vbp", "vbnf", "vbn", "vcm", "ibias", "ctl"}
CASCODE_LINES = {"vcp", "vcn", "cas"}
START_LINES = {"kick"}  # bias_start's detector, which sits at a rail once the core runs
SWITCH_CELLS = {"cal_gate"}  # transmission gates, some held on or off by a rail
ROLES = ("dummy", "diode", "self_cascode_bottom", "switch", "start_up", "cascode", "current_source", "signal_pair",
         "other")
BLOCKS = ("sf_buffer", "cap_bank", "gm_core", "post_amp", "slicer", "cal_mux", "trim_dac")

# AMP SET
AMP_CORE = "post_amp_core"
CM_CONTROL = "ctl"
EXPORTS = ("sf", "amp", "slc")

# trim_dac's copy of ib_amp sets its reference loop's current, hence V_GS(XM1) and
# the full scale through XR, and its binary sources set the trim current itself.
# Both join: a source out of saturation moves the trim step with op,on's level,
# and a code found at one level would not hold at another. At code 0 every source
# runs into vss through its dump switch, whose gate sits at vss as an output
# switch's does when on, so the review reads the margin they keep while trimming.
MIRROR_BLOCKS = ("sf_buffer", "slicer", "trim_dac")

EXTRACTED_PREFIX = re.compile(r"^(x[a-z0-9]*_)+")
REVIEW_LINE = re.compile(r"^review (\S+)(.*)$")
ECHO = re.compile(r'^\s*echo\s+"?([^"$]*)', re.IGNORECASE)


class ReviewError(RuntimeError):
    """The netlist, the log or the device set cannot give a sound review."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    instances: tuple


@dataclass(frozen=True)
class Net:
    name: str  # as ngspice knows it
    aliases: frozenset  # its names in the subcircuits along the device's path


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    kind: str
    block: str
    cells: tuple  # subcircuits from the top cell down
    drain: Net
    gate: Net
    source: Net
    bulk: Net


@dataclass(frozen=True)
class Circuit:
    devices: tuple
    logic_nets: frozenset  # nets on a standard cell's pins, supplies and tie-offs left out
    rails: frozenset


@dataclass(frozen=True)
class Review:
    device: Device
    role: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat


# NETLIST
def logical_lines(text, title=False):
    """Lower-case lines with continuations joined and comments and control sections dropped."""
    lines = []
    control = False
    for raw in text.splitlines()[1 if title else 0:]:
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip().lower()
        stripped = line.strip()
        if stripped.startswith(".control"):
            control = True
        elif stripped.startswith(".endc"):
            control = False
        elif control or not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_instance(line):
    words = line.split()
    ends = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if ends < 3:
        raise ReviewError(f"instance line without nodes and cell: {line!r}")
    return Instance(words[0], tuple(words[1:ends - 1]), words[ends - 1])


def read_netlist(path, subckts, top, beside=None, title=False):
    """Add the file's subcircuits, first definition kept as in ngspice, and its top-level instances."""
    current = None
    for line in logical_lines(Path(path).read_text(), title):
        words = line.split()
        if words[0] == ".include":
            name = words[1].strip("'\"")
            target = Path(path).parent / name
            if not target.is_file():
                target = (beside or Path(path).parent) / name
            read_netlist(target, subckts, top, beside)
        elif words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], tuple(ports), [])
        elif words[0] == ".ends":
            if current is None:
                raise ReviewError(f"{path}: .ends without .subckt")
            name, ports, instances = current
            subckts.setdefault(name, Subckt(name, ports, tuple(instances)))
            current = None
        elif words[0].startswith("x"):
            (current[2] if current else top).append(parse_instance(line))
    if current is not None:
        raise ReviewError(f"{path}: .subckt {current[0]} has no .ends")


def read_design(netlist, deck):
    """Subcircuits from the bench's netlist, then from the deck's includes, and the deck's top instance."""
    subckts, top = {}, []
    read_netlist(netlist, subckts, [])
    read_netlist(deck, subckts, top, beside=ROOT, title=True)
    found = [instance for instance in top if instance.name == TOP]
    if len(found) != 1:
        raise ReviewError(f"{deck} holds {len(found)} instances named {TOP}")
    return subckts, found[0]


# FLATTENING
def leaf(name):
    """Schematic name of an extracted net: xbias_xcore_ampc is ampc inside xbias/xcore."""
    return EXTRACTED_PREFIX.sub("", name) or name


def inner_net(path, name):
    if name == GROUND:
        return Net(GROUND, frozenset({GROUND}))
    return Net(f"{path}.{name}", frozenset({name, leaf(name)}))


def flatten(subckts, top):
    if top.cell not in subckts:
        raise ReviewError(f"top cell {top.cell} has no definition")
    devices, logic = [], set()

    def expand(cell, path, nets, cells, block):
        for instance in subckts[cell].instances:
            child = f"{path}.{instance.name}"
            local = [nets.get(node) or inner_net(path, node) for node in instance.nodes]
            if instance.cell in MOS:
                if len(local) != 4:
                    raise ReviewError(f"{child} has {len(local)} nodes, not drain, gate, source and bulk")
                devices.append(Device(child, instance.cell, MOS[instance.cell], block, cells, *local))
            elif instance.cell.startswith(STANDARD_CELL):
                if instance.cell not in subckts:
                    raise ReviewError(f"standard cell {instance.cell} of {child} has no definition")
                ports = subckts[instance.cell].ports
                logic.update(net.name for port, net in zip(ports, local) if port not in SUPPLY_PINS)
            elif instance.cell in subckts:
                ports = subckts[instance.cell].ports
                if len(ports) != len(local):
                    raise ReviewError(f"{child} has {len(local)} nodes for the {len(ports)} ports of {instance.cell}")
                inside = {port: Net(net.name, net.aliases | {port, leaf(port)}) for port, net in zip(ports, local)}
                expand(instance.cell, child, inside, cells + (instance.cell,), block or instance.cell)
            elif instance.cell not in PASSIVES:
                raise ReviewError(f"{child} is a {instance.cell}, which is neither a device nor a subcircuit")

    ports = subckts[top.cell].ports
    if len(ports) != len(top.nodes):
        raise ReviewError(f"{top.name} has {len(top.nodes)} nodes for the {len(ports)} ports of {top.cell}")
    nets = {port: Net(node, frozenset({node, port})) for port, node in zip(ports, top.nodes)}
    expand(top.cell, top.name, nets, (top.cell,), "")
    rails = {nets[port].name for port in SUPPLY_PINS if port in nets} | {GROUND}
    return Circuit(tuple(devices), frozenset(logic - rails), frozenset(rails))


# ORIENTATION AND ROLES
def orient(device, voltages=None):
    """Drain and source as the current flows.

    Extraction lists source and drain in either order. The terminal tied to the
    bulk is the source; where neither is, the operating point decides.
    """
    drain, source, bulk = device.drain, device.source, device.bulk
    if drain.name == bulk.name and source.name != bulk.name:
        swap = True
    elif source.name == bulk.name or voltages is None:
        swap = False
    elif device.kind == "nmos":
        swap = voltages[drain.name] < voltages[source.name]
    else:
        swap = voltages[drain.name] > voltages[source.name]
    return replace(device, drain=source, source=drain) if swap else device


def classify(devices, logic_nets, rails):
    """Role of each device by its nets; the devices come oriented."""
    by_source, by_channel = {}, {}
    for device in devices:
        by_source.setdefault(device.source.name, []).append(device)
        for net in (device.drain.name, device.source.name):
            by_channel.setdefault(net, []).append(device)
    diodes = {(device.kind, device.gate.name, device.source.name) for device in devices
              if device.gate.name == device.drain.name != device.source.name}

    def is_switch(device):
        return device.gate.name in logic_nets or bool(SWITCH_CELLS.intersection(device.cells))

    def steered(device):
        """A mirror of a diode whose drain meets only switches, or one cascode that meets only switches."""
        others = [other for other in by_channel[device.drain.name] if other is not device]
        if (len(others) == 1 and others[0].source.name == device.drain.name
                and others[0].gate.aliases & CASCODE_LINES):
            cascode = others[0]
            others = [other for other in by_channel[cascode.drain.name] if other is not cascode]
        return ((device.kind, device.gate.name, device.source.name) in diodes
                and device.drain.name not in rails and bool(others) and all(map(is_switch, others)))

    def role(device):
        if device.drain.name == device.source.name:
            return "dummy"
        if device.gate.name == device.drain.name:
            return "diode"
        if any(other.gate.name == device.gate.name and other.drain.name != device.source.name
               for other in by_source.get(device.drain.name, ())):
            return "self_cascode_bottom"
        if is_switch(device):
            return "switch"
        if (device.drain.aliases | device.gate.aliases) & START_LINES:
            return "start_up"
        if device.gate.aliases & CASCODE_LINES:
            return "cascode"
        if device.gate.aliases & BIAS_LINES or steered(device):
            return "current_source"
        if device.source.name not in rails and any(
                other.block == device.block and other.kind == device.kind and other.gate.name != device.gate.name
                for other in by_source[device.source.name]):
            return "signal_pair"
        return "other"

    return {device.path: role(device) for device in devices}


def worst(reviews):
    """Smallest margin; the first of equals."""
    if not reviews:
        raise ReviewError("no device to take the worst of")
    return min(reviews, key=lambda review: review.margin)


# DECK AND LOG
def review_lines(devices):
    lines = []
    for device in devices:
        vectors = " ".join("0" if net.name == GROUND else f"$&v({net.name})" for net in (device.drain, device.source))
        lines += [
            f"let review_vds = @n.{device.path}.n{device.model}[vds]",
            f"let review_vdsat = @n.{device.path}.n{device.model}[vdss]",
            f'echo "review {device.path} $&review_vds $&review_vdsat {vectors}"',
            # Both are unset after each device, because a failed let keeps the previous device's value.
            "unlet review_vds review_vdsat",
        ]
    return lines


def build_deck(template, devices):
    lines = template.splitlines()
    marks = [i for i, line in enumerate(lines) if line.strip() == MARKER]
    if len(marks) != 1:
        raise ReviewError(f"the deck holds {len(marks)} lines {MARKER!r}")
    at = marks[0] + 1
    while at < len(lines) and lines[at].lstrip().startswith("*"):
        at += 1
    return "\n".join(lines[:at] + review_lines(devices) + lines[at:]) + "\n"


def read_review(log, devices):
    """Vds, Vdsat and the drain and source voltages of each device, in volts."""
    expected = {device.path for device in devices}
    values = {}
    for line in log.splitlines():
        match = REVIEW_LINE.match(line.strip())
        if not match:
            continue
        path, words = match.group(1), match.group(2).split()
        if path not in expected:
            raise ReviewError(f"the log reviews {path}, which the netlist lacks")
        if path in values:
            raise ReviewError(f"the log reviews {path} twice")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise ReviewError(f"{path}: unreadable values {match.group(2).strip()!r}") from None
        if len(numbers) != 4:
            raise ReviewError(f"{path}: {len(numbers)} values instead of Vds, Vdsat, Vd and Vs")
        if not all(math.isfinite(number) for number in numbers):
            raise ReviewError(f"{path}: a value is not finite: {match.group(2).strip()}")
        values[path] = numbers
    missing = sorted(expected - values.keys())
    if missing:
        raise ReviewError(f"{len(missing)} devices have no value in the log, first {missing[0]}")
    return values


def review_devices(circuit, values):
    voltages = {GROUND: 0.0}
    for device in circuit.devices:
        _, _, drain, source = values[device.path]
        voltages[device.drain.name], voltages[device.source.name] = drain, source
    devices = [orient(device, voltages) for device in circuit.devices]
    roles = classify(devices, circuit.logic_nets, circuit.rails)
    return [Review(device, roles[device.path], *values[device.path][:2]) for device in devices]


def deck_prints(template, log):
    """Lines of the log that the deck's own echo statements wrote."""
    prefixes = {match.group(1) for match in map(ECHO.match, template.splitlines()) if match and match.group(1)}
    return [line for line in log.splitlines() if any(line.startswith(prefix) for prefix in prefixes)]


# AMP SET
def touches(net, names):
    return bool(net.aliases & names)


def amp_set(reviews):
    """Devices whose Vds sets a block's current or the post_amp's gain."""
    exported = {f"ib_{name}" for name in EXPORTS} | {f"{name}c" for name in EXPORTS}
    members = []
    for item in reviews:
        device = item.device
        if AMP_CORE in device.cells:
            keep = not touches(device.gate, {CM_CONTROL})
        elif device.block == "gm_core":
            keep = touches(device.drain, exported) or touches(device.source, exported)
        else:
            keep = device.block in MIRROR_BLOCKS and item.role == "current_source"
        if keep:
            members.append(item)
    check_amp_set(members)
    present = {item.device.block for item in reviews}
    for block in MIRROR_BLOCKS:
        if block in present and not any(item.device.block == block for item in members):
            raise ReviewError(f"{block} shows no current source")
    return members


def check_amp_set(members):
    core = [item for item in members if AMP_CORE in item.device.cells]
    pair = [item for item in core if item.role == "signal_pair"]
    if len(pair) < 2:
        raise ReviewError(f"the post_amp core shows {len(pair)} pair devices, not two or more")
    pair_sources = {item.device.source.name for item in pair}
    if not any(item.role == "current_source" and item.device.drain.name in pair_sources for item in core):
        raise ReviewError("the post_amp core shows no tail feeding its pair")
    for name in EXPORTS:
        lines = {f"ib_{name}", f"{name}c"}
        if not any(item.device.block == "gm_core" and item.role == "current_source"
                   and (touches(item.device.drain, lines) or touches(item.device.source, lines)) for item in members):
            raise ReviewError(f"bias_gen shows no mirror for ib_{name}")


# OUTPUT
def describe(device):
    return f"{device.kind} drain {device.drain.name} gate {device.gate.name} source {device.source.name}"


def write_table(path, reviews):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "block", "kind", "drain", "gate", "source", "vds_mv", "vdsat_mv", "margin_mv", "role"])
        for item in reviews:
            device = item.device
            writer.writerow([device.path, device.block, device.kind, device.drain.name, device.gate.name,
                             device.source.name, f"{item.vds * 1e3:.1f}", f"{item.vdsat * 1e3:.1f}",
                             f"{item.margin * 1e3:.1f}", item.role])


def group_worst(reviews):
    """Worst device of each block and role; dummies carry no current and are left out."""
    groups = {}
    for item in reviews:
        if item.role != "dummy":
            groups.setdefault((item.device.block, item.role), []).append(item)
    order = {name: i for i, name in enumerate(BLOCKS)}
    keys = sorted(groups, key=lambda key: (order.get(key[0], len(order)), key[0], ROLES.index(key[1])))
    return [(block, role, worst(groups[block, role])) for block, role in keys]


def main():
    try:
        setup = Setup()
        template = (ROOT / TEMPLATE).read_text()
        subckts, top = read_design(setup.netlist, ROOT / TEMPLATE)
        circuit = flatten(subckts, top)
        if not circuit.devices:
            raise ReviewError("the chain holds no device")
        deck = setup.folder / "headroom.sp"
        deck.write_text(build_deck(template, circuit.devices))
        # The deck runs in the run folder itself, where the datasheet reads the bench's netlist line.
        folder = setup.run(".", deck)
        log = (folder / "run.log").read_text()
        reviews = review_devices(circuit, read_review(log, circuit.devices))
        members = amp_set(reviews)
        write_table(setup.folder / TABLE, reviews)
    except (SpiceError, ReviewError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    for line in deck_prints(template, log):
        print(line)
    print(f"device review: {len(reviews)} devices in {TABLE}")
    for block, role, item in group_worst(reviews):
        print(f"worst {block} {role.replace('_', ' ')}: {item.device.path}, {describe(item.device)}")
        print(f"info_margin_{block}_{role}_mv = {item.margin * 1e3:.1f}")
    for item in members:
        print(f"amp device {item.device.path}, {item.role.replace('_', ' ')}, {describe(item.device)}")
        print(f"amp_margin_mv = {item.margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
