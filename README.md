# jolt-tempo

jolt-tempo is a temperature-stable 250 kHz housekeeping clock for a power-management chip on
SKY130 (sky130A). A self-biased current reference with mismatch compensation sets 1 µA a branch
from (ΔVGS − ΔVBE) across a differential resistance ΔR. A cascoded mirror with a 6-bit trim copies
it as 2 µA into a five-stage ring that is starved on both rails and runs from a local rail, and a
Schmitt trigger gives a rail-to-rail clock into 100 fF. The whole IP runs from one 3.0 to 5.0 V
supply on g5v0d10v5 transistors, pnp_05v5, cap_mim_m3_1 and res_high_po, and draws about
10 µA.

```
            vbp, vbc               iout           osc, vring, nbias, pbias
 tempo_ref ─────────► tempo_trim ────────► tempo_ring ─────────────────────► tempo_schmitt ──► clk
 core, replica,       trim0..trim5        rail feed, shunt,                  hysteresis,      100 fF
 start-up             (48 + code) x 25 nA bias, 5 stages                     level shift
 (vbp, vbc also feed the rail of tempo_ring)
```

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 5.0 V |
| vss | ground | ground and substrate |
| trim0 to trim5 | input, CMOS at vdd | ring-current trim, trim5 is the MSB |
| clk | output | 250 kHz after trim |

The first cut is built on the schematic with estimated wire loads. The corners, the mismatch run
and the drawn core come next, then the real-number model and the datasheet.

## Results

RESULTS_TABLE

## Set-up and use

On a fresh machine, from the project's root:

    make sim      # the whole circuit at typical: trims, then prints the frequency error, code and supply current
    make check    # pytest, then signoff run on each configuration in signoff/, then the pending list

Both install what they use (ngspice and patch from Debian if missing, and requirements.txt from
PyPI). `signoff` is a required tool that the project does not provide. Its verdict is the last
line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

Other targets write the recorded runs into doc/runs/: `ring-alone`, `ring-vring`, `ref-step1`,
`ref-sign`, `ref-segment`, `ref-loop` and `ref-broken`. `ref-corners` and `trim-corners` run
those benches at the three corners. `make gen` types out the regular netlists of tempo_trim and
tempo_ring from spice/gen_trim.py and spice/gen_ring.py.

WALL_TIMES

## Layout of the project

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file, and jolt_tempo.spice, the top |
| benches/ | ngspice decks (ref, refstart, trim, ring_alone, ring_vring) and the command benches (clock, tempco, startup) |
| tempo/ | measurements, the trim search, the bench driver and the design runs |
| tests/ | pytest tests, cases/ and the planted faults under faults/ |
| signoff/ | jolt_tempo.toml, its locked limits and the pending list |
| doc/ | design_review.rst, reference.rst, failures.rst and doc/runs/ |

## Open items

signoff/pending lists every open row and every part not built yet, and `make check` prints it.
In short:

- ref_drift is missed at typical (164 ppm/°C) and slow, and is not measured at fast. The NMOS
  pair leaves a bow of about 2.7%, and the resistor corners move dR by about 14%. See
  doc/reference.rst.
- freq_temperature is missed at slow, −40 °C, and at fast, 125 °C, mostly through the
  reference drift.
- ref_drift_mismatch is missed. The core devices are smaller than the mismatch budget asks, to
  keep the start-up fast.
- The core has a second stable state at 5 V that no start-up from zero reaches. Benches that
  start from an operating point start at 3.0 V. The ref bench prints no figure from a sweep that
  lands on that state, so ref_line at slow and ref_drift at fast are not measured.
- The real-number model, its bench and model_agreement, the drawn core, its analog
  configuration, the layout and model faults and the datasheet are not built yet.
- One search test of R7 is a listed miss (see doc/design_review.rst).
