import sys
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


def deck(setting, title, cell_line, body):
    return (bench.preamble(title, setting.header, setting.netlist, setting.vdd, top=False)
            + f"\nvsupply vdd 0 {{vdd}}\n{cell_line}\n.include {LOAD}\n\n"
            + ".control\nset num_threads=1\n"
            + f"option temp={setting.temp:g}\noptran 1 1 1 0 0 0\n" + body + ".endc\n.end\n")


def closed_loop(setting):
    body = ("op\n"
            "if $sim_status ne 0\n  echo loopgain: no operating point\n  quit 1\nend\n"
            f"let closed_current = i(vsense) / 2\nlet closed_vg = v(xref.{NET})\n"
            "print closed_current closed_vg\n")
    text = deck(setting, "tempo_ref loop closed, operating point",
                f"xref vdd 0 vbp vbc {CELL}", body)
    result = spice.run(text, setting.folder / "closed", "closed", temperature=setting.temp)
    values = spice.read_values(result.log, ["closed_current", "closed_vg"])
    current, voltage = values["closed_current"], values["closed_vg"]
    low, high = WORKING_STATE
    if not low <= current <= high:
        raise bench.BenchError(f"the closed loop rests at {current:.4g} A a branch, outside the "
                               f"working state of {low:g} to {high:g} A")
    return current, voltage


def broken_loop(setting, netlist, current, voltage):
    """Return ratio from both injections at the cut, after an operating point that must match
    the closed loop's."""
    body = ("op\n"
            "if $sim_status ne 0\n  echo loopgain: no operating point with the loop cut\n"
            "  quit 1\nend\n"
            "let broken_current = i(vsense) / 2\nlet broken_vg = v(vgdrive)\n"
            "print broken_current broken_vg\n"
            f"if abs(broken_current - {current:.12g}) gt {CURRENT_TOLERANCE * current:.6g}\n"
            "  echo loopgain: the cut loop rests at another current than the closed loop\n"
            "  quit 1\nend\n"
            f"if abs(broken_vg - {voltage:.12g}) gt {VOLTAGE_TOLERANCE:g}\n"
            "  echo loopgain: the cut loop rests at another vg than the closed loop\n"
            "  quit 1\nend\n"
            + loop.injections(SWEEP, "vgdrive", "vggate"))
    cell = f"xref vdd 0 vbp vbc vgdrive vggate {CELL}_cut\n" + loop.probe("vgdrive", "vggate")
    # The cut copy of the cell comes with the run's own cells, in a file of its own.
    cut_setting = bench.Setting(setting.header, netlist, setting.folder, setting.corner,
                                setting.process, setting.vdd, setting.temp, setting.seed)
    folder = setting.folder / "broken"
    result = spice.run(deck(cut_setting, "tempo_ref loop cut at vg, Tian's injections", cell, body),
                       folder, "broken", temperature=setting.temp)
    spice.read_values(result.log, ["broken_current", "broken_vg"])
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
