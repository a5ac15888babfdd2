import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import bench, loop, spice  # noqa: E402
from tempo.corners import ROOT  # noqa: E402

CELL = "tempo_ref"
NET = "vg"
GATE_NET = "vgl"
SCHEMATIC = ROOT / "spice" / "tempo_ref.spice"
LOAD = ROOT / "benches" / "refload.sp"
SWEEP = "dec 20 1m 1g"

# The cut adds a 0 V source, so the broken loop must rest where the closed one does.
CURRENT_TOLERANCE = 1e-4
VOLTAGE_TOLERANCE = 1e-3
WORKING_STATE = (0.1e-6, 2e-6)


@dataclass
class Cut:
    net: str
    drive: str  # top-level node on the driving side of the probe
    gate: str  # top-level node of the moved gates
    cell_line: str  # the cut copy of the cell between its supplies and the load
    observed: str  # node of the closed loop that the cut must rest at
    load: Path = LOAD


MAIN = Cut(NET, "vgdrive", "vggate", f"xref vdd 0 vbp vbc vgdrive vggate {CELL}_cut",
           f"xref.{NET}")


def deck(setting, title, cell_line, body, load=LOAD):
    return (bench.preamble(title, setting.header, setting.netlist, setting.vdd, top=False)
            + f"\nvsupply vdd 0 {{vdd}}\n{cell_line}\n.include {load}\n\n"
            + ".control\nset num_threads=1\n"
            + f"option temp={setting.temp:g}\noptran 1 1 1 0 0 0\n" + body + ".endc\n.end\n")


def closed_loop(setting, cut=MAIN):
    body = ("op\n"
            "if $sim_status ne 0\n  echo loopgain: no operating point\n  quit 1\nend\n"
            f"let closed_current = i(vsense) / 2\nlet closed_voltage = v({cut.observed})\n"
            "print closed_current closed_voltage\n")
    text = deck(setting, "tempo_ref loop closed, operating point",
                f"xref vdd 0 vbp vbc {CELL}", body)
    result = spice.run(text, setting.folder / "closed", "closed", temperature=setting.temp)
    values = spice.read_values(result.log, ["closed_current", "closed_voltage"])
    current, voltage = values["closed_current"], values["closed_voltage"]
    low, high = WORKING_STATE
    if not low <= current <= high:
        raise bench.BenchError(f"the closed loop rests at {current:.4g} A a branch, outside the "
                               f"working state of {low:g} to {high:g} A")
    return current, voltage


def broken_loop(setting, netlist, current, voltage, cut=MAIN):
    """Return ratio from both injections at the cut, after an operating point that must match
    the closed loop's."""
    body = ("op\n"
            "if $sim_status ne 0\n  echo loopgain: no operating point with the loop cut\n"
            "  quit 1\nend\n"
            f"let broken_current = i(vsense) / 2\nlet broken_voltage = v({cut.drive})\n"
            "print broken_current broken_voltage\n"
            f"if abs(broken_current - {current:.12g}) gt {CURRENT_TOLERANCE * current:.6g}\n"
            "  echo loopgain: the cut loop rests at another current than the closed loop\n"
            "  quit 1\nend\n"
            f"if abs(broken_voltage - {voltage:.12g}) gt {VOLTAGE_TOLERANCE:g}\n"
            f"  echo loopgain: the cut loop rests at another {cut.net} than the closed loop\n"
            "  quit 1\nend\n"
            + loop.injections(SWEEP, cut.drive, cut.gate))
    cell = f"{cut.cell_line}\n" + loop.probe(cut.drive, cut.gate)
    # The cut copy of the cell comes with the run's own cells, in a file of its own.
    cut_setting = bench.Setting(setting.header, netlist, setting.folder, setting.corner,
                                setting.process, setting.vdd, setting.temp, setting.seed)
    folder = setting.folder / "broken"
    result = spice.run(deck(cut_setting, f"tempo_ref loop cut at {cut.net}, Tian's injections",
                            cell, body, cut.load),
                       folder, "broken", temperature=setting.temp)
    spice.read_values(result.log, ["broken_current", "broken_voltage"])
    return loop.read_injections(folder)


def loopgain(setting):
    try:
        expected = loop.gates_on(SCHEMATIC.read_text(), CELL, NET)
        netlist, moved, driving = loop.cut_gates(setting.netlist.read_text(), CELL, NET,
                                                 GATE_NET, expected)
    except (OSError, loop.NetlistError) as error:
        raise bench.BenchError(f"cannot cut {NET} in {CELL}: {error}") from None
    cut_path = setting.folder / "cut_netlist.spice"
    cut_path.write_text(netlist)
    bench.report(f"loopgain: {moved} gates moved from {NET} to {GATE_NET}, "
                 f"{driving} devices drive {NET}")

    current, voltage = closed_loop(setting)
    frequency, ratio = broken_loop(setting, cut_path, current, voltage)
    # Without a unity crossing the phase margin reads 180 degrees, and without a phase crossover
    # below 1 GHz the gain margin is the attenuation there (see tempo.loop.margins).
    found = loop.margins(frequency, ratio)
    if not found.crossover_found:
        bench.report(f"loopgain: no phase crossover up to {frequency[-1]:g} Hz, the gain margin "
                     "printed is the attenuation there")
    bench.report(f"loopgain: {current * 1e6:.4f} uA a branch, vg {voltage:.4f} V, "
                 f"T(0) {found.dc_gain_db:.1f} dB, unity at {found.unity_hz / 1e3:.4g} kHz, "
                 f"phase margin {found.phase_margin_deg:.1f} deg, gain margin "
                 f"{found.gain_margin_db:.1f} dB at {found.phase_crossover_hz / 1e3:.4g} kHz")
    return {
        "phase_margin_deg": found.phase_margin_deg,
        "gain_margin_db": found.gain_margin_db,
        "unity_khz": found.unity_hz / 1e3,
        "phase_crossover_khz": found.phase_crossover_hz / 1e3,
        "crossover_found": int(found.crossover_found),
        "dc_gain_db": found.dc_gain_db,
        "iref_ua": current * 1e6,
    }


if __name__ == "__main__":
    sys.exit(bench.main(loopgain))
