"""Flattening for Magic's extraction, and parallel fingers merged into one device each."""
import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def flatten(source, target):
    import klayout.db as db

    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{source}: {len(tops)} top cells")
    top = tops[0]

    # only the top cell's labels name nets, the generators' D, S and G must not
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)

    top.flatten(-1, True)
    layout.write(target)


def read_schematic(schematic, cell):
    ports, count, inside = None, 0, False
    for line in open(schematic):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM":
            count += 1
    if ports is None:
        sys.exit(f"{schematic}: no subcircuit {cell}")
    return ports, count


def net_name(name):
    # Magic's generated names end in '#', which the LVS reader and probes dislike
    return name.rstrip("#").replace("#", "_")


def parse(path):
    devices, capacitors = [], []
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            capacitors.append((net_name(words[1]), net_name(words[2]), number(words[3])))
        elif kind == "X":
            params = OrderedDict()
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            devices.append({"nodes": [net_name(n) for n in nodes[:-1]], "model": nodes[-1], "params": params})
        elif line.startswith("."):
            continue
        else:
            sys.exit(f"{path}: unexpected line: {line}")
    return devices, capacitors


def merge(devices):
    groups = OrderedDict()
    others = []
    dropped = 0
    for device in devices:
        if device["model"] not in MOS:
            others.append(device)
            continue
        drain, gate, source, bulk = device["nodes"]
        if drain == gate == source == bulk:
            dropped += 1
            continue
        params = device["params"]
        key = (device["model"], number(params["w"]), number(params["l"]), gate, bulk,
               tuple(sorted((drain, source))))
        groups.setdefault(key, []).append(device)

    # Fingers become m copies rather than ng fingers of one device, because the kit
    # divides the fringe capacitance by ng (1.3% slower PFD reset with ng). The kit
    # scales threshold mismatch by m, so the spread holds. Junction areas are totalled
    # on each net and shared out over the copies.
    # Magic lists devices and capacitors in an order that changes from one build to the
    # next, and a lock transient's figures move with the order of its matrix, so every
    # list is written in a sorted order.
    merged = []
    for (model, width, length, gate, bulk, _), fingers in sorted(groups.items()):
        fingers = sorted(fingers, key=lambda finger: (finger["nodes"], sorted(finger["params"].items())))
        drain, source = fingers[0]["nodes"][0], fingers[0]["nodes"][2]
        copies = 0
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in fingers:
            params = finger["params"]
            count = number(params.get("m", "1"))
            copies += count
            near, far = finger["nodes"][0], finger["nodes"][2]
            area[near] += count * number(params.get("ad", "0"))
            perimeter[near] += count * number(params.get("pd", "0"))
            area[far] += count * number(params.get("as", "0"))
            perimeter[far] += count * number(params.get("ps", "0"))
        share = 0.5 if drain == source else 1.0
        merged.append({
            "nodes": [drain, gate, source, bulk], "model": model,
            "w": width, "l": length, "m": copies,
            "ad": share * area[drain] / copies, "pd": share * perimeter[drain] / copies,
            "as": share * area[source] / copies, "ps": share * perimeter[source] / copies,
        })
    others.sort(key=lambda device: (device["model"], device["nodes"], sorted(device["params"].items())))
    return merged, others, dropped


def drop_floating(capacitors, devices, ports):
    """Nets reached by capacitors alone (unconnected poly, metal fill) leave the
    operating point singular, so each is removed by the star-mesh transform, which is
    exact for a conductor that holds no charge."""
    wired = set(ports)
    for device in devices:
        wired.update(device["nodes"])
    coupling = {}
    for first, second, value in capacitors:
        if value > 0 and first != second:
            pair = tuple(sorted((first, second)))
            coupling[pair] = coupling.get(pair, 0.0) + value

    floating = sorted({net for pair in coupling for net in pair} - wired)
    for net in floating:
        branches = {}
        for pair in [pair for pair in coupling if net in pair]:
            other = pair[0] if pair[1] == net else pair[1]
            branches[other] = coupling.pop(pair)
        total = sum(branches.values())
        others = sorted(branches)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                pair = tuple(sorted((first, second)))
                coupling[pair] = coupling.get(pair, 0.0) + branches[first] * branches[second] / total
    return [(first, second, value) for (first, second), value in sorted(coupling.items())], floating


def write(target, cell, ports, merged, others, capacitors):
    nets = set()
    for device in merged + others:
        nets.update(device["nodes"])
    for first, second, _ in capacitors:
        nets.update((first, second))
    missing = [port for port in ports if port not in nets]
    if missing:
        sys.exit(f"{cell}: ports missing from the layout: {' '.join(missing)}")

    lines = [f"* {cell}, extracted by Magic, parallel fingers merged",
             f".subckt {cell} {' '.join(ports)}"]
    for index, device in enumerate(merged):
        lines.append(
            f"X{index} {' '.join(device['nodes'])} {device['model']} "
            f"w={device['w'] * 1e6:.6g}u l={device['l'] * 1e6:.6g}u m={device['m']:g} "
            f"ad={device['ad'] * 1e12:.6g}p pd={device['pd'] * 1e6:.6g}u "
            f"as={device['as'] * 1e12:.6g}p ps={device['ps'] * 1e6:.6g}u pre_layout=0")
    for index, device in enumerate(others, start=len(merged)):
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        lines.append(f"X{index} {' '.join(device['nodes'])} {device['model']} {params}")

    kept, floating = drop_floating(capacitors, merged + others, ports)
    for index, (first, second, value) in enumerate(kept):
        lines.append(f"C{index} {first} {second} {value * 1e15:.6g}f")
    lines.append(f".ends {cell}")
    with open(target, "w") as out:
        out.write("\n".join(lines) + "\n")
    return len(merged) + len(others), sum(value for _, _, value in kept), len(floating)


def main(argv):
    if len(argv) == 3 and argv[0] == "flatten":
        flatten(argv[1], argv[2])
    elif len(argv) == 5 and argv[0] == "merge":
        cell, fingers_path, schematic, target = argv[1:]
        devices, capacitors = parse(fingers_path)
        if not devices:
            sys.exit(f"{fingers_path}: no devices")
        merged, others, dropped = merge(devices)
        ports, drawn = read_schematic(schematic, cell)
        count, wiring, floating = write(target, cell, ports, merged, others, capacitors)
        magic = sum(value for first, second, value in capacitors if first != second)
        print(f"{cell}: {len(devices)} devices from Magic ({dropped} shorted dummies), "
              f"{count} after merging, {drawn} in the schematic")
        print(f"{cell}: {wiring * 1e15:.1f} fF of wiring against {magic * 1e15:.1f} fF from Magic, "
              f"floating nets folded into their neighbours: {floating}")
    else:
        sys.exit("usage: fingers.py flatten GDS FLAT_GDS | merge CELL FINGERS SCHEMATIC TARGET")


if __name__ == "__main__":
    main(sys.argv[1:])
