"""Links between the drawn core's resistor segments: their resistance from the drawn geometry,
added to the extracted netlist, and the core bench run on the result."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from design import table
from tempo.records import bench_figures, provenance, write

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/tempo_ref.toml"

# KIT VALUES
# Sheet and contact resistances are the parameters of the model set's rescap file, which the run's
# header includes for its corner: li to met1 contact (rcl1), via1 (rcvia), met1 and met2 sheets.
# The model set gives contacts and vias no temperature coefficient. They take met1's TC1 here,
# which is the larger tilt against dR's negative TC.
TC1_METAL = 3.179e-3
MCON_SIZE, MCON_SPACE = 0.17, 0.19
CONTACT_DEPTH = 2.0          # contact slots run this far out from the body end


class LinkError(Exception):
    pass


def cut_count(width, height, size=MCON_SIZE, space=MCON_SPACE):
    """Cuts of the layout's centred array in a box of width by height."""
    pitch = size + space
    return (max(1, int((width - size) / pitch + 1e-6) + 1)
            * max(1, int((height - size) / pitch + 1e-6) + 1))


def load_layout():
    sys.path.insert(0, str(ROOT / "layout"))
    import tempo_ref
    return tempo_ref


def links(layout=None):
    """Pieces of the link at every inner net of each chain, {chain: [(net, pieces)]} from the chain's
    first net. pieces holds the parallel cut count of each contact array met in series, the via1 count,
    and the squares of met1 and met2."""
    layout = layout or load_layout()
    drawing = layout.build(layout.build(None))
    head = layout.RESISTOR_HEAD
    found = {}
    for tracks, terminals in drawing.bands:
        for net, x, y, *_ in terminals or []:
            if net in tracks:
                found.setdefault(net, []).append((x, y, tracks[net]))

    table = {}
    for chain, (w, _, segments, *_rest) in layout.RESISTORS.items():
        contacts = cut_count(w - 0.16, CONTACT_DEPTH - 0.02)
        width = w - 0.1
        centre = CONTACT_DEPTH / 2
        rows = []
        for node in range(1, segments):
            net = f"{chain}n{node}"
            ends = found.get(net, [])
            if not ends:
                # neighbours in a column, joined by met1 across the gap
                length = 2 * (head - centre) + layout.RESISTOR_GAP
                pieces = {"mcon": [contacts, contacts], "via1": [], "met1": length / width, "met2": 0.0}
            elif len(ends) == 2 and ends[0][2] == ends[1][2]:
                # column to column, up or down to a met2 track
                terminal = layout.RESISTOR_TERMINAL_WIDTH
                met1 = sum((head - 0.03 - centre) / width + abs(y - track) / terminal for _, y, track in ends)
                met2 = abs(ends[0][0] - ends[1][0]) / layout.TRACK_WIDTH
                vias = len(layout.RESISTOR_TERMINAL_VIAS)
                pieces = {"mcon": [contacts, contacts], "via1": [vias, vias], "met1": met1, "met2": met2}
            else:
                raise LinkError(f"{net}: {len(ends)} terminals, a link needs none or two on one track")
            rows.append((net, pieces))
        table[chain] = rows
    return table


def expression(pieces):
    """Link resistance in the rescap file's parameters."""
    cuts = [f"rcl1/{count}" for count in pieces["mcon"]] + [f"rcvia/{count}" for count in pieces["via1"]]
    return f"{{{' + '.join(cuts)} + rm1*{pieces['met1']:.4f} + rm2*{pieces['met2']:.4f}}}"


def typical(pieces):
    """Link resistance with the typical rescap values, in ohms."""
    return (sum(9.3 / count for count in pieces["mcon"]) + sum(4.5 / count for count in pieces["via1"])
            + 0.125 * pieces["met1"] + 0.125 * pieces["met2"])


# EXTRACTED NETLIST
def chain_nodes(lines, length, last, segments):
    """Nodes of one res_high_po chain from its first net to last, and the index of each segment's line,
    found by walking from last through the segments of body length."""
    resistors = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 5 and "res_high_po" in tokens[4] and f"l={length}" in tokens[5:]:
            resistors[index] = tokens[1:3]
    nodes, order, node = [last], [], last
    while True:
        touching = [index for index, ends in resistors.items() if node in ends and index not in order]
        if not touching:
            break
        if len(touching) > 1:
            raise LinkError(f"node {node} of the l={length} chain meets {len(touching)} segments")
        order.append(touching[0])
        ends = resistors[touching[0]]
        node = ends[1] if ends[0] == node else ends[0]
        nodes.append(node)
    if len(order) != segments:
        raise LinkError(f"the l={length} chain from {last} has {len(order)} segments, {segments} expected")
    return nodes[::-1], order[::-1]


def add_links(text, table, layout=None):
    """The extracted subcircuit with a resistor for every link. At each inner node, the segment
    further from the chain's first net moves to a node of its own behind the link, and the node's
    capacitance stays where it was."""
    layout = layout or load_layout()
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise LinkError("continued lines in the extracted netlist")
    ends = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise LinkError("no .ends in the extracted netlist")
    added = []
    for chain, (w, length, segments, _, _, last) in layout.RESISTORS.items():
        nodes, order = chain_nodes(lines, length, last, segments)
        rows = table[chain]
        if len(rows) != segments - 1:
            raise LinkError(f"{chain}: {len(rows)} links for {segments} segments")
        for step, (net, pieces) in enumerate(rows, start=1):
            node, index = nodes[step], order[step]
            tokens = lines[index].split()
            position = tokens.index(node, 1)
            tokens[position] = f"{node}_{chain}link"
            lines[index] = " ".join(tokens)
            added.append(f"rlink_{net} {node} {node}_{chain}link {expression(pieces)} tc1={TC1_METAL}")
    return "\n".join(lines[:ends] + ["* resistor links from the drawn geometry (design.links)"] + added
                     + lines[ends:]) + "\n"


# RUNS
def config(folder):
    """The drawn core's configuration simulating the netlists in folder as its schematic."""
    return table.folder_config(CONFIG, folder, "core.toml")


def sim(config_path, corner, out):
    """Figures of the core bench at one corner, from signoff sim."""
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), "core", "--corner", corner,
               "-j", "1", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(f"core {corner}"):
            where, values = bench_figures(line)
            if values is None:
                raise LinkError(f"core bench at {corner} failed: {line}")
            return values
    raise LinkError(f"no core figures at {corner} (exit {result.returncode}), see {out / 'sim.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/links")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/runs/ref_links.txt")
    args = parser.parse_args()
    runs = args.runs.resolve()

    layout = load_layout()
    table = links(layout)
    extracted = runs / "extract"
    sim(CONFIG, "tt", extracted)
    netlist = (extracted / "netlists/tempo_ref.spice").read_text()

    variants = {"extracted": netlist, "extracted with links": add_links(netlist, table, layout)}
    results = {}
    for name, text in variants.items():
        folder = runs / re.sub(r"\W+", "_", name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "tempo_ref.spice").write_text(text)
        path = config(folder)
        for corner in ("tt", "slow", "fast"):
            results[name, corner] = sim(path, corner, folder / corner)

    lines = ["# generated by python3 -m design.links (make ref-links)",
             *provenance(),
             "# core bench (signoff sim) on the extracted tempo_ref, without and with a resistor for every link",
             "# between res_high_po segments, from the drawn geometry with the rescap file's sheet, contact and",
             f"# via resistances at each corner and a TC1 of {TC1_METAL} on every link",
             "# links at typical values, in ohms"]
    for chain, rows in table.items():
        values = [typical(pieces) for _, pieces in rows]
        kinds = {"column": [v for v, (_, p) in zip(values, rows) if not p["via1"]],
                 "track": [v for v, (_, p) in zip(values, rows) if p["via1"]]}
        summary = ", ".join(f"{len(v)} {kind} links {min(v):.2f} to {max(v):.2f}" for kind, v in kinds.items() if v)
        lines.append(f"#   {chain}: {len(rows)} links, total {sum(values):.1f}; {summary}")
    lines.append("netlist corner iref_ua drift_ppm")
    for (name, corner), values in results.items():
        lines.append(f"{name.replace(' ', '_')} {corner} {values['iref_ua']:.4f} {values['drift_ppm']:.1f}")
    write(args.record, lines)


if __name__ == "__main__":
    try:
        main()
    except (LinkError, OSError, KeyError) as error:
        sys.exit(f"links: {error}")
