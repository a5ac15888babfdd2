"""The reference's local loops at vnc and vbc, cut as the loopgain bench cuts vg, on the schematic
and on the extracted core at every sign-off corner."""
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

from design import simruns, table
from tempo import bench, loop, records, spice
from tempo.corners import ROOT, load_corners
from tempo.measure import MeasureError

CONFIG = ROOT / "signoff" / "jolt_tempo.toml"
SCHEMATIC = ROOT / "spice" / "tempo_ref.spice"
CORNERS = ["tt", "slow", "fast"]
VARIANTS = ["schematic", "extracted"]


def loopgain_bench():
    spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOOPGAIN = loopgain_bench()
CELL = LOOPGAIN.CELL


def cuts(folder):
    """The two local cuts. vbc is a port, so the load's gates on it move with the cell's."""
    load_text, load_units = loop.cut_load(LOOPGAIN.LOAD.read_text(), "vbc", "vbcgate")
    load = Path(folder) / "refload_vbc_cut.sp"
    load.parent.mkdir(parents=True, exist_ok=True)
    load.write_text(load_text)
    return {
        "vnc": (LOOPGAIN.Cut("vnc", "vncdrive", "vncgate",
                             f"xref vdd 0 vbp vbc vncdrive vncgate {CELL}_cut", "xref.vnc"), 0),
        "vbc": (LOOPGAIN.Cut("vbc", "vbc", "vbcgate", f"xref vdd 0 vbp vbc vbcgate {CELL}_cut", "vbc",
                             load), load_units),
    }


def gate_names(text, net):
    """Schematic instances whose gates on net are moved, and the diode members that keep theirs."""
    kept = loop.diodes_on(text, CELL, net)
    moved = [name for name, nodes, _, _ in loop.mosfets(text, CELL)
             if nodes[1] == net and name not in kept]
    return moved, kept


# SIGN-OFF RUN OF THE MAIN LOOP

def config_for(variant, folder):
    if variant == "extracted":
        return CONFIG
    table.write_cells(folder / "cells", CONFIG, SCHEMATIC.read_text())
    return table.folder_config(CONFIG, folder / "cells", "schematic.toml")


def elements(text):
    """The cell's element lines without comments, as signoff writes them into a run's cells."""
    body = loop.subcircuit(text, CELL)[1]
    lines = [" ".join(line.split("$")[0].lower().split()) for line in body]
    return [line for line in lines if line and not line.startswith("*")]


def signoff_run(variant, corner, folder):
    """Header, cells and run folder of the loopgain bench at one corner, from signoff sim.

    Its cells are what the local cuts are made from, so the extracted core is the very netlist that
    the main loop's rows were judged on.
    """
    config = config_for(variant, folder)
    out = folder / corner
    try:
        _, _, header, cells = simruns.bench_cells(Path(config).relative_to(ROOT), "loopgain", corner, out)
    except simruns.SimRunError as error:
        raise bench.BenchError(f"loopgain on the {variant} core: {error}") from None
    # The schematic run must hold the cell as drawn in spice/, and the extracted one Magic's netlist.
    schematic = elements(cells.read_text()) == elements(SCHEMATIC.read_text())
    extracted = out / "netlists" / "tempo_ref.spice"
    if variant == "extracted":
        if schematic or not extracted.is_file() or "extracted" not in extracted.read_text():
            raise bench.BenchError(f"the run in {out} did not simulate an extracted {CELL}")
    elif not schematic:
        raise bench.BenchError(f"the run in {out} did not simulate the schematic {CELL}")
    return header, cells, out / "spec" / "loopgain" / corner


# ONE CUT

def figures(frequency, ratio):
    """T(0), its peak, and the unity crossing with margins, or the attenuation when |T| stays
    below 1. A loop that feeds back positively and reaches unity fails in tempo.loop.margins."""
    dc = complex(ratio[0])
    peak_db, peak_hz = loop.peak(frequency, ratio)
    found = {"t0": dc.real, "t0_db": 20 * np.log10(abs(dc)), "peak_db": peak_db, "peak_hz": peak_hz}
    if peak_db < 0:
        found["attenuation_db"] = -peak_db
        return found
    margins = loop.margins(frequency, ratio)
    found.update(unity_khz=margins.unity_hz / 1e3, phase_margin_deg=margins.phase_margin_deg,
                 gain_margin_db=margins.gain_margin_db, crossover_found=margins.crossover_found)
    return found


def local_loop(variant, corner, header, cells, cut, folder):
    schematic = SCHEMATIC.read_text()
    expected = loop.gates_on(schematic, CELL, cut.net, keep_diodes=True)
    try:
        text, moved, driving = loop.cut_gates(cells.read_text(), CELL, cut.net, cut.gate, expected,
                                              keep_diodes=True)
    except loop.NetlistError as error:
        raise bench.BenchError(f"cannot cut {cut.net} in the {variant} {CELL}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cut_netlist.spice"
    netlist.write_text(text)
    process = load_corners()[corner]
    setting = bench.Setting(header, cells, folder, corner, process["process"], process["vdd"],
                            process["temp"], "")
    current, voltage = LOOPGAIN.closed_loop(setting, cut)
    frequency, ratio = LOOPGAIN.broken_loop(setting, netlist, current, voltage, cut)
    return {"moved": moved, "driving": driving, "iref_ua": current * 1e6, "rest_v": voltage,
            **figures(frequency, ratio)}


def main_loop(run):
    """The main loop's own cut, read back from the bench's injection tables."""
    return figures(*loop.read_injections(run / "broken"))


# RECORD

def row(net, variant, corner, values):
    process = load_corners()[corner]
    words = [f"{net:<4}", f"{variant:<10}", f"{corner:<5}", f"{process['vdd']:4.1f}",
             f"{process['temp']:5.0f}", f"{values['t0']:+10.4g}", f"{values['t0_db']:7.1f}",
             f"{values['peak_db']:7.1f}", f"{values['peak_hz']:9.3g}"]
    if "attenuation_db" in values:
        words += [f"{'none':>9}", f"{'-':>6}", f"{'-':>6}", f"{values['attenuation_db']:6.1f}"]
    else:
        gain = f"{values['gain_margin_db']:.1f}" + ("" if values["crossover_found"] else "*")
        words += [f"{values['unity_khz']:9.4g}", f"{values['phase_margin_deg']:6.1f}",
                  f"{gain:>6}", f"{'-':>6}"]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", default="build/runs")
    parser.add_argument("--out", default="doc/runs/ref_local_loops.txt")
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)

    runs = (ROOT / args.runs / "local_loops").resolve()
    local = cuts(runs)
    schematic = SCHEMATIC.read_text()
    rows, failures = [], []
    for variant in VARIANTS:
        for corner in args.corners.split(","):
            try:
                header, cells, run = signoff_run(variant, corner, runs / variant)
                rows.append(row(LOOPGAIN.NET, variant, corner, main_loop(run)))
                print(rows[-1], flush=True)
                for net, (cut, _) in local.items():
                    values = local_loop(variant, corner, header, cells, cut,
                                        runs / variant / f"{corner}_{net}")
                    rows.append(row(net, variant, corner, values))
                    print(rows[-1], flush=True)
            except (bench.BenchError, spice.SimulationError, MeasureError,
                    loop.NetlistError) as error:
                failures.append(f"# FAILED {variant} {corner}: {error}")
                print(failures[-1], flush=True)

    lines = [f"# generated by {' '.join(['python3 -m design.localloops', *arguments])} "
             "(make ref-local-loops)",
             *records.provenance(netlist=SCHEMATIC),
             "# signoff sim of the loopgain bench at each corner, on the schematic core and on the "
             "core extracted from its",
             "# layout; each local loop is then cut in that run's cells as the bench cuts vg "
             "(tempo.loop, benches/loopgain.py),",
             f"# with the bench's load, Tian's two injections (ac {LOOPGAIN.SWEEP}), and the "
             "corner's own vdd and temperature",
             "# the cut copy must rest at the closed loop's current and node voltage, and the "
             "extracted cut must move the",
             "# same devices (model, W, L) as the schematic's",
             "# every gate on the net moves to the far side of the probe, except the gates of a "
             "diode on the net, which stay",
             "# with their drain on the driving side"]
    for net, (cut, load_units) in local.items():
        moved, kept = gate_names(schematic, net)
        text = f"# {net}: moved {' '.join(moved)}"
        if load_units:
            text += f", and {load_units} units of the load's cascodes"
        lines += [text, f"#   diode gates kept on {net}: {' '.join(kept) or 'none'}"]
    moved, _ = gate_names(schematic, LOOPGAIN.NET)
    lines += [f"# {LOOPGAIN.NET}: moved {' '.join(moved)} (the bench's own cut, read back from its "
              "run; its rows judge it)",
              "# T0: real part of T at the lowest frequency, positive for negative feedback; peak: "
              "largest |T|; unity in kHz,",
              "# phase and gain margins where |T| reaches 1 (gain margin with * at the top of the "
              "sweep, no phase crossover),",
              "# else the attenuation, -peak",
              "# net netlist corner vdd_V temp_C T0 T0_dB peak_dB peak_Hz unity_kHz pm_deg gm_dB "
              "attenuation_dB"]
    records.write(ROOT / args.out, lines + rows + failures)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
