Reference core design note
==========================

The reference follows Temperature Stable Ring Oscillator Based on the Mismatch Compensation of
the Biasing Current, Sections II to IV. Branch 0 holds MP0, M0, R0 and Q0 (eight pnp units) and
branch 1 holds MP1, M1 (M times the W/L of M0), R1 and Q1 (one unit). The gates of M0 and M1 are
joined at vg, the PMOS mirror forces equal branch currents, and the loop sets

.. code-block:: text

   I = (dVGS - dVBE) / dR,   dVGS = VGS0 - VGS1,   dVBE = VEB1 - VEB0,   dR = R1 - R0

Every figure below comes from the schematic (spice/tempo_ref.spice with the kit's models) and
names the make target that writes it into doc/runs/. The temperature runs load the core with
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
     - three W=13.64 L=20 in series
     - M = 1.643, tuned with dR
   * - R0, R1
     - one and four res_high_po segments, W=1.41 L=18
     - dR of three segments, R1 > R0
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
The resistor adds 2 I dR TC2 to the loop's curvature, 55 nV/K² against 47 nV/K², while the
NMOS pair contributes about -160 nV/K² by itself. The curvature is therefore set by the NMOS pair
whichever resistor is used, and we chose res_high_po because its smaller I dR keeps the loop
further from its upper crossing and its sheet resistance keeps dR to three segments.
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
18 µm was kept as the best at typical.

Loop margin
-----------

The loop crosses zero a second time at a higher current. The broken-loop run (``make
ref-broken``, doc/runs/ref_broken.txt) forces equal currents into both halves with the drains
tied to vg and finds the operating crossing near 1 µA and the upper one at 8.1 µA (slow, −40 °C)
to 32 µA (fast, 27 °C), and none below 40 µA at 125 °C at typical and fast. Only the lower
crossing is stable.

I dR stays under dVBE/3 at typical from 27 to 125 °C and at the fast corner where it was
measured, but not at −40 °C (``make ref-loop``, doc/runs/ref_loop.txt). At fast, −40 °C and
5.0 V the operating point of that run lands on the core's upper state (33.5 µA), described
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt, I dR / dVBE
     - 0.313
     - 0.244
     - 0.199
   * - slow
     - 0.386
     - 0.290
     - 0.233
   * - fast
     - upper state
     - 0.199
     - 0.166

The whole circuit also has a stable state at 20 to 35 µA a branch at 5 V, beyond the upper
crossing, where M0 leaves saturation under its NMOS cascode. No start-up from zero in the
refstart and startup runs reaches it, but an operating point at 5 V can, so the benches that
start from an operating point start at 3.0 V and step the supply to the run's value. Removing
that state is an open item.

Start-up
--------

The start-up is non-latching. The node kick is pulled up by four W=0.42 L=20 devices with their
gates on vbc, which conduct hard at zero current and about 40 nA once the core runs, and pulled
down by MKS, whose gate is on vg and whose source sits on its own pnp, so it carries a copy of the
branch current. While kick is high, MKG pushes current into vg, MK1 pulls vbc down so that the
cascodes conduct, and MK2 pulls vnc up. The core then pulls vbpc down itself, and MKS releases
the kick once vg reaches its working level, so the core does not overshoot. A latching start-up
was tried first and left the zero state as a valid DC solution once it let go. A kick into vbpc
was used next and was slow at 3.0 V (see the design failures).

The trim and rail-feed gates sit on vbp, which a replica branch (MP2, MND, MNS1) makes outside
the loop. The loop's error gain multiplies the time constant of vbpc, so the core's device area
slows the start-up.

Matching
--------

The single-source runs (make ref-single, doc/runs/ref_single.txt) move one pair by one σ of the
kit's mismatch at a time. On the core with 400 µm² PMOS and about 500 and 760 µm² NMOS devices
the PMOS mirror dominated with 230 ppm/°C of tilt for each σ, against 61 for the NMOS pair, 37
for the pnp and 28 and 13 for the resistor heads and bodies. A ratio error between the branches
is multiplied by the whole drop across R0 (about 75 mV), not only by ΔR, so the mirror needs more
area than the NMOS pair. Note that the kit scales the pnp's XTI with the same draw as its IS,
which makes the pnp's share mostly a tilt.

The pairs are now arrays of L20 units that keep each device's W/L and bin:

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Array (wide by long)
     - Area (µm²)
   * - MP0, MP1
     - W20 L20
     - 2 by 2
     - 1600 each
   * - M0
     - W8.3 L20
     - 2 by 6
     - 1992
   * - M1
     - W12.561 L20
     - 2 by 6
     - 3015
   * - MP2
     - W20 L20
     - 1 by 2
     - 800

On the schematic this gives 11.4, 73.7 and 25.1 ppm/°C at tt, slow and fast, and the 30 tt
samples span 10.5 to 287.7 ppm/°C (make ref-area, attempt a1 of doc/runs/ref_area.txt).
MP0 and MP1 at 3600 µm² (attempt a2) brought the worst sample to 217.1 ppm/°C, but the core
then had not started 120 µs after a 10 µs ramp at tt and 125 °C, where a1 had reached half its
current (schematic refstart runs), so a1 was kept. Neither meets the start-up limit yet. The
200 tt samples of the final core span 7.5 to 433.7 ppm/°C, with 10 above 300 and a σ of 84
ppm/°C (make ref-mismatch, doc/runs/ref_mismatch.txt), so the 30-sample row holds with little
margin.
