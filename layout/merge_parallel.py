"""Merge identical kit devices in parallel in an extracted netlist into m instances."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"[np]fet", re.I)
AVERAGED = ("ad", "as", "pd", "ps")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, nodes, model, parameters) of a kit subcircuit instance, or None for any other line."""
    fields = line.split("$")[0].split()
    if not fields or fields[0][0] not in "xX":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    if len(positional) < 2 or not positional[-1].startswith("sky130_fd_pr__"):
        return None
    return fields[0], positional[:-1], positional[-1], parameters


def flipped(nodes, model):
    """A MOS finger whose drain and source come in the other order than the group's."""
    return bool(MOS.search(model)) and len(nodes) == 4 and nodes[0].lower() > nodes[2].lower()


def key_of(nodes, model, parameters):
    nodes = list(nodes)
    if flipped(nodes, model):
        nodes[0], nodes[2] = nodes[2], nodes[0]
    sizes = tuple(sorted((key, round(number(value), 6)) for key, value in parameters.items()
                         if key not in AVERAGED + ("m",)))
    return model.lower(), tuple(node.lower() for node in nodes), sizes


def merge(text):
    lines = joined_lines(text)
    groups, order, out = {}, [], []
    for line in lines:
        parsed = device(line)
        if parsed is None:
            out.append(line)
            continue
        name, nodes, model, parameters = parsed
        key = key_of(nodes, model, parameters)
        if flipped(nodes, model):
            nodes = [nodes[2], nodes[1], nodes[0], *nodes[3:]]
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            parameters = {swap.get(item, item): value for item, value in parameters.items()}
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model, "parameters": parameters,
                           "count": 0.0, "sums": {item: 0.0 for item in AVERAGED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        count = number(parameters.get("m", "1"))
        group["count"] += count
        for item in AVERAGED:
            if item in parameters:
                group["sums"][item] += number(parameters[item]) * count
    text_out = []
    for entry in out:
        if not isinstance(entry, tuple):
            text_out.append(entry)
            continue
        group = groups[entry]
        count = group["count"]
        parameters = dict(group["parameters"])
        for item in AVERAGED:
            if item in parameters:
                parameters[item] = f"{group['sums'][item] / count:.6g}"
        parameters["m"] = f"{count:g}"
        fields = [group["name"], *group["nodes"], group["model"]] + [f"{key}={value}" for key, value in parameters.items()]
        text_out.append(" ".join(fields))
    return "\n".join(text_out) + "\n", len([line for line in lines if device(line)]), len(order)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: merge_parallel.py EXTRACTED MERGED MOST_DEVICES")
    source, target, most = Path(argv[1]), Path(argv[2]), int(argv[3])
    merged, before, after = merge(source.read_text())
    if before == 0:
        raise SystemExit(f"{source} holds no kit devices")
    # Fingers that land on different nets stay apart, and ngspice runs many times slower on them.
    if after > most:
        raise SystemExit(f"{source}: {before} devices merged into {after}, more than {most}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"{source}: {before} devices merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
