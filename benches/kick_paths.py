import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, read_named  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/cicada_ramp.toml"
NODES = ("X", "Y", "A", "B")
PATHS = (
    ("array switches", r"MS[NP]"),
    ("charge sources", r"MS[XY]|MK"),
    ("pair", r"M[12]$"),
    ("loads", r"R[AB]"),
    ("enable pulls", r"MC"),
    ("comparator", r"CMP"),
    ("PWM load", r"PWM"),
)
MOS_TERMINALS = ("d", "g", "s", "b")
DEVICES = (
    (r"sky130_fd_pr__[np]fet_", MOS_TERMINALS),
    (r"sky130_fd_pr__res_", ("end1", "end2", "body")),
    (r"sky130_fd_pr__cap_mim_", ("top", "bottom")),
)
TWO_NODES = "RCLDVIBFHW"
FOUR_NODES = "MS"
CONTROLLED_KEYWORDS = ("value", "vol", "cur", "poly", "table", "laplace")

CODE = 32
STEP = 0.1
EDGE = 1e-9
WINDOW = 10e-9
CLEARANCE = 60e-9
SETTLED = 17e-6
CLEAN_STOP = 19e-6
FALL_AFTER = 1
GRID = 0.25e-9
GRID_SPAN = 12e-9


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined, each with the number of its first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def tokens(line, number):
    """Whitespace-separated tokens with their spans; quotes, braces and parentheses keep their spaces."""
    found, index, closing = [], 0, {"'": "'", '"': '"', "{": "}", "(": ")"}
    while index < len(line):
        if line[index].isspace():
            index += 1
            continue
        start, stack = index, []
        while index < len(line) and (stack or not line[index].isspace()):
            char = line[index]
            if stack and char == stack[-1]:
                stack.pop()
            elif char in closing and not (stack and stack[-1] in "'\""):
                stack.append(closing[char])
            elif char in ")}" and not (stack and stack[-1] in "'\""):
                raise NetlistError(f"line {number}: unbalanced {char!r} in {line!r}")
            index += 1
        if stack:
            raise NetlistError(f"line {number}: unclosed {stack[-1]!r} in {line!r}")
        found.append((start, index, line[start:index]))
    return found


def subckt_ports(text):
    ports = {}
    for number, line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            names = words[2:words.index("params:")] if "params:" in words else words[2:]
            ports[words[1].lower()] = [word for word in names if "=" not in word]
    return ports


def device_terminals(model, count, cells, number, line):
    if model.lower() in cells:
        names = [port.lower() for port in cells[model.lower()]]
    else:
        names = next((terms for pattern, terms in DEVICES if re.match(pattern, model, re.IGNORECASE)), None)
        if names is None:
            raise NetlistError(f"line {number}: unknown cell or device {model!r} in {line!r}")
    if len(names) != count:
        raise NetlistError(f"line {number}: {model} takes {len(names)} nodes, {count} given in {line!r}")
    return list(names)


def instance(line, number, cells):
    """Name, node spans, terminal names and whether the terminals are a MOS's, for an element line; None for others."""
    stripped = line.strip()
    if not stripped or stripped[0] in "*.":
        return None
    parts = tokens(line, number)
    name, letter = parts[0][2], parts[0][2][0].upper()
    words = [word for _, _, word in parts]
    if letter == "X":
        head = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if head < 3:
            raise NetlistError(f"line {number}: subcircuit call without nodes and a cell in {line!r}")
        model = words[head - 1]
        nodes = parts[1:head - 1]
        terminals = device_terminals(model, len(nodes), cells, number, line)
        mos = model.lower() not in cells and terminals == list(MOS_TERMINALS)
    elif letter in TWO_NODES:
        nodes, terminals, mos = parts[1:3], ["end1", "end2"], False
    elif letter in FOUR_NODES:
        nodes, terminals, mos = parts[1:5], list(MOS_TERMINALS) if letter == "M" else ["out1", "out2", "in1", "in2"], letter == "M"
    elif letter in "EG":
        short = len(words) > 3 and (words[3].lower().startswith(CONTROLLED_KEYWORDS) or words[3][0] in "{'=")
        nodes = parts[1:3] if short else parts[1:5]
        terminals, mos = ["out1", "out2", "in1", "in2"][:len(nodes)], False
    elif letter == "K":
        return None
    else:
        raise NetlistError(f"line {number}: cannot parse element {name!r} in {line!r}")
    if len(nodes) != len(terminals):
        raise NetlistError(f"line {number}: too few nodes in {line!r}")
    for _, _, node in nodes:
        if not re.fullmatch(r"[A-Za-z0-9_#.\[\]<>!:$/-]+", node):
            raise NetlistError(f"line {number}: {node!r} is not a node name in {line!r}")
    return name, nodes, terminals, mos


def path_of(name, terminal, mos):
    bare = re.sub(r"^x", "", name, flags=re.IGNORECASE)
    path = next((label for label, pattern in PATHS if re.match(pattern, bare, re.IGNORECASE)), bare.upper())
    return path + " wells" if mos and terminal == "b" else path


def scope(lines, cell):
    """Indices of the lines of one subcircuit's body, or of the top level when cell is None."""
    inside, chosen, found = None, [], cell is None
    for index, (number, line) in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {inside}")
            inside = words[1].lower()
            found = found or inside == cell
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            inside = None
        elif inside == (cell.lower() if cell else None):
            chosen.append(index)
    if inside is not None:
        raise NetlistError(f"subcircuit {inside} has no .ends")
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return chosen


def rewrite(text, cell, nodes, cells, skip=()):
    """Move every terminal on the given nodes inside cell (None: the top level) behind a zero-volt source.

    nodes maps a net name of that level to a label (X, Y, A or B). Returns the new text and the probes, each a
    dictionary of label, path, instance, terminal and source name. Instances named in skip are left alone.
    """
    lines = logical_lines(text)
    wanted = {net.lower(): label for net, label in nodes.items()}
    skip = {name.lower() for name in skip}
    probes, output = [], [line for _, line in lines]
    for index in scope(lines, cell):
        number, line = lines[index]
        parsed = instance(line, number, cells)
        if parsed is None or parsed[0].lower() in skip:
            continue
        name, spans, terminals, mos = parsed
        pieces, added, cursor = [], [], 0
        for (start, end, node), terminal in zip(spans, terminals):
            if node.lower() not in wanted:
                continue
            net = f"kick_{name}_{terminal}".lower()
            source = f"vkick_{name}_{terminal}".lower()
            pieces += [line[cursor:start], net]
            cursor = end
            added.append(f"{source} {net} {node} 0")
            probes.append({"label": wanted[node.lower()], "path": path_of(name, terminal, mos),
                           "instance": name, "terminal": terminal, "source": source})
        if added:
            output[index] = "".join(pieces) + line[cursor:] + "\n" + "\n".join(added)
    missing = [net for net, label in nodes.items() if not any(probe["label"] == label for probe in probes)]
    if missing:
        raise NetlistError(f"no instance on {' '.join(missing)} in {cell or 'the top level'}")
    return "\n".join(output) + "\n", probes


def child(text, cell, model, cells):
    """The one instance of model inside cell (None: top level), with its nodes by the model's port names."""
    lines = logical_lines(text)
    found = []
    for index in scope(lines, cell):
        number, line = lines[index]
        parsed = instance(line, number, cells)
        if parsed and parsed[0][0] in "xX" and line.split()[len(parsed[1]) + 1].lower() == model:
            found.append((parsed[0], {terminal: node for (_, _, node), terminal in zip(parsed[1], parsed[2])}))
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances of {model} in {cell or 'the top level'}, one expected")
    return found[0]


def run(command, cwd, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(command)} failed with {done.returncode}; see {log}")


def netlist(corner, folder):
    """Header, cells and trailing parameters of a whole-circuit deck as signoff makes it at the corner."""
    setup = os.path.join(folder, "setup")
    shutil.rmtree(setup, ignore_errors=True)
    os.makedirs(setup)
    deck = os.path.join(setup, "netlist.sp")
    with open(deck, "w") as handle:
        handle.write("Cicada-Ramp whole circuit, netlist only\n"
                     f".include {os.path.relpath(os.path.join(ROOT, 'spice', 'cicada_ramp.spice'), setup)}\n"
                     f".include {os.path.relpath(os.path.join(ROOT, 'benches', 'harness.sp'), setup)}\n"
                     "vsupply vdd_src 0 {vdd}\nvcode codev 0 32\nven en_src 0 {vdd}\nvclk clk_src 0 {vdd}\n"
                     ".control\ntran 0.1n 0.2n 0 0.1n uic\n.endc\n.end\n")
    # a scratch copy of the configuration with one more bench, because no short bench of the project instantiates the whole circuit
    config = os.path.join(setup, "netlist.toml")
    with open(os.path.join(ROOT, CONFIG)) as source, open(config, "w") as handle:
        handle.write(source.read() + f'\n[[bench]]\nname = "kick_netlist"\ndeck = "{os.path.relpath(deck, ROOT)}"\n')
    out = os.path.join(setup, "out")
    run(["signoff", "sim", os.path.relpath(config, ROOT), "kick_netlist", "--corner", corner, "--schematic",
         "--out", os.path.relpath(out, ROOT)], ROOT, os.path.join(setup, "signoff.log"))
    made = os.path.join(out, "spec", "kick_netlist", corner)
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(made, name)):
            raise MeasureError(f"signoff made no {name} in {made}")
    init = os.path.join(out, "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise MeasureError(f"signoff made no {init}")
    with open(os.path.join(made, "run.sp")) as handle:
        deck_lines = handle.read().splitlines()
    include = [index for index, line in enumerate(deck_lines) if line.strip().lower() == ".include cells.spice"]
    endc = [index for index, line in enumerate(deck_lines) if line.strip().lower() == ".endc"]
    if len(include) != 1 or len(endc) != 1:
        raise MeasureError(f"{made}/run.sp: not one '.include cells.spice' and one '.endc'")
    header = deck_lines[:include[0]]
    trailer = [line for line in deck_lines[endc[0] + 1:] if line.lower().startswith(".param")]
    supply = [float(match.group(1)) for line in header for match in [re.fullmatch(r"\.param vdd=([0-9.eE+-]+)", line.strip())] if match]
    if not supply:
        raise MeasureError(f"{made}/run.sp: no '.param vdd=' in the header")
    with open(os.path.join(made, "cells.spice")) as handle:
        cells_text = handle.read()
    return header, trailer, supply[-1], cells_text, init


def build(corner, folder):
    """The rewritten cells, cicada_ramp and harness in folder, and the probes with their saved vector names."""
    header, trailer, vdd, cells_text, init = netlist(corner, folder)
    with open(os.path.join(ROOT, "spice", "cicada_ramp.spice")) as handle:
        top_text = handle.read()
    with open(os.path.join(ROOT, "benches", "harness.sp")) as handle:
        harness_text = handle.read()
    cells = subckt_ports(cells_text)
    cells.update(subckt_ports(top_text))
    for extra in re.findall(r"^\.include\s+(\S+)", top_text, re.MULTILINE | re.IGNORECASE):
        with open(os.path.join(ROOT, "spice", extra)) as handle:
            cells.update(subckt_ports(handle.read()))
    core_name, core_nodes = child(top_text, "cicada_ramp", "ramp_core", cells)
    top_name, top_nodes = child(harness_text, None, "cicada_ramp", cells)
    core_ports = {port.lower(): port for port in cells["ramp_core"]}
    for label in NODES:
        if label.lower() not in core_ports:
            raise NetlistError(f"ramp_core has no port {label}")
    top_labels = {core_nodes[label.lower()]: label for label in NODES}
    harness_labels = {top_nodes[net.lower()]: label for net, label in top_labels.items()
                      if net.lower() in top_nodes and label in ("X", "Y")}
    core_text, core_probes = rewrite(cells_text, "ramp_core", {label: label for label in NODES}, cells)
    top_text, top_probes = rewrite(top_text, "cicada_ramp", {net: label for net, label in top_labels.items() if label in ("A", "B")},
                                   cells, skip=[core_name])
    harness_text, harness_probes = rewrite(harness_text, None, harness_labels, cells, skip=[top_name])
    top_text = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {os.path.join(ROOT, 'spice', match.group(1))}",
                      top_text, flags=re.MULTILINE | re.IGNORECASE)
    for probe in core_probes:
        probe["vector"] = f"v.{top_name}.{core_name}.{probe['source']}#branch".lower()
    for probe in top_probes:
        probe["vector"] = f"v.{top_name}.{probe['source']}#branch".lower()
    for probe in harness_probes:
        probe["vector"] = f"{probe['source']}#branch"
    for name, text in (("cells.spice", core_text), ("cicada_ramp.spice", top_text), ("harness.sp", harness_text)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    voltages = {label: net.lower() for net, label in harness_labels.items()}
    voltages.update({label: f"{top_name}.{net}".lower() for net, label in top_labels.items() if label in ("A", "B")})
    return header, trailer, vdd, core_probes + top_probes + harness_probes, voltages


def supply_wave(vdd, edges):
    """PWL of the supply; points every GRID around each edge make the solver step finely there."""
    if not edges:
        return f"{vdd:.6g}"
    points, level = [(0.0, vdd)], vdd
    for time, step in edges:
        grid = np.arange(time - GRID_SPAN, time + GRID_SPAN, GRID)
        points += [(t, level) for t in grid if t < time]
        level += step
        points += [(time, level - step), (time + EDGE, level)]
        points += [(t, level) for t in grid if t > time + EDGE + GRID / 2]
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def simulate(folder, name, header, trailer, vdd, probes, voltages, edges, stop):
    vectors = [f"v({voltages[label]})" for label in NODES] + [probe["vector"] for probe in probes]
    deck = os.path.join(folder, f"{name}.sp")
    data = f"{name}.txt"
    lines = header + [
        ".include cells.spice", ".include cicada_ramp.spice", ".include harness.sp",
        f"vsupply vdd_src 0 {supply_wave(vdd, edges)}",
        f"vcode codev 0 {CODE}",
        f"ven en_src 0 pwl(0 0 {{ten}} 0 {{ten+1n}} {vdd})",
        f"vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {{duty/fref-1n}} {{1/fref}})",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran 5n {stop:.9g}",
        f"wrdata {data} " + " ".join(vectors),
        ".endc"] + trailer + [".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    path = os.path.join(folder, data)
    if os.path.exists(path):
        os.remove(path)
    run(["ngspice", "-b", os.path.basename(deck)], folder, os.path.join(folder, f"{name}.log"))
    time, waves = read_named(path)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
    named = {label: waves[voltages[label]] for label in NODES}
    for probe in probes:
        if probe["vector"] not in waves:
            raise MeasureError(f"{path}: no vector {probe['vector']}")
    return time, named, {probe["vector"]: waves[probe["vector"]] for probe in probes}


def turns(time, nodes):
    drain = nodes["A"] - nodes["B"]
    return np.sort(np.concatenate([crossings(time, drain), crossings(time, drain, rising=False)]))


def place_edges(clean_turns):
    after = clean_turns[clean_turns > SETTLED]
    if after.size < FALL_AFTER + 3:
        raise MeasureError(f"only {after.size} turns after {SETTLED * 1e6:.1f} us in the clean run")
    middles = (after[:-1] + after[1:]) / 2 - EDGE / 2
    return [(float(middles[0]), STEP), (float(middles[FALL_AFTER]), -STEP)], float(after[FALL_AFTER + 2]) + 50e-9


def clearance(edge_turns, edges):
    """Time from the last turn before each edge and to the first turn after it."""
    gaps = []
    for time, step in edges:
        earlier, later = edge_turns[edge_turns < time], edge_turns[edge_turns > time + EDGE]
        if not earlier.size or not later.size:
            raise MeasureError(f"no turn on both sides of the {step * 1e3:+.0f} mV edge at {time * 1e6:.4f} us")
        gap = (time - earlier[-1], later[0] - time - EDGE)
        if min(gap) < CLEARANCE:
            raise MeasureError(f"the {step * 1e3:+.0f} mV edge at {time * 1e6:.4f} us is {min(gap) * 1e9:.1f} ns from a turn")
        gaps.append(gap)
    return gaps


def window(time, value, start, stop):
    """Samples from start to stop with both ends interpolated."""
    inside = (time > start) & (time < stop)
    if inside.sum() < 3:
        raise MeasureError(f"{inside.sum()} samples from {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    span = np.concatenate([[start], time[inside], [stop]])
    return span, np.interp(span, time, value)


def trend(time, value, edge):
    span, sample = window(time, value, edge - WINDOW, edge)
    grid = np.linspace(span[0], span[-1], 201)
    return np.polyfit(grid - edge, np.interp(grid, span, sample), 1)


def charge(time, current, edge):
    slope, offset = trend(time, current, edge)
    span, sample = window(time, current, edge, edge + WINDOW)
    value = np.trapezoid(sample, span) - (offset * WINDOW + slope * WINDOW ** 2 / 2)
    if not np.isfinite(value):
        raise MeasureError(f"charge at {edge * 1e6:.4f} us is not finite")
    return value


def kick(time, voltage, edge):
    slope, offset = trend(time, voltage, edge)
    span, sample = window(time, voltage, edge, edge + WINDOW)
    departure = sample - (offset + slope * (span - edge))
    peak = departure[np.argmax(np.abs(departure))]
    if not np.isfinite(peak):
        raise MeasureError(f"kick at {edge * 1e6:.4f} us is not finite")
    return peak


def path_order(probes):
    known = [label for label, _ in PATHS]
    found = {probe["path"] for probe in probes}
    ordered = []
    for label in known:
        ordered += [name for name in (label, label + " wells") if name in found]
    return ordered + sorted(found - set(ordered))


def measure_edges(time, nodes, currents, probes, edges):
    results = []
    for edge, step in edges:
        charges = {(probe["path"], probe["label"]): 0.0 for probe in probes}
        per_source = []
        for probe in probes:
            value = charge(time, currents[probe["vector"]], edge)
            charges[(probe["path"], probe["label"])] += value
            per_source.append((probe, value))
        totals = {label: charge(time, sum(currents[probe["vector"]] for probe in probes
                                          if probe["label"] == label), edge) for label in NODES}
        kicks = {label: kick(time, nodes[label], edge) for label in NODES}
        middle = np.searchsorted(time, edge)
        on_drain = "A" if nodes["A"][middle] > nodes["B"][middle] else "B"
        ramping = "Y" if on_drain == "A" else "X"
        relative = kick(time, nodes[on_drain] - nodes[ramping], edge)
        results.append({"edge": edge, "step": step, "charges": charges, "totals": totals, "kicks": kicks,
                        "on_drain": on_drain, "ramping": ramping, "relative": relative, "sources": per_source})
    return results


def table(corner, vdd, probes, results):
    out = [f"kick paths at {corner}, vdd {vdd:g} V, code {CODE}, schematic core; charge into the node in fC over "
           f"{WINDOW * 1e9:.0f} ns less its trend, kicks in mV"]
    paths = path_order(probes)
    width = max(len(name) for name in paths + ["sum of paths", "gross inflow"]) + 2
    for result in results:
        out.append("")
        out.append(f"{result['step'] * 1e3:+.0f} mV edge at {result['edge'] * 1e6:.4f} us: on-side drain "
                   f"{result['on_drain']}, ramping node {result['ramping']}, turns {result['gaps'][0] * 1e9:.0f} ns before "
                   f"and {result['gaps'][1] * 1e9:.0f} ns after")
        out.append("path".ljust(width) + "".join(f"{label:>10}" for label in NODES))
        sums = {label: 0.0 for label in NODES}
        gross = {label: 0.0 for label in NODES}
        for path in paths:
            row = path.ljust(width)
            for label in NODES:
                if (path, label) in result["charges"]:
                    value = result["charges"][(path, label)]
                    sums[label] += value
                    gross[label] += max(value, 0.0)
                    row += f"{value * 1e15:10.3f}"
                else:
                    row += f"{'-':>10}"
            out.append(row)
        out.append("sum of paths".ljust(width) + "".join(f"{sums[label] * 1e15:10.1e}" for label in NODES))
        out.append("node total".ljust(width) + "".join(f"{result['totals'][label] * 1e15:10.1e}" for label in NODES))
        out.append("gross inflow".ljust(width) + "".join(f"{gross[label] * 1e15:10.3f}" for label in NODES))
        out.append("kick mV".ljust(width) + "".join(f"{result['kicks'][label] * 1e3:10.2f}" for label in NODES))
        out.append(f"on-side drain minus ramping node: {result['relative'] * 1e3:.2f} mV")
        for label in NODES:
            total = result["totals"][label]
            if abs(sums[label] - total) > 1e-6 * gross[label] + 1e-21:
                raise MeasureError(f"{corner}: the paths on {label} add to {sums[label] * 1e15:.4f} fC "
                                   f"against a total of {total * 1e15:.4f} fC")
            # every terminal on the node has a probe, so its total is zero unless one was missed
            if abs(total) > 1e-3 * gross[label] + 1e-18:
                raise MeasureError(f"{corner}: {total * 1e15:.3f} fC into {label} is not accounted for; "
                                   "a terminal on it has no probe")
    return "\n".join(out)


def sources_table(results):
    out = ["edge,node,path,instance,terminal,charge_fc"]
    for result in results:
        for probe, value in result["sources"]:
            out.append(f"{result['step'] * 1e3:+.0f}mV,{probe['label']},{probe['path']},{probe['instance']},"
                       f"{probe['terminal']},{value * 1e15:.4f}")
    return "\n".join(out) + "\n"


def corner_run(corner, out):
    folder = os.path.join(out, corner)
    os.makedirs(folder, exist_ok=True)
    header, trailer, vdd, probes, voltages = build(corner, folder)
    time, nodes, _ = simulate(folder, "clean", header, trailer, vdd, [], voltages, [], CLEAN_STOP)
    edges, stop = place_edges(turns(time, nodes))
    time, nodes, currents = simulate(folder, "edges", header, trailer, vdd, probes, voltages, edges, stop)
    gaps = clearance(turns(time, nodes), edges)
    results = measure_edges(time, nodes, currents, probes, edges)
    for result, gap in zip(results, gaps):
        result["gaps"] = gap
    text = table(corner, vdd, probes, results)
    with open(os.path.join(folder, "table.txt"), "w") as handle:
        handle.write(text + "\n")
    with open(os.path.join(folder, "sources.csv"), "w") as handle:
        handle.write(sources_table(results))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="charge that one supply edge puts into X, Y, A and B through each path")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "kick_paths"))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    out = os.path.abspath(args.out)
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {corner: pool.submit(corner_run, corner, out) for corner in args.corner}
        for corner, future in futures.items():
            try:
                print(future.result())
                print()
            except (MeasureError, NetlistError, OSError) as error:
                print(f"kick paths at {corner}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
