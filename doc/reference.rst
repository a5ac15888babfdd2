Reference core design note
==========================

The reference follows Temperature Stable Ring Oscillator Based on the Mismatch Compensation of
the Biasing Current, Sections II to IV. Branch 0 holds MP0, M0, R0 and Q0 (eight pnp units) and
branch 1 holds MP1, M1 (M times the W/L of M0), R1 and Q1 (one unit). The gates of M0 and M1 are
joined at vg, the PMOS mirror forces equal branch currents, and the loop sets

.. code-block:: text

   I = (dVGS - dVBE) / dR,   dVGS = VGS0 - VGS1,   dVBE = VEB1 - VEB0,   dR = R1 - R0

Every figure below comes from the schematic (spice/tempo_ref.spice with the kit's models) unless
it says drawn core, which means tempo_ref extracted from build/gds/tempo_ref.gds, and names the
make target that writes it into doc/runs/. The temperature runs load the core with
eight trim units on vbp and vbc and sweep outwards from 27 °C; the box drift is
(Imax - Imin) / (I(27 °C) x 165 °C).

Core devices
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MP0, MP1
     - W=20 L=20, cascoded by W=20 L=8
     - 400 µm² each, see the start-up section
   * - M0
     - three W=8.3 L=20 in series
     - strong inversion at 1 µA, longest bin is 20 µm
   * - M1
     - three W=12.63 L=20 in series
     - M = 1.522, tuned with dR
   * - R0
     - 16 res_high_po segments, W=1.41 L=19.165
     - mostly body, about 74.7 kΩ
   * - R1
     - 200 res_high_po segments, W=1.41 L=0.51
     - mostly head, dR of about 3.8 kΩ with a TC near −5000 ppm/K
   * - Q0, Q1
     - eight and one pnp_05v5 W3p40L3p40
     - dVBE = VT ln 8

Resistor choice
---------------

The kit's models give res_high_po a body TC1 of 0.514e-3 /K and TC2 of 1.22e-6 /K², and
res_generic_po a TC1 of 0.892e-3 /K and TC2 of 0.844e-6 /K². We compared them by hand. With an
effective mobility exponent n of about 1.5, the first-order null of equation (12) needs

.. code-block:: text

   I dR = dVBE (1 - n/2) / (n/2 - TC1 T)

which is about 23 mV for res_high_po and 28 mV for res_generic_po at 300 K, both with R1 > R0.
That estimate holds for a dR of plain body. The head-rich dR of step 3 has a TC near −5000 ppm/K,
so the null moves to a much smaller I dR, and the closed loop reads 1.4 to 5.5 mV over the corners
and the temperature range (``make ref-loop``, doc/runs/ref_loop.txt). At the estimate's I dR the
resistor adds 2 I dR TC2 to the loop's curvature, 55 nV/K² for res_high_po and 47 nV/K² for
res_generic_po, while the NMOS pair contributes about −160 nV/K² by itself. The curvature is therefore set by the NMOS
pair whichever resistor is used. We chose res_high_po because its smaller I dR keeps the loop
further from its upper crossing and its higher sheet resistance keeps both chains short.
res_xhigh_po is not used, because ngspice drops its temperature coefficients.

Step 1, dR = 0
--------------

With R0 and R1 one segment each, M1 was resized until the core carried 1 µA at 27 °C
(``make ref-step1``, doc/runs/ref_step1.txt).

- M = 1.476 (M1 of 12.25 µm) gives 1.000 µA.
- The box drift is 1134 ppm/°C, with the current 8.3% low at −40 °C and 10.4% high at 125 °C.

The current rises with temperature, as equation (8) predicts for n < 2, so dR must add a
voltage that rises faster than dVBE.

Step 2, M and dR together
-------------------------

dR was stepped from −3 to +4 segments, with M1 retuned to 1 µA at each step (``make ref-sign``,
doc/runs/ref_sign.txt).

.. list-table::
   :header-rows: 1

   * - dR (segments)
     - M
     - Box drift (ppm/°C)
     - −40 °C end
     - 125 °C end
   * - −3
     - 1.333
     - 1770
     - −13.35%
     - +15.85%
   * - −1
     - 1.426
     - 1379
     - −10.31%
     - +12.45%
   * - 0
     - 1.476
     - 1134
     - −8.27%
     - +10.44%
   * - +2
     - 1.585
     - 480
     - −2.26%
     - +5.67%
   * - +3
     - 1.643
     - 165
     - +2.57%
     - +2.73%
   * - +4
     - 1.705
     - 701
     - +10.18%
     - −0.63%

Every negative dR makes the drift worse, so the sign follows the first-order null and not the
second-order condition. Equations (13) and (15) ask for dR TC2 < 0, which with TC2 > 0 means
R0 > R1. On this kit the two conditions conflict. Taking the sign from the second-order
condition leaves 1400 to 1800 ppm/°C of linear drift, while the first-order null with R1 > R0
leaves a residual bow of about 2.7%, both ends high, which sets the 165 ppm/°C at typical.

The segment length then trims dR in finer steps. The run ``make ref-segment``
(doc/runs/ref_segment.txt) gives the drift at each corner for 17, 18 and 19 µm segments, and
18 µm was kept as the best at typical. Those two runs and step 1 were made on the cell with one
and four 18 µm segments (commit 7e31ed8); on the present cell their targets no longer apply.

Step 3, a head-rich dR
----------------------

With R0 and R1 built from the same 18 µm segments, dR follows the resistor corner by about
±13%, and I dR moves with it. At slow the current then rose 6.2% towards −40 °C (410 ppm/°C),
and at fast it rose 4.5% towards 125 °C (309 ppm/°C), although the typical corner sat at 166.

The kit models each res_high_po segment as a head of 345.8 Ω·µm/(w + 0.156), about 221 Ω at
w = 1.41 µm with no temperature coefficient, in series with a body of l + 0.247 µm that carries
TC1 and TC2. A resistor of many short segments is mostly head, and one of a few long segments is
mostly body. We built R1 from short segments and R0 from long ones, so that dR is the difference
of a large head term and a slightly smaller body term:

.. code-block:: text

   dR = 184 heads (40.6 kΩ, no TC) − 36.8 kΩ of body (TC1 0.514e-3 /K)
      = about 3.8 kΩ with a TC near −5000 ppm/K

The steep negative TC of dR does the work that the NMOS pair's mobility could not do on its own,
and because heads and bodies move alike at the resistor corner, the corner now scales a dR
whose share of the loop voltage is small (I dR / dVBE of 0.02 to 0.13, ``make ref-loop``).
``make ref-heads`` (doc/runs/ref_heads.txt) sweeps the count of 0.5 µm R1 segments, with the R0
segment length levelled at typical and M1 retuned to 1 µA each time:

.. list-table::
   :header-rows: 1

   * - R1 segments
     - R0 segments
     - tt (ppm/°C)
     - slow
     - fast
   * - 40
     - 3 × 4.63 µm
     - 130
     - 323
     - 248
   * - 80
     - 6 × 14.51 µm
     - 95
     - 226
     - 188
   * - 120
     - 9 × 17.77 µm
     - 63
     - 157
     - 129
   * - 160
     - 13 × 17.82 µm
     - 37
     - 96
     - 80
   * - 200
     - 16 × 19.04 µm
     - 12
     - 63
     - 33

We kept 200 and 16 segments, with M1 of 12.632 µm, later drawn as 0.51 and 19.165 µm segments and 12.63 µm (see the design failures). This is the third recorded attempt on
ref_drift, after the sign sweep and the segment length. Its cost is mismatch, because a small dR
made of two large resistors takes the mismatch of every head (see the mismatch section).

Drift by cause
--------------

``make ref-budget`` (doc/runs/ref_budget.txt) runs the present cell at 3.3 V with the
transistor corner and the resistor corner set apart. The bow is the mean of the two ends and
the tilt is the hot end less the cold end, both against 27 °C.

.. list-table::
   :header-rows: 1

   * - Devices
     - Resistors nominal
     - Resistors high
     - Resistors low
   * - tt
     - 11 ppm/°C, tilt +0.08%
     - 107, tilt −1.77%
     - 72, tilt +1.19%
   * - ss
     - 48, tilt +0.80%
     - 62, tilt −1.02%
     - 116, tilt +1.92%
   * - ff
     - 38, tilt −0.62%
     - 151, tilt −2.49%
     - 33, tilt +0.48%

The bow stays between +0.07% and +0.28% everywhere, against +2.7% with the previous dR, so the
drift left is tilt. The resistor corner gives about −1.7% (high) and +1.2% (low) of it, and
the transistor corner about +0.8% (ss) and −0.6% (ff). The two act in opposite senses at the
sign-off corners, ss with high resistors and ff with low, which is why slow and fast stay near
60 and 35 ppm/°C. The crossings of transistors against passives add them instead, and ff with
high resistors reaches 151 ppm/°C at 3.3 V.

Loop margin
-----------

The loop is cut at vg with the rest of the cell in place and the start-up held off (kick at
vss), vg is swept in 50 mV steps from 0 V to the supply and back, and the current that the cell
pushes into vg is recorded (``make ref-broken``, doc/runs/ref_broken.txt). This is done at 3.0
and 5.0 V, −40 and 125 °C, for tt, slow, fast, ss with low passives, ff with high passives and ff
with nominal passives. Points where the branch carries less than 20 nA belong to the zero state
that the start-up leaves, and are counted and left out of the crossing search (21 to 37 of the
61 or 101 points, the low end of each sweep). In all 48 sweeps the loop crosses zero once above
that, with a falling slope, at the working point near 1 µA, and nowhere above it up to vg at the
supply, so the 20 to 35 µA state of the previous cell is gone. We read this as the drop across
the 75 kΩ or so that now sits in series with each branch, which grows faster than the pair's
dVGS once the current leaves the working point.

With the start-up live, the cut cell's DC sweep jumps between the kick's and the cascode bias's
own solutions at some points, which gives spurious crossings below 0.1 µA, so the start-up is
judged by the closed-cell runs below and by the refstart and startup transients instead.

``make ref-loop`` (doc/runs/ref_loop.txt) gives the closed loop's I dR and dVBE at each corner,
and plain operating points of the cell at 3.0 and 5.0 V and of the whole circuit at 5.0 V, every
process and passives setting above and −40, 27 and 125 °C, with no supply stepping. It also
finds each operating point with the cell's nodes held on the previous cell's upper state or on
the zero state, and reads the current 100 µs after release. Every one of the 126 points lands
on the working state, and the benches now start at the run's own supply. On the previous cell
the same held-state runs stayed at 33.6 µA (slow, 5.0 V, −40 °C) and at zero (ff devices,
nominal passives, 3.0 V, 125 °C), so the method does find those states where they exist.

Loop gain
---------

benches/loopgain.py cuts the loop at vg at the cell's operating point, with the load of
benches/refload.sp. The six gates of the M0 and M1 stacks move to a new net, while the drains of
MPC1, MNC1 and MKGB and the wiring capacitance stay on vg. The cut copy must rest at the closed
loop's current and vg before Tian's two injections run from 1 mHz to 1 GHz. The local loops
through vnc and the replica stay closed. Rows ref_loop_phase_margin (at least 45°) and
ref_loop_gain_margin (at least 10 dB) of the project's configuration hold it at every corner.

.. list-table:: Extracted core, ``signoff sim signoff/jolt_tempo.toml loopgain`` at each corner
   :header-rows: 1

   * - Corner
     - T(0)
     - Unity gain
     - Phase margin
     - Gain margin
   * - tt
     - 71.2 dB
     - 26.1 kHz
     - 106.9°
     - 21.8 dB at 3.27 MHz
   * - slow
     - 62.5 dB
     - 25.3 kHz
     - 109.1°
     - 19.7 dB at 3.84 MHz
   * - fast
     - 71.8 dB
     - 25.4 kHz
     - 104.4°
     - 23.4 dB at 2.73 MHz

The dominant pole is at vg, at a few hertz, where the two branches' transconductances act on the
gates of M0 and M1 against the output resistance of the cascodes. From about 100 to 300 kHz |T|
flattens near −8 dB, because the positive path through MP0, vbpc and MP1 rolls off there and
leaves the negative path through M1. The phase comes back to about −46° before the cascode nodes
take it through −180° above 2.6 MHz. At the four range crossings the margins read 103.8° to
110.3° and 20.1 to 23.5 dB (``make loop-crossings``, doc/runs/crossings_loopgain.txt). The
schematic core crosses unity 8% higher, at 27.5 to 28.3 kHz. The same unity frequency sets how
fast vg recovers after a supply step (see the design failures).

Each local loop was cut once at a single gate in scratch runs at tt, slow and fast (MNC0's gate
for the vnc loop, MPC0's for the replica and vbc loop). Their return ratios stay below −26.6 dB
and −14.1 dB, so neither can oscillate. These runs are not recorded.

Start-up
--------

The start-up is non-latching. The node kick is pulled up by sixteen W=0.42 L=20 PMOS in series
with their gates on vss, which pass 54 to 364 nA at the three corners (``make ref-loop``)
whether or not the core runs. It is pulled down by MKS, which mirrors the current of MPS, a tenth of MP0 on vbpc,
through the small diode MSD. While kick is high, MKGA and MKGB push 0.72 to 1.0 µA into vg at
3.0 V (2.5 µA at fast, 5.0 V), MK1 pulls vbc down so that the cascodes conduct, and MK2 pulls vnc
up. M0 then pulls vbpc down, MPS finds current in the p side, and MKG is off 0.2 to 0.4 µs after
MKS starts to conduct, because the inverter that drives kickb has a single L=20 pull-up.

The sense sits on the p side on purpose. An earlier sense (MKS on vg, over its own pnp) read the
vg that MKG itself drives, so the kick let go before vbpc had moved and before the replica had
charged nrep. The core then sat at 5 to 10% of its current with vbc near the supply and MP0 and MP1
in triode, and refstart read 79.6 µs at slow, 125 °C (see the design failures). Near its working
point the loop settles with a time constant of 8 to 10 µs at the slow corner, so the start-up can
only shorten the time to get there. A stronger injection into vg overshoots at −40 °C, and a
weaker one lets go too early at 125 °C, and the sizes above balance the two.

The trim and rail-feed gates sit on vbp, which a replica branch (MP2, MND, MNS1) makes outside
the loop. The loop's error gain multiplies the time constant of vbpc, so the core's device area
slows the start-up.

Matching
--------

The single-source runs (``make ref-single``, doc/runs/ref_single.txt) move one pair by one σ of
the kit's mismatch at a time. The PMOS mirror dominates with 231 ppm/°C of tilt for each σ,
against 61 for the NMOS pair, 37 for the pnp and 28 and 13 for the resistor heads and bodies,
244 in quadrature. A ratio error between the branches is multiplied by the whole drop across R0
(about 75 mV), not only by dR, which is the price of the head-rich dR. Note that the kit scales
the pnp's XTI with the same draw as its IS, which makes the pnp's share mostly a tilt.

``make ref-area`` (doc/runs/ref_area.txt, run on the cell of commit 1487c06) redraws the pairs as
arrays of L20 units that keep every W/L and bin, with M1 retuned each time:

.. list-table::
   :header-rows: 1

   * - Attempt
     - MP0, MP1
     - M0 / M1
     - Drift tt / slow / fast (ppm/°C)
     - 30 tt samples (ppm/°C)
   * - as drawn
     - 400 µm²
     - 498 / 758 µm²
     - 11 / 66 / 33
     - 8.8 to 870, 11 above 300
   * - a1
     - 2 × 2 units, 1600 µm²
     - 2 × 6 units, 1992 / 3015 µm²
     - 11 / 74 / 25
     - 10.5 to 287.7
   * - a2
     - 3 × 3 units, 3600 µm²
     - as a1
     - 24 / 91 / 19
     - 14.1 to 217.1

Both arrays meet ref_drift_mismatch, but the larger mirror multiplies the capacitance on vbpc
and slows the loop. In schematic refstart runs (10 µs ramp, 125 °C) a1 read 120 µs or more at
tt and slow and 108 µs at fast, and a2 had not started 120 µs after the ramp at tt. A scratch
copy with MP0 and MP1 alone at 1600 µm² (M1 not retuned, not kept) read 77.8 µs at slow and
still left three of 30 samples above 300. We kept the small devices, which meet ref_startup and startup, and leave
ref_drift_mismatch open until the start-up is redesigned for the larger core. ``make
ref-mismatch`` (doc/runs/ref_mismatch.txt) runs 200 tt samples of the drawn core. They span 10.4 to 863 ppm/°C with a mean of 207 and a σ
of 156, and 49 of them lie above 300.
