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
make target that writes it into doc/runs/. The design runs of this note load the core with eight
trim units on vbp and vbc and sweep outwards from 27 °C. The ref bench and the attempts' read-out
load it as the whole circuit does (benches/refload.sp): the trim mirror's 80-unit copy, its other
76 gates on vbp and 55 cascodes on vbc, and the rail feed. The box drift is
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
     - 11 ppm/°C, tilt +0.07%
     - 108, tilt −1.78%
     - 72, tilt +1.19%
   * - ss
     - 48, tilt +0.80%
     - 62, tilt −1.02%
     - 116, tilt +1.91%
   * - ff
     - 38, tilt −0.63%
     - 152, tilt −2.50%
     - 33, tilt +0.47%

The bow stays between +0.07% and +0.28% everywhere, against +2.7% with the previous dR, so the
drift left is tilt. The resistor corner gives about −1.7% (high) and +1.2% (low) of it, and
the transistor corner about +0.8% (ss) and −0.6% (ff). The two act in opposite senses at the
sign-off corners, ss with high resistors and ff with low, which is why slow and fast stay near
60 and 35 ppm/°C. The crossings of transistors against passives add them instead, and ff with
high resistors reaches 152 ppm/°C at 3.3 V.

Resistor links
--------------

The extraction is capacitance only, so the metal between the segments of R0 and R1 is in no
signoff run. R1 has 199 links, 160 inside its columns (contacts and a short met1 bridge, about
1.0 Ω each) and 39 between columns, which run up or down to a met2 track. R0 has 15, all between
columns. The column ends therefore have 1.2 µm wide terminals that meet their track through a
row of three via1s. ``make ref-links`` takes every link's contacts, vias and metal squares from
the layout script, writes them as resistors with the rescap file's values at the run's corner
and met1's TC1 of 3.18e-3 /K (the kit gives contacts and vias no TC, so they take the metal's),
and runs the core bench on the extracted netlist with and without them
(doc/runs/ref_links.txt, cells and layout of commit 02c30b7):

.. list-table::
   :header-rows: 1

   * - Corner
     - Without links (ppm/°C)
     - With links (ppm/°C)
     - Current with links
   * - tt
     - 12.4
     - 18.9
     - 1.022 µA
   * - slow
     - 67.0
     - 88.6
     - 1.013 µA
   * - fast
     - 31.3
     - 28.2
     - 1.069 µA

At typical R1's links add about 410 Ω and R0's about 130 Ω, so dR grows by about 7% and its TC
falls. ref_drift holds with the links at every corner. With one via1 on each terminal the links
were 730 and 260 Ω and the slow corner read 106.8 ppm/°C.

Loop margin
-----------

The runs of this section, ``make ref-broken`` and ``make ref-loop``, were last made on the cell of
commit 0f2802d, before the bias cascodes MPNC and MNSC2 were removed, and were not run again.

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

.. list-table:: Extracted core, ``signoff sim signoff/jolt_tempo.toml loopgain`` at each corner on the cells of commit dca413f
   :header-rows: 1

   * - Corner
     - T(0)
     - Unity gain
     - Phase margin
     - Gain margin
   * - tt
     - 71.2 dB
     - 26.6 kHz
     - 107.1°
     - 21.7 dB at 3.27 MHz
   * - slow
     - 62.5 dB
     - 25.9 kHz
     - 109.5°
     - 19.7 dB at 3.78 MHz
   * - fast
     - 71.9 dB
     - 25.8 kHz
     - 104.7°
     - 23.5 dB at 2.74 MHz

The dominant pole is at vg, at a few hertz, where the two branches' transconductances act on the
gates of M0 and M1 against the output resistance of the cascodes. From about 100 to 300 kHz |T|
flattens near −8 dB, because the positive path through MP0, vbpc and MP1 rolls off there and
leaves the negative path through M1. The phase comes back to about −46° before the cascode nodes
take it through −180° above 2.6 MHz. At the four range crossings the margins read 104.1° to
110.6° and 20.1 to 23.6 dB (``make crossings``, doc/runs/crossings.txt). The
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
in triode, and refstart read 79.6 µs at slow, 125 °C (see the design failures).

Once the kick lets go, the core settles on the loop's own time constant. ``make ref-settle``
(doc/runs/ref_settle.txt) steps 10 nA into vg or into vbpc of the running cell and reads the
time to 63% of the branch current's change:

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C (µs)
     - 27 °C (µs)
     - 125 °C (µs)
   * - tt
     -
     - 7.80
     -
   * - slow
     - 8.37
     -
     - 8.53
   * - fast
     - 7.26
     -
     - 7.73

A step into vbpc gives the same time constant within 0.1 µs, so the loop has one dominant mode.
One picofarad more on vg lengthens it by 3.0 µs at tt and 3.3 µs at slow, and one picofarad more
on vbpc by 1.3 and 1.5 µs. The dominant pole therefore sits on vg, the high-impedance node that
joins the gates of M0 and M1 and that is charged by the difference of the two branches'
transconductances. vbpc is a second, faster pole, whose gate capacitance counts at about 0.45 of
the same capacitance on vg, because the mirror's diode drives it.

In a schematic refstart run at slow, −40 °C, with a 10 µs ramp (a scratch run, not kept), the
core overshot to +38% of its final current about 6 µs after the ramp, and the rest of the
38.8 µs was the decay of that error on the time constant above. At this speed a landing within
10% would leave about 2.3 time constants, so a start-up that lands near the working point is
the lever that would let the loop be slower. The trim and rail-feed gates sit on vbp, which the
replica branch (MP2, MND, MNS1) makes outside the loop, so they add nothing to the loop's time
constant.

Matching
--------

The single-source runs (``make ref-single``, doc/runs/ref_single.txt) move one pair by one σ of
the kit's mismatch at a time. The PMOS mirror dominates with 231 ppm/°C of tilt for each σ,
against 61 for the NMOS pair, 37 for the pnp and 28 and 13 for the resistor heads and bodies,
244 in quadrature. Note that the kit scales the pnp's XTI with the same draw as its IS, which
makes the pnp's share mostly a tilt.

Budget
~~~~~~

A sample's box drift is close to the size of its own tilt plus the nominal drift, and its tilt is
the sum of independent draws, so it is Gaussian with the σ given in quadrature above. The worst
of 30 such samples lies near 2.28 σ (the median of the largest of 30 draws of a Gaussian's
magnitude), and one run in ten goes past 2.9 σ. With 11 to 25 ppm/°C of nominal drift at tt, the
row therefore needs about 110 to 125 ppm/°C of tilt per σ in total, half of today's 244. Taken
alone, the mirror's share would have to fall from 231 to about 80 ppm/°C, which takes about nine
times today's area at equal overdrive, or six times at W/L 2/3 (c3 below).

Area on vbpc and vg slows the loop (1.3 to 1.5 µs per pF on vbpc and 3.0 to 3.3 µs per pF on vg,
see Start-up), so the budget is also one of time constant. Once the start-up lets the core
land within an error e of its working point at a time t_land after the ramp, the current settles
to 1% at about

.. code-block:: text

   t_settle = t_land + τ ln(e / 1%)

and ref_startup's 50 µs, less 5 µs of margin, allows:

.. list-table::
   :header-rows: 1

   * - Landing error e
     - τ allowed, t_land = 5 µs
     - τ allowed, t_land = 10 µs
   * - 38% (today's start-up, schematic, slow, −40 °C)
     - 11.0 µs
     - 9.6 µs
   * - 10%
     - 17.4 µs
     - 15.2 µs
   * - 5%
     - 24.9 µs
     - 21.7 µs
   * - 3%
     - 36.4 µs
     - 31.9 µs

Six times the mirror's area adds about 8 pF on vbpc, or 11 to 12 µs, which puts τ near 20 µs at
slow (c3 below reads 21 to 24 µs). Such a mirror therefore needs a start-up that lands within
about 3 to 4% by 10 µs after the ramp.

The loop's error is the small difference between the incremental resistances of the two
branches, each of which holds R, a pnp and the NMOS stack's 1/gm. A ratio error of the mirror
shifts the whole of branch 1 against branch 0, so it is multiplied by the ratio of a branch's
resistance to that difference, and one σ of the mirror (0.85 mV) moves the current by 6.5%
(``make ref-single``). The same difference sets the time constant above (C on vg over
g1 − g0), so the loop's speed and its gain for a mismatch move together unless M and dR are designed
again.
The two levers left are the mirror's own ratio error and the gate area on vg and vbpc.

A mirror's ratio error goes as σVT · gm/Id. At a given ratio error its area goes as (gm/Id)²,
and its weight on the time constant, C/gm, as gm/Id, so a higher overdrive costs less speed than
a wider array. The limit is headroom at slow, 3.0 V, −40 °C, where MP1 and MPC1 have 177 and
153 mV above VDsat at the trimmed code (``make headroom``, doc/runs/headroom.txt). Keeping 50 mV on each lets the
mirror's VDsat grow by about 0.2 V, which allows W/L 1/4.
``make ref-drive`` (doc/runs/ref_drive.txt) records three attempts, each with M1 retuned to 1 µA and every gate on vbpc (MP2, MPN, MPS) redrawn with the mirror's unit:

- b1 draws MP0 and MP1 as two W=10 L=20 units in series (W/L 1/4, 400 µm² each).
- b2 adds two-unit stacks for M0 and M1 (a third less gate on vg).
- b3 is b2 with four parallel units in each PMOS cascode and W=2 vnc diodes (MNB1, MNB2), which
  give the mirror back its VDS at slow, 3.0 V, −40 °C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - gm/Id (1/V), margin (mV)
     - Tilt per σ, PMOS / NMOS
     - τ at slow, −40 °C (µs)
     - Drift tt / slow / fast (ppm/°C)
     - 30 tt samples (ppm/°C)
     - refstart tt / slow / fast (µs)
   * - b1
     - 5.96, −2
     - 106 / 61
     - 11.9
     - 65.6 / 103.9 / 97.6
     - 12.5 to 390.3, 4 above 300
     - 45.8 / 50.2 / 44.8
   * - b2
     - 5.96, −2
     - 99 / 76
     - 9.0
     - 73.2 / 113.2 / 106.3
     - 23.6 to 352.4, 2 above 300
     - 34.8 / 38.4 / 31.8
   * - b3
     - 6.33, +65
     - 107 / 73
     - 9.2
     - 67.1 / 128.2 / 64.9
     - 12.5 to 345.4, 4 above 300
     - 47.5 / 49.7 / 45.5

gm/Id is that of MP0's drain-end unit and the margin the least VDS − VDsat of MP0, MP1 and their
cascodes, both at slow, 3.0 V, −40 °C. The overdrive more than halves the mirror's share, and in
b2 the smaller pair gives the loop its speed back at the cost of 15 ppm/°C more from the NMOS
pair. Each attempt, however, moves the nominal drift at tt from 11 (``make ref-budget``) to
65 to 73 ppm/°C, and the
samples carry that on top of their own tilt. We read it as a temperature-dependent ratio error of
the mirror itself: its cascodes see different drains (vbpc and vg), and at W/L 1/4 the mirror's
units work near the edge of saturation, where their output resistance is low. b3's extra VDS
does not bring the drift back, and its larger cascode
gates on vbc, which MK1 pulls down during the kick, slow the start-up to 49.7 µs at slow. None of
the three meets the 30-sample row. b1 also misses ref_startup, b2 leaves the mirror below its
VDsat at slow, 3.0 V, −40 °C, and b3 keeps 0.3 µs of ref_startup's limit on the schematic, so the
cell keeps MP0 and MP1 at W=20 L=20. With them, the 30 tt samples on the schematic span 11.4 to
869 ppm/°C with 11 above 300 (signoff sim of the ref bench).

``make ref-area`` (doc/runs/ref_area.txt, run on the cell of commit 1487c06) redrew the pairs as
arrays of L20 units that keep every W/L and bin:

.. list-table::
   :header-rows: 1

   * - Attempt
     - MP0, MP1
     - M0 / M1
     - Drift tt / slow / fast (ppm/°C)
     - 30 tt samples (ppm/°C)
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

Both arrays meet ref_drift_mismatch, but they put four times the gate on vg. Taken as two thirds of
Cox·W·L, that is about 7.5 pF more, or about 22 µs more time constant at the 3.0 µs per pF that
``make ref-settle`` gives, and they missed ref_startup in schematic
refstart runs that were not recorded at the time. Attempt c1 below records them.

Attempts c1 to c4
~~~~~~~~~~~~~~~~~

Each attempt is a make target (``make ref-c1`` to ``make ref-c4``, doc/runs/ref_attempt_c1.txt to
ref_attempt_c4.txt) that builds its copy of the cell from the cell and drawing of commit 11bc621,
retunes M1 to 1 µA at tt and 27 °C, draws the copy with the layout script (the redrawn pairs in
turn, so that each pair shares a centroid, with dummies at the row ends) and extracts it. It then
runs the tilt for one σ of each source, the loop's time constant at slow and fast at both
temperature ends, refstart at every condition of ref_startup with its landing error, the ref
bench's nominal drift at the three corners and 30 tt samples on the schematic and on the
extracted copy, and the core bench on the extracted copy with every resistor link added.

- c1 is a1 and a2 of ``make ref-area`` with today's start-up.
- c2 adds a pull on vbp to today's start-up. vbp slews from vdd on the 0.5 µA of MNS1 for about
  10 µs at slow, and the pull takes it down beside MNS1 until a copy of a trim unit carries its
  share.
- c3 is c2 with MP0 and MP1 as two parallel by three series W=20 L=20 units (six times today's
  area, W/L 2/3), MP2 as three series units of the same kind, MPN and MPS lengthened to keep their
  shares, and dR re-nulled at tt on the ref bench's read-out.
- c4 is b2 (two-unit M0 and M1 stacks) with MP0 and MP1 as three series W=14.14 L=18.86 units
  (W/L 1/4, twice b2's area), the other gates on vbpc lengthened to keep their shares, dR
  re-nulled at tt, and today's start-up, because c2's pull lands further off.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Tilt per σ, total (mirror)
     - τ at slow, −40 °C
     - Drift with links, tt / slow / fast
     - 30 samples, worst, schematic / extracted
     - refstart worst, landing worst
   * - c1, a1
     - 133 (120) ppm/°C
     - 33.1 µs
     - 20.7 / 98.1 / 21.2 ppm/°C
     - 284.5 / 277.6 ppm/°C
     - 109.1 µs, 151%
   * - c1, a2
     - 99 (80)
     - 45.2
     - 35.5 / 115.0 / 21.8
     - 225.6 / 263.7
     - 120 µs (not settled), 93%
   * - c2
     - 244 (231)
     - 8.4
     - 18.9 / 88.6 / 28.2
     - 852.5 / 553.9
     - 44.1 µs, 488%
   * - c3
     - 110 (78)
     - 23.9
     - 17.3 / 85.9 / 30.8
     - 336.9 / 367.6
     - 108.2 µs, 417%
   * - c4
     - 113 (69)
     - 17.7
     - 18.1 / 57.4 / 57.1
     - 300.7 / 309.4
     - 75.4 µs, 76%

The landing error is the largest error against the final current from the later of the ramp's
end and the first point at 90% of the final value. Every 1 ms ramp settles with the supply in
every attempt, so the worst figures all come from the 10 µs ramp.

c1 makes the earlier claim a record. Both arrays meet ref_drift_mismatch on both netlists, and
both miss ref_startup by a factor of two or more. With τ at 33 to 46 µs the core crawls up from
below at slow (the 90% point comes 45 to 99 µs after the ramp) and overshoots by 93 to 151% at
fast, −40 °C.

c2 is the best of a search for a start-up that lands the core within a few percent, and the
search showed why none can. A landing within 3% needs vg within 8 to 12 mV of its working value,
while the working vg spans 2.30 to 2.36 V over the corners at −40 °C and 1.82 to 1.88 V at 125 °C
(doc/runs/ref_broken.txt, on the cell of 0f2802d). Nothing in the cell knows that voltage to
10 mV except the loop's own balance, which rests on an I·dR of a few millivolts. The vbp pull of
c2 takes away vbp's slew on MNS1's 0.5 µA, which had hidden an overshoot of the core, and the
record shows that overshoot (landing errors up to 488%), while ref_startup stays within its
limit (44.1 µs at slow, −40 °C, extracted) because τ is still 8.4 µs. The other figures of the
search come from scratch runs that were not kept: vg moves by 2.7 to 4.2 mV for each percent of
current and by −2.9 mV/K, the loop pushes only about 0.33 µS into vg, so 1 nA of kick left after
release moves the current by about 1.5%, a release tied to a comparator on vg fired at 45 to 85%
of the working current over the corners, a proportional kick settled in 51.7 µs at slow, −40 °C,
and a strong pull on vbpc left the cell at zero current, which a non-latching start-up must never
allow.

c3 brings the tilt to 110 ppm/°C per σ, inside the budget, and still leaves one and two of the 30
samples above 300 (336.9 and 367.6 ppm/°C), because at 110 ppm/°C per σ about one set of 30
draws in four still holds a sample past 300. Its τ of 21 to 24 µs then needs a landing within
about 3 to 4%, and c3 lands at up to 417% on the extracted copy, so ref_startup reads 108.2 µs.

c4 keeps b2's overdrive and doubles its mirror, which brings the mirror's share to 69 ppm/°C
per σ and leaves the NMOS pair's 75 as the larger term. One sample on each netlist lies just
above 300 (300.7 and 309.4 ppm/°C). At W/L 1/4 the mirror works at the edge of saturation at
slow, 3.0 V, −40 °C, so ref_line reads 0.90 %/V against 0.5, and with τ at 15 to 18 µs the core
crawls up from below at slow and overshoots at fast, so ref_startup reads 75.4 µs.

No attempt meets ref_drift_mismatch on both netlists with every other row kept, so the cell keeps
the sizes of 11bc621 and the row stays in signoff/pending. In short, the row needs about 110 ppm/°C
per σ or less, the mirror gives that only with six times its area or more, the loop's time
constant then grows past 20 µs because both the mirror's gates on vbpc and the pair's on vg are in
the loop, and ref_startup's 50 µs then asks for a landing within 3 to 4%, which only the loop
itself can give. A buffered mirror gate, which was not tried, would take vbpc's capacitance out
of the loop, but a source follower between the diode and the gates shifts the diode's drain by a VGS of about
1 V, where MP1 and MPC1 have 177 and 153 mV to spare at slow, 3.0 V, −40 °C.

``make ref-mismatch`` (doc/runs/ref_mismatch.txt) runs 200 tt samples of the drawn core. They span 10.3
to 572.4 ppm/°C with a mean of 198 and a σ of 140, and 50 of them lie above 300. Its first 30
samples are those of signoff's row (12.7 to 392.3 ppm/°C, 5 above 300), and the same 30 on the
schematic span 11.4 to 869.2 ppm/°C with 11 above 300 (doc/runs/ref_mismatch_schematic.txt),
because a seed does not draw the same device offsets on the two netlists.
