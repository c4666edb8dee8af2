#!/usr/bin/env python3
"""Input-referred noise of the offset loop's sink, the lift and the post-amplifier tails, from a noise bench run."""

import argparse
import math
import os
import re
import sys


class NoiseError(Exception):
    pass


ENTRY = re.compile(r"^inoise_total(?:\.m|_r)?\.(\S+) = (\S+)$")
DEVICE = re.compile(r"^(.*)\.(?:m?sky130_fd_pr__\w+|rbody|rhead)$")


def read_devices(path):
    """Integrated input-referred noise (A rms) of each device, keyed by its instance path."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    parts = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.strip()
            if not line.startswith("inoise_total") or line.startswith("inoise_total ="):
                continue
            match = ENTRY.match(line)
            if not match:
                raise NoiseError(f"{path}:{number}: cannot read {line!r}")
            device = DEVICE.match(match.group(1))
            if not device:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
            if math.isnan(value):
                value = 0.0
            key = device.group(1)
            parts[key] = parts.get(key, 0.0) + value * value
    if not parts:
        raise NoiseError(f"{path}: no device entries")
    return parts


def read_subckt(path, name):
    """Instances of one subcircuit as (name, nodes, model) and its port list."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as stream:
        text = stream.read().replace("\n+", " ")
    ports, instances, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "xX":
            fields = []
            for word in words[1:]:
                if "=" in word:
                    break
                fields.append(word)
            instances.append((words[0].lower(), fields[:-1], fields[-1]))
    if ports is None:
        raise NoiseError(f"{path}: no subcircuit {name}")
    return ports, instances


def lift_resistors(instances, top, bottom="VSS"):
    """Resistors of the series chains from node top to node bottom."""
    resistors = [(name, nodes[:2]) for name, nodes, model in instances if "res_high_po" in model]
    found = []
    for name, (first, second) in resistors:
        if top not in (first, second) or first == second:
            continue
        chain, node, used = [name], second if first == top else first, {name}
        for _ in range(len(resistors)):
            if node == bottom:
                found += chain
                break
            nxt = [(n, pair) for n, pair in resistors if n not in used and node in pair]
            if len(nxt) != 1:
                break
            n, pair = nxt[0]
            chain.append(n)
            used.add(n)
            node = pair[1] if pair[0] == node else pair[0]
    return found


def sink_devices(instances, drain):
    """MOS instances whose drain is the sink node, and the resistors on their sources."""
    mos = [(name, nodes) for name, nodes, model in instances if "fet" in model]
    sinks = [(name, nodes) for name, nodes in mos if nodes[0] == drain]
    sources = {nodes[2] for _, nodes in sinks} - {"VSS"}
    resistors = [name for name, nodes, model in instances
                 if "res_high_po" in model and set(nodes[:2]) & sources]
    return [name for name, _ in sinks] + resistors


def gated_by(instances, names, gate):
    """The named instances, with the resistors on their sources, whose MOS gate is the given node."""
    mos = {name: nodes for name, nodes, model in instances if "fet" in model}
    chosen = [name for name in names if name in mos and mos[name][1] == gate]
    sources = {mos[name][2] for name in chosen} - {"VSS"}
    resistors = [name for name, nodes, model in instances
                 if "res_high_po" in model and set(nodes[:2]) & sources]
    return chosen + resistors


def tail_devices(ports, instances, port):
    """MOS instances whose gate is the given subcircuit port."""
    if port not in ports:
        raise NoiseError(f"the post-amplifier has no port {port}")
    return [name for name, nodes, model in instances if "fet" in model and nodes[1] == port]


def group_noise(parts, prefix, names):
    """Root sum of squares over the named instances, their kit wrappers' inner devices included."""
    total = 0.0
    for name in names:
        instance = f"{prefix}.{name}"
        power = [value for key, value in parts.items() if key == instance or key.startswith(instance + ".")]
        if not power:
            raise NoiseError(f"{instance} has no noise entries")
        total += sum(power)
    return math.sqrt(total)


def run(folder, core, loop, postamp, fine_gate, units_gate):
    parts = read_devices(os.path.join(folder, "noise_devices.txt"))
    cells = os.path.join(folder, "cells.spice")
    _, core_instances = read_subckt(cells, "tia_core")
    _, loop_instances = read_subckt(cells, "offset_loop")
    postamp_ports, postamp_instances = read_subckt(cells, "postamp")

    lift = lift_resistors(core_instances, "IN")
    lift_replica = lift_resistors(core_instances, "RIN")
    sink = sink_devices(loop_instances, "IN")
    replica_sink = sink_devices(loop_instances, "RIN")
    fine = gated_by(loop_instances, sink, fine_gate)
    units = gated_by(loop_instances, sink, units_gate)
    tails = tail_devices(postamp_ports, postamp_instances, "VTAIL")
    for label, names in (("lift", lift), ("replica lift", lift_replica), ("sink", sink),
                         ("replica sink", replica_sink), (f"sink path on {fine_gate}", fine),
                         (f"sink path on {units_gate}", units), ("post-amplifier tail", tails)):
        if not names:
            raise NoiseError(f"no {label} found in the netlist")

    figures = [
        ("sink_na", group_noise(parts, loop, sink)),
        ("lift_na", group_noise(parts, core, lift)),
        ("sink_replica_na", group_noise(parts, loop, replica_sink)),
        ("lift_replica_na", group_noise(parts, core, lift_replica)),
        ("sink_fine_na", group_noise(parts, loop, fine)),
        ("sink_units_na", group_noise(parts, loop, units)),
        ("postamp_tails_na", group_noise(parts, postamp, tails)),
    ]
    return [f"{name} = {1e9 * value:.6g}" for name, value in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", required=True, help="instance path of tia_core in the noise listing")
    parser.add_argument("--loop", required=True, help="instance path of offset_loop in the noise listing")
    parser.add_argument("--postamp", required=True, help="instance path of postamp in the noise listing")
    parser.add_argument("--fine-gate", default="vfine", help="offset_loop node on the fine path's gate")
    parser.add_argument("--units-gate", default="vunit", help="offset_loop node on the sink units' gates")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("noise_post: SIGNOFF_DIR is not set and no --dir was given", file=sys.stderr)
        return 2
    try:
        lines = run(args.dir, args.core.lower(), args.loop.lower(), args.postamp.lower(),
                    args.fine_gate, args.units_gate)
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
