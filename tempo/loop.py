import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tempo import spice
from tempo.measure import MeasureError

# A loop whose gain never reaches unity cannot be turned into an oscillator by any phase shift,
# so its phase margin is printed as the full half turn.
NO_UNITY_PHASE_MARGIN = 180.0


@dataclass
class Margins:
    dc_gain_db: float
    unity_hz: float
    phase_margin_deg: float
    phase_crossover_hz: float
    gain_margin_db: float
    crossover_found: bool


def _spectrum(frequency, *responses):
    try:
        frequency = np.asarray(frequency, dtype=float)
        responses = [np.asarray(response, dtype=complex) for response in responses]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"not a numeric frequency response: {error}") from None
    if frequency.ndim != 1 or frequency.size < 3:
        raise MeasureError(f"a frequency sweep needs at least 3 points, got shape {frequency.shape}")
    for response in responses:
        if response.shape != frequency.shape:
            raise MeasureError(f"response of shape {response.shape} against {frequency.size} "
                               "frequencies")
        if not np.all(np.isfinite(response)):
            raise MeasureError("response holds a non-finite value")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return frequency, responses


def return_ratio(frequency, x_voltage, y_voltage, probe_current):
    """Return ratio of a loop cut between a driving node x and a driven node y (Tian).

    x_voltage and y_voltage come from the run with a unit voltage in series from x to y, and
    probe_current, the current that flows from x to y, from the run with a unit current pushed
    into x. The two injections give Middlebrook's voltage and current loop gains, which combine
    into T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative feedback.
    With Tv = -vx / vy and Ti = (1 - i) / i this reduces to T = -(vx + i) / (vy + i).
    """
    frequency, (x_voltage, y_voltage, probe_current) = _spectrum(
        frequency, x_voltage, y_voltage, probe_current)
    if not np.allclose(y_voltage - x_voltage, 1, rtol=0, atol=1e-6):
        raise MeasureError("the voltage run does not hold a unit source from x to y")
    denominator = y_voltage + probe_current
    if np.any(denominator == 0):
        raise MeasureError("the two injections are inconsistent")
    return -(x_voltage + probe_current) / denominator


def _crossings(axis, values, level):
    """Points where values crosses level, interpolated linearly against log frequency."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        low, high = values[index], values[index + 1]
        fraction = (level - low) / (high - low)
        found.append(axis[index] + fraction * (axis[index + 1] - axis[index]))
    return found


def _at(axis, values, point):
    return float(np.interp(point, axis, values))


def margins(frequency, ratio):
    """Unity-gain frequency, phase margin and gain margin of a return ratio.

    The phase is unwrapped from the lowest frequency, where the loop must feed back negatively.
    With several unity crossings the smallest phase margin is taken, and with several phase
    crossovers the smallest gain margin, so a conditionally stable loop reads negative there.
    When |T| stays below 1 the phase margin is NO_UNITY_PHASE_MARGIN. When the phase never
    reaches -180 degrees inside the sweep, the gain margin is the attenuation at its top end,
    which |T| must approach falling; crossover_found is then False.
    """
    frequency, (ratio,) = _spectrum(frequency, ratio)
    if np.any(ratio == 0):
        raise MeasureError("the return ratio is zero at some frequency")
    axis = np.log10(frequency)
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop feeds back positively at {frequency[0]:g} Hz "
                           f"(phase {phase[0]:.1f} deg), so the cut point has no margin to read")

    unity = _crossings(axis, gain, 0.0)
    if gain[-1] >= 0:
        raise MeasureError(f"|T| is still {gain[-1]:.1f} dB at the top of the sweep, "
                           f"{frequency[-1]:g} Hz")
    if unity:
        distances = [180 - abs((_at(axis, phase, point) + 180) % 360 - 180) for point in unity]
        worst = int(np.argmin(distances))
        phase_margin, unity_hz = distances[worst], 10 ** unity[worst]
    else:
        phase_margin, unity_hz = NO_UNITY_PHASE_MARGIN, 0.0

    crossovers = []
    lowest, highest = math.floor((phase.min() - 180) / 360), math.ceil((phase.max() - 180) / 360)
    for turn in range(lowest, highest + 1):
        crossovers += _crossings(axis, phase, 180 + 360 * turn)
    if crossovers:
        gains = [-_at(axis, gain, point) for point in crossovers]
        worst = int(np.argmin(gains))
        return Margins(float(gain[0]), unity_hz, phase_margin, 10 ** crossovers[worst],
                       gains[worst], True)

    tail = gain[axis >= axis[-1] - 1]
    if np.any(np.diff(tail) >= 0):
        raise MeasureError("no phase crossover, and |T| does not fall over the last decade of "
                           "the sweep")
    return Margins(float(gain[0]), unity_hz, phase_margin, float(frequency[-1]), float(-gain[-1]),
                   False)


def peak(frequency, ratio):
    """Largest |T| in dB over the sweep, and the frequency where it lies."""
    frequency, (ratio,) = _spectrum(frequency, ratio)
    index = int(np.argmax(np.abs(ratio)))
    if ratio[index] == 0:
        raise MeasureError("the return ratio is zero over the whole sweep")
    return float(20 * np.log10(np.abs(ratio[index]))), float(frequency[index])


# INJECTION RUNS

PROBE_LINES = "vprobe {gate} {drive} dc 0 ac 1\niprobe 0 {drive} dc 0 ac 0\n"
COLUMNS = "drive_re drive_im gate_re gate_im probe_re probe_im"


def probe(drive, gate):
    """Tian's probe between the driving side of a cut and the gates it drives."""
    return PROBE_LINES.format(drive=drive, gate=gate)


def injections(sweep, drive, gate):
    """Control lines for the voltage injection and then the current injection, each written to
    its own table (voltage.txt, current.txt)."""
    vectors = (f"let drive_re = real(v({drive}))\nlet drive_im = imag(v({drive}))\n"
               f"let gate_re = real(v({gate}))\nlet gate_im = imag(v({gate}))\n"
               # i(vprobe) flows from the gate side through the source, so the current from
               # the driving side to the gates is its negative.
               "let probe_re = -real(i(vprobe))\nlet probe_im = -imag(i(vprobe))\n"
               "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n")
    return (f"ac {sweep}\n" + vectors + f"wrdata voltage.txt {COLUMNS}\n"
            "alter @vprobe[acmag]=0\nalter @iprobe[acmag]=1\n"
            f"ac {sweep}\n" + vectors + f"wrdata current.txt {COLUMNS}\n")


def read_injections(folder):
    """Frequencies and return ratio from the two tables that injections() writes in folder."""
    folder = Path(folder)
    voltage_run = spice.read_table(folder / "voltage.txt")
    current_run = spice.read_table(folder / "current.txt")
    for table in (voltage_run, current_run):
        missing = {"frequency", *COLUMNS.split()} - set(table)
        if missing:
            raise MeasureError(f"injection table lacks {sorted(missing)}")
    frequency = voltage_run["frequency"]
    if not np.array_equal(current_run["frequency"], frequency):
        raise MeasureError("the two injections ran at different frequencies")
    ratio = return_ratio(frequency,
                         voltage_run["drive_re"] + 1j * voltage_run["drive_im"],
                         voltage_run["gate_re"] + 1j * voltage_run["gate_im"],
                         current_run["probe_re"] + 1j * current_run["probe_im"])
    return frequency, ratio


# CUTTING A NET INSIDE A SUBCIRCUIT

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def subcircuit(text, cell):
    """Header words, body lines and the line span of .subckt cell in a netlist."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not handled")
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]]
              == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of subcircuit {cell}, 1 expected")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".subckt":
            raise NetlistError(f"subcircuit {cell} holds a nested .subckt")
        if words and words[0].lower() == ".ends":
            return lines[start].split(), lines[start + 1:end], (start, end)
    raise NetlistError(f"subcircuit {cell} has no .ends")


def _mosfet(words):
    """Drain, gate, source, bulk, model and sizes of a kit MOSFET instance, or None."""
    if len(words) < 6 or words[0][0].lower() != "x" or not MOSFET.match(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if equals:
            try:
                sizes[name.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"{words[0]}: {word} is not a number") from None
    if "w" not in sizes or "l" not in sizes:
        raise NetlistError(f"{words[0]} gives no w or l")
    return words[1:5], words[5].lower(), sizes


def _devices(body):
    """Name, nodes, model and sizes of every kit MOSFET in the body lines of a netlist."""
    found = []
    for line in body:
        words = line.split("$")[0].lower().split()
        device = _mosfet(words)
        if device:
            found.append((words[0], *device))
    return found


def mosfets(text, cell):
    """Name, (drain, gate, source, bulk), model and sizes of every kit MOSFET in cell."""
    return _devices(subcircuit(text, cell)[1])


def _units(name, sizes):
    units = sizes.get("m", 1)
    if units != int(units) or units < 1:
        raise NetlistError(f"{name}: m={units} is not a whole count")
    return int(units)


def diodes_on(text, cell, net):
    """Names of the MOSFETs whose gate on net belongs to a diode of net.

    A diode has its gate and a channel end on net. The members of its series stack share the gate
    and meet it at inner nodes of the cell, which no other channel touches, so they are part of the
    diode too.
    """
    header, body, _ = subcircuit(text, cell)
    ports = {word.lower() for word in header[2:]}
    devices = _devices(body)
    on_gate = {name: nodes for name, nodes, _, _ in devices if nodes[1] == net}
    channels = {}
    for name, nodes, _, _ in devices:
        for node in (nodes[0], nodes[2]):
            channels.setdefault(node, set()).add(name)
    found = {name for name, nodes in on_gate.items() if net in (nodes[0], nodes[2])}
    reached = list(found)
    while reached:
        nodes = on_gate[reached.pop()]
        for node in (nodes[0], nodes[2]):
            if node == net or node in ports or not channels[node] <= set(on_gate):
                continue
            for name in channels[node] - found:
                found.add(name)
                reached.append(name)
    return sorted(found)


def gates_on(text, cell, net, keep_diodes=False):
    """Sorted (model, w, l) of every MOSFET gate on net in cell, one entry per parallel unit.

    With keep_diodes, the gates of diodes_on() are left out.
    """
    _, body, _ = subcircuit(text, cell)
    kept = set(diodes_on(text, cell, net)) if keep_diodes else set()
    found = []
    for name, nodes, model, sizes in _devices(body):
        if nodes[1] == net and name not in kept:
            found += [(model, round(sizes["w"], 4), round(sizes["l"], 4))] * _units(name, sizes)
    return sorted(found)


def _move_gates(lines, net, gate_net, kept=()):
    """Lines with every MOSFET gate on net moved to gate_net, except those of the devices in kept.

    Returns the lines, the moved gates as (model, w, l) a parallel unit and the count of devices
    that drive net. Drains, sources, kept gates and capacitors stay on net. Any other device that
    touches net is an error.
    """
    moved, driving, rewritten = [], 0, []
    for line in lines:
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith(("*", ".")):
            rewritten.append(line)
            continue
        if gate_net in words[1:]:
            raise NetlistError(f"{words[0]} already uses net {gate_net}")
        device = _mosfet(words)
        if device:
            nodes, model, sizes = device
            if nodes[1] == net and words[0] in kept:
                driving += 1
            elif nodes[1] == net:
                if net in (nodes[0], nodes[2]):
                    raise NetlistError(f"{words[0]} has its gate and a channel end on {net}")
                moved += [(model, round(sizes["w"], 4), round(sizes["l"], 4))] \
                    * _units(words[0], sizes)
                words[2] = gate_net
            elif net in nodes[::2]:
                driving += 1
            elif net == nodes[3]:
                raise NetlistError(f"{words[0]} has its bulk on {net}")
            rewritten.append(" ".join(words))
            continue
        if net in words[1:]:
            if words[0][0].lower() != "c" or len(words) < 4 or words[3] == net:
                raise NetlistError(f"{words[0]} touches {net} and is neither a MOSFET nor a "
                                   "capacitor")
        rewritten.append(line)
    return rewritten, moved, driving


def cut_gates(text, cell, net, gate_net, expected, keep_diodes=False):
    """Netlist text with a copy of cell, named cell_cut, in which every MOSFET gate on net moves
    to gate_net, and both nets are added to its ports.

    expected is gates_on() of the schematic, and the cut must move exactly those gates. With
    keep_diodes, the gates of diodes_on() stay on net, so that a diode load is not cut from its own
    drain. A port net stays where it is, and only gate_net is added, so the caller moves the gates
    outside the cell.
    """
    header, body, _ = subcircuit(text, cell)
    ports = [word.lower() for word in header[2:]]
    if gate_net in ports:
        raise NetlistError(f"{gate_net} is already a port of {cell}")
    kept = set(diodes_on(text, cell, net)) if keep_diodes else set()
    rewritten, moved, driving = _move_gates(body, net, gate_net, kept)
    if sorted(moved) != sorted(expected):
        raise NetlistError(f"the cut moves {len(moved)} gates {sorted(moved)}, the schematic has "
                           f"{len(expected)} {sorted(expected)}")
    if not moved or not driving:
        raise NetlistError(f"{net} in {cell} has {len(moved)} gates and {driving} driving devices")
    added = [gate_net] if net in ports else [net, gate_net]
    cut = [f".subckt {cell}_cut {' '.join(header[2:] + added)}"] + rewritten + [f".ends {cell}_cut"]
    return text.rstrip("\n") + "\n\n" + "\n".join(cut) + "\n", len(moved), driving


def cut_load(text, net, gate_net):
    """A flat deck fragment with every MOSFET gate on net moved to gate_net, and the parallel units
    moved. Subcircuits in it are an error, because their gates would stay behind."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not handled")
    for line in lines:
        words = line.lower().split()
        if words and (words[0] == ".subckt" or words[0] == ".include"
                      or (words[0][0] == "x" and not _mosfet(words))):
            raise NetlistError(f"the load holds {words[0]}, whose gates cannot be followed")
    rewritten, moved, _ = _move_gates(lines, net, gate_net)
    return "\n".join(rewritten) + "\n", len(moved)
