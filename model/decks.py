"""Block decks for the model: every block on the path between rfin and rfout alone, at the levels it has in the
held-code core."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))
import codesweep  # noqa: E402
import trim as trimming  # noqa: E402
from sim import SimulationError  # noqa: E402

CORE = ROOT / "cells/ratnotch.spice"
SIGNAL = trimming.SIGNAL
IMAGE = trimming.IMAGE
GRID = (SIGNAL, 2 * IMAGE - SIGNAL, 601)
CODES = range(32)
CODES_PER_DECK = 8       # the level and pair decks each split the codes over a few decks that run at once
TRIMS = range(8)
TRAPS = (1, 2)
MODES = (False, True)   # wide low (deep) and high
# the trap nodes move by about a millivolt over the codes, so every block but qcell takes the levels at mid-scale
LEVEL_CODE = 16
LEVEL_NODES = ("a", "b", "c", "d")
SETTLE_STEPS = 5
STIFF_STEPS = 24
LEVEL_TOLERANCE = 1e-3
SHORTEST_HENRY = 1e-15

# series R and L, so that the source also carries the input's DC level
LNA_SOURCES = [(50, 0), (25, 0), (100, 0), (50, 1.4e-9), (25, 0.7e-9), (100, 2.7e-9)]
BUFFER_SOURCES = [(50, 0), (300, 0), (1000, 0), (200, 5e-9), (600, 16e-9), (1000, 27e-9)]
# stage 2 sits on b, a high-impedance node like the buffer's input
STAGE2_SOURCES = BUFFER_SOURCES


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    parameters: tuple

    def line(self, rename=None):
        """The instance line with its nodes renamed (vss to 0 and the like)."""
        rename = rename or {}
        nodes = " ".join(rename.get(node, node) for node in self.nodes)
        parameters = "".join(f" {key}={value}" for key, value in self.parameters)
        return f"{self.name} {nodes} {self.cell}{parameters}\n"


def core_instances(path=CORE):
    """The instance lines of ratnotch_core, continuation lines joined and comments dropped."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+ratnotch_core\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no ratnotch_core in {path}")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = []
    for line in lines[1:]:
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        settings = tuple(tuple(word.split("=", 1)) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise SimulationError(f"garbled instance in ratnotch_core: {line.strip()}")
        found.append(Instance(words[0], tuple(positional[:-1]), positional[-1], settings))
    return found


def core_ports(path=CORE):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+ratnotch_core\s+((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no ratnotch_core in {path}")
    return match.group(1).replace("\n+", " ").split()


def instance(cell, path=CORE):
    """The one instance of cell in ratnotch_core."""
    found = [item for item in core_instances(path) if item.cell == cell]
    if len(found) != 1:
        raise SimulationError(f"ratnotch_core should hold one {cell}, found {len(found)}")
    return found[0]


def tank_instances(path=CORE):
    """Trap 1's and trap 2's tanks as ratnotch_core places them: {1: a to b, 2: c to d}."""
    found = {item.nodes[:2]: item for item in core_instances(path) if item.cell == "tank"}
    if set(found) != {("a", "b"), ("c", "d")}:
        raise SimulationError(f"ratnotch_core should hold one tank from a to b and one from c to d, found {sorted(found)}")
    for item in found.values():
        if len(item.nodes) != 7:
            raise SimulationError(f"{item.name}: a tank has the nodes a b trim2 trim1 trim0 shift vss")
    return {1: found["a", "b"], 2: found["c", "d"]}


def wire_loads(nodes, path=CORE):
    """The estimated wire loads (cap_cmim named xw_...) of ratnotch_core that lie on nodes alone or to vss."""
    allowed = set(nodes) | {"vss"}
    return [item for item in core_instances(path)
            if item.cell == "cap_cmim" and item.name.startswith("xw_") and set(item.nodes) <= allowed
            and set(item.nodes) != {"vss"}]


def mode_name(wide):
    return "wide" if wide else "deep"


def tank_name(number, wide, trim):
    return f"tank{number}_{mode_name(wide)}_trim{trim}"


def tank_keys():
    return [(number, wide, trim) for number in TRAPS for wide in MODES for trim in TRIMS]


GROUND = {"vss": "0"}


def supplies_and_bias():
    """Rails and the bias block as the core wires it, with its lines' wire loads."""
    bias = instance("bias")
    outputs = [node for node in bias.nodes if node.startswith("ib_")]
    return "vsupply vdd 0 {vdd}\nvsupply_lv vdd_lv 0 {vdd_lv}\n" + bias.line(GROUND) + "".join(
        load.line(GROUND) for load in wire_loads(outputs))


# the pads, ESD diodes and RF wire loads of the top level go with the block on their node
PADS = """xesd_{node}_vdd vdd {node} 0 diodevdd_2kv
xesd_{node}_vss vdd {node} 0 diodevss_2kv
xpad_{node} {node} 0 cap_cmim w=4.5u l=4.5u
xw_{node} {node} 0 cap_cmim w=2.5u l=2.5u
"""


def lna_circuit():
    return instance("lna").line(GROUND) + PADS.format(node="rfin")


def stage2_circuit():
    return instance("stage2").line(GROUND)


def buffer_circuit():
    return instance("buffer").line(GROUND) + PADS.format(node="rfout")


def tank_circuit(number):
    """One trap's tank with the core's own drivers on its trim and shift pins, fed from the trim and wide pins,
    and the wire loads on those lines, on its nodes and across them.

    The shift pin takes wide or its inverse through whichever cell the core puts there, so the deck sets the mode
    and not the shift. The switches' gates couple the branch signals into these lines, and a deep notch is
    sensitive to how the lines are driven, so they are kept as the core has them.
    """
    tank = tank_instances()[number]
    controls = set(tank.nodes[2:6])
    drivers = [item for item in core_instances() if item.cell.startswith("sg13g2_") and item.nodes[0] in controls]
    inputs = {item.nodes[1] for item in drivers}
    if {item.nodes[0] for item in drivers} != controls or not inputs <= {"trim2", "trim1", "trim0", "wide"}:
        raise SimulationError(f"{tank.name}: its trim and shift pins should each be driven from the trim or wide pins")
    sources = trimming.trim_sources(trimming.MIDDLE_TRIM) + "\nvwide wide_src 0 dc 0\nrwide wide_src wide 200\n"
    return sources + "".join(item.line(GROUND) for item in drivers) + tank.line(GROUND) + "".join(
        load.line(GROUND) for load in wire_loads(set(tank.nodes[:2]) | controls | inputs))


PAIR = "".join(
    f"vset{bit} set_src{bit} 0 0\nrset{bit} set_src{bit} set{bit} 200\n"
    f"xdrive{bit} code{bit} set{bit} vdd_lv 0 sg13g2_buf_1\nxw_code{bit} code{bit} 0 cap_cmim w=3.6u l=3.6u\n"
    for bit in (4, 3, 2, 1, 0)) + "xqcell a b code4 code3 code2 code1 code0 ib_dac vdd_lv 0 qcell\n"
KICK = """vkick set_kick 0 0
xdrive_kick kick set_kick vdd_lv 0 sg13g2_buf_1
xw_kick kick 0 cap_cmim w=3u l=3u
xkick b kick ib_kick vdd_lv 0 kick
"""
DETECTOR = """vtrack set_track 0 {vdd_lv}
vclk set_clk 0 0
vdetector set_detector_en 0 0
xdrive_track track set_track vdd_lv 0 sg13g2_buf_1
xdrive_detector detector_en set_detector_en vdd_lv 0 sg13g2_buf_1
xdrive_clk clk_cmp set_clk vdd_lv 0 sg13g2_buf_2
xw_track track 0 cap_cmim w=3u l=3u
xw_clk clk_cmp 0 cap_cmim w=3u l=3u
xdetector a b track detector_en env held ib_det vdd_lv 0 detector
xcomparator env held clk_cmp verdict vdd_lv 0 comparator
xreceive grows verdict vdd_lv 0 sg13g2_buf_1
xw_verdict grows 0 cap_cmim w=3.6u l=3.6u
cload_grows grows 0 5f
"""


def fresh(setup, *names):
    """Remove what an earlier run left under these names, so that a deck that writes nothing is caught."""
    for name in names:
        for path in (f"{name}.txt", f"{name}_dc.txt", f"{name}_noise.txt"):
            (setup.folder / path).unlink(missing_ok=True)


def code_parts():
    """The codes in runs of CODES_PER_DECK, one deck each."""
    codes = list(CODES)
    return [codes[first:first + CODES_PER_DECK] for first in range(0, len(codes), CODES_PER_DECK)]


def core_node(node):
    """A node of the core as the held-code deck names it: a port of ratnotch_core, or one inside xcore."""
    return node if node in core_ports() else f"xcore.{node}"


def levels(setup, workers=4):
    """DC levels of a, b, c and d in the held-code core at every code of trap 1, trap 2 at code 0:
    {code: {node: level}}, from a few decks at once."""
    fresh(setup, *(f"level_{code}" for code in CODES))
    sources = "vin rfin_src 0 dc 0\nrin rfin_src rfin 50\nrload rfout 0 50\n"
    vectors = " ".join(f"v({core_node(node)})" for node in LEVEL_NODES)

    def run_part(codes):
        deck = codesweep.held_deck(setup, trimming.MIDDLE_TRIM, f"levels of the trap nodes, codes {codes[0]} to "
                                   f"{codes[-1]}", sources, "op", vectors, "level", codes)
        setup.run(f"level_from{codes[0]}", deck)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(run_part, codes) for codes in code_parts()]:
            future.result()
    found = {}
    for code in CODES:
        table = setup.table(f"level_{code}.txt")
        if table.shape != (1, 1 + len(LEVEL_NODES)):
            raise SimulationError(f"level_{code}.txt: expected one operating point of {', '.join(LEVEL_NODES)}")
        found[code] = dict(zip(LEVEL_NODES, (float(value) for value in table[0, 1:])))
    return found


def port(number, node, level):
    return f"vport{number} {node} 0 dc {level:.9f} ac 1 portnum {number} z0 50\n"


def settle(targets, name, steps=SETTLE_STEPS):
    """Control lines that move each source's DC level until its node sits at the target, then record the nodes.

    targets: [(source, node, level)]. Each step adds the node's error to its source. A source on a node that
    its block holds hard (a, on the LNA's load coil) gains about a tenth of each step, so it takes more steps.
    The new level goes to alter as a vector, since a $& substitution would round it to six digits.
    """
    lines = []
    for _ in range(steps):
        lines.append("op")
        for source, node, level in targets:
            lines.append(f"let next_{source} = @{source}[dc] + {level:.9f} - v({node})")
        lines += [f"alter {source} dc = next_{source}" for source, _, _ in targets]
    lines += ["op", f"wrdata {name}_dc.txt " + " ".join(f"v({node})" for _, node, _ in targets)]
    return lines


def check_levels(setup, name, targets):
    table = setup.table(f"{name}_dc.txt")
    reached = table[0, 1:]
    for (_, node, level), value in zip(targets, reached):
        if abs(value - level) > LEVEL_TOLERANCE:
            raise SimulationError(f"{name}: {node} settled at {value:.4f} V against {level:.4f} V")


def s_parameters(name, ports):
    vectors = " ".join(f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1))
    noise = " ".join(f"Cy_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1))
    return [f"sp lin {GRID[2]} {GRID[0]} {GRID[1]}", f"wrdata {name}.txt {vectors}",
            f"sp lin 1 {SIGNAL} {SIGNAL} 1", f"wrdata {name}_noise.txt {noise}"]


def deck(setup, title, circuit, control):
    """A block deck with the bias cell after the block.

    ngspice 45 evaluates the netlist's HBTs from the last to the first, and an npn13G2 without self-heating
    (selft=0) that comes after one with it takes on that one's temperature rise. The bias cell's HBTs have none,
    so the cell goes last, where it is evaluated first, as in the core.
    """
    control = "\n".join(control)
    return setup.opening(title) + circuit + supplies_and_bias() + f"\n.control\n{control}\n.endc\n.end\n"


def two_port_block(setup, name, circuit, nodes, levels_at, steps=SETTLE_STEPS):
    """S-parameters and noise currents of a block with ports on two nodes."""
    fresh(setup, name)
    targets = [(f"vport{number}", node, level) for number, (node, level) in enumerate(zip(nodes, levels_at), 1)]
    ports = "".join(port(number, node, level) for number, (node, level) in enumerate(zip(nodes, levels_at), 1))
    control = settle(targets, name, steps) + s_parameters(name, 2)
    setup.run(name, deck(setup, f"{name}: network parameters", circuit + ports, control))
    check_levels(setup, name, targets)


def lna(setup, level):
    two_port_block(setup, "lna", lna_circuit(), ["rfin", "a"], [0.0, level["a"]], STIFF_STEPS)


def stage2(setup, level):
    two_port_block(setup, "stage2", stage2_circuit(), ["b", "c"], [level["b"], level["c"]], STIFF_STEPS)


def buffer(setup, level):
    two_port_block(setup, "buffer", buffer_circuit(), ["d", "rfout"], [level["d"], 0.0])


def detector(setup, level):
    two_port_block(setup, "detector", DETECTOR, ["a", "b"], [level["a"], level["b"]])


def kick(setup, level):
    """The kick on b; the second port stands open beside it, since sp needs two."""
    two_port_block(setup, "kick", KICK, ["b", "spare"], [level["b"], 0.0])


def tank(setup, part):
    """One trap's tank in both modes and at every trim, both ends at the mean level of its nodes.

    part: (trap number, levels). The core's DC current through the coil is left out, which changes nothing in a
    linear coil, and the ports then carry no current to settle.
    """
    number, level = part
    first, second = ("a", "b") if number == 1 else ("c", "d")
    names = [tank_name(number, wide, trim) for wide in MODES for trim in TRIMS]
    fresh(setup, *names)
    middle = (level[first] + level[second]) / 2
    targets = [("vport1", first, middle), ("vport2", second, middle)]
    control = []
    for wide in MODES:
        control.append(f"alter vwide dc = {setup.vdd_lv * wide}")
        for trim in TRIMS:
            name = tank_name(number, wide, trim)
            control += [f"alter vtrim{bit} dc = {setup.vdd_lv * value}"
                        for bit, value in zip((2, 1, 0), trimming.bits(trim))]
            control += settle(targets, name) + s_parameters(name, 2)
    circuit = tank_circuit(number) + port(1, first, middle) + port(2, second, middle)
    setup.run(f"tank{number}", deck(setup, f"tank of trap {number}: network parameters by mode and trim", circuit,
                                    control))
    for name in names:
        check_levels(setup, name, targets)


def pair(setup, part):
    """qcell at some codes, each at the levels of a and b that the code gives in the core.

    part: (levels_by_code, codes). The codes are split over a few decks that run at once, since the
    extracted core takes about 3 s a code.
    """
    levels_by_code, codes = part
    fresh(setup, *(f"pair_{code}" for code in codes))
    control = []
    for code in codes:
        control += [f"alter vset{bit} dc = {setup.vdd_lv * ((code >> bit) & 1)}" for bit in range(5)]
        targets = [("vport1", "a", levels_by_code[code]["a"]), ("vport2", "b", levels_by_code[code]["b"])]
        control += settle(targets, f"pair_{code}") + s_parameters(f"pair_{code}", 2)
    first = levels_by_code[codes[0]]
    circuit = PAIR + port(1, "a", first["a"]) + port(2, "b", first["b"])
    setup.run(f"pair_from{codes[0]}", deck(setup, f"qcell: network parameters, codes {codes[0]} to {codes[-1]}",
                                          circuit, control))
    for code in codes:
        check_levels(setup, f"pair_{code}", [("vport1", "a", levels_by_code[code]["a"]),
                                             ("vport2", "b", levels_by_code[code]["b"])])


def noise_block(setup, name, circuit, node, level, output, sources, held=(), steps=SETTLE_STEPS):
    """Input noise at SIGNAL from a series R and L source on node, one run for each source of sources.

    held: more (source, node, level) that the block's own circuit holds at their levels.
    """
    fresh(setup, *(f"{name}_{index}" for index in range(len(sources))))
    source = f"vsource source 0 dc {level:.9f} ac 1\nrsource source source_l 50\nlsource source_l {node} 1e-9\n"
    targets = [("vsource", node, level), *held]
    control = []
    for index, (ohms, henry) in enumerate(sources):
        control += [f"alter rsource = {ohms}", f"alter lsource = {max(henry, SHORTEST_HENRY)}"]
        control += settle(targets, f"{name}_{index}", steps)
        control += [f"noise v({output}) vsource lin 1 {SIGNAL} {SIGNAL}", f"wrdata {name}_{index}.txt inoise_spectrum"]
    setup.run(name, deck(setup, f"{name}: input noise by source impedance", circuit + source, control))
    for index in range(len(sources)):
        check_levels(setup, f"{name}_{index}", targets)


def lna_noise(setup, level):
    # a is held at its level by a silent load
    load = f"rload a load 50 noisy=0\nvload load 0 dc {level['a']:.9f}\n"
    noise_block(setup, "lna_noise", lna_circuit() + load, "rfin", 0.0, "a", LNA_SOURCES,
                [("vload", "a", level["a"])], STIFF_STEPS)


def stage2_noise(setup, level):
    load = f"rload c load 50 noisy=0\nvload load 0 dc {level['c']:.9f}\n"
    noise_block(setup, "stage2_noise", stage2_circuit() + load, "b", level["b"], "c", STAGE2_SOURCES,
                [("vload", "c", level["c"])], STIFF_STEPS)


def buffer_noise(setup, level):
    noise_block(setup, "buffer_noise", buffer_circuit() + "rload rfout 0 50 noisy=0\n", "d", level["d"], "rfout",
                BUFFER_SOURCES)


def run(setup, workers=4):
    """Every block deck at the setup's corner; returns the core's levels by code."""
    trimming.step("model: levels of the trap nodes in the held-code core")
    levels_by_code = levels(setup, workers)
    level = levels_by_code[LEVEL_CODE]
    pair_parts = [(pair, (levels_by_code, codes)) for codes in code_parts()]
    jobs = pair_parts + [(tank, (number, level)) for number in TRAPS] + [
        (lna, level), (lna_noise, level), (stage2, level), (stage2_noise, level), (buffer, level),
        (buffer_noise, level), (detector, level), (kick, level)]
    started = time.monotonic()
    trimming.step(f"model: {len(jobs)} block decks, {workers} at once")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(job, setup, argument) for job, argument in jobs]:
            future.result()
    trimming.step(f"model: block decks done, {time.monotonic() - started:.0f} s")
    return levels_by_code
