Design review
=============

The plan was reviewed against the requirements before design work started, and again in a second
reading of the plan and the specification. Each finding below keeps its ID. The second reading's
cases are S1 and S2. Every result names its run, and every figure comes from the schematic.
Where a row of the specification is still open it is also listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - R1
     - Stages on vdd make the period follow the supply, about −34 to −50% at 5.0 V.
     - high
     - The stages and the Schmitt stage run from vring, a shunt rail fed by 120 cascoded units
       of 25 nA, and each delay is C·VGS(I)/I. The Schmitt output is level-shifted to vdd.
     - ``make ring-alone`` (doc/runs/ring_alone.txt): from 3.0 to 5.0 V the period moves −0.45%
       at typical, −0.61% at slow and −0.53% at fast, with vring at 2.53, 2.75 and 2.31 V.
       ``make ring-vring`` (doc/runs/ring_vring.txt) forces vring from 2.1 to 2.7 V at 3.3 V.
       The period stays within 0.5% of its least value from 2.4 to 2.6 V at typical, 2.5 to
       2.7 V at slow and 2.3 to 2.4 V at fast, and the free-running vring (2.53, 2.75 and
       2.31 V) lies in or at the edge of that window at each corner.
       freq_supply is met at every corner, see the README.
   * - R2
     - The second-order condition asks for R0 > R1, which leaves 1000 ppm/°C or more.
     - high
     - M and dR tuned together over both signs. R1 > R0 by three segments, as the first-order
       null needs. The conflict is stated in doc/reference.rst.
     - ``make ref-sign`` (doc/runs/ref_sign.txt) at typical: −3 to −1 segments give 1770 to
       1379 ppm/°C, zero gives 1134, +3 gives 165 and +4 gives 701.
   * - R3
     - With R1 > R0 the loop crosses again at a higher current, and a kick or a fast ramp past
       it latches the core high.
     - high
     - The start-up pushes current into vg through one long PMOS and lets go once vg reaches
       its working level, so the core does not overshoot, and it is non-latching.
       I·dR stays under dVBE/3 at typical from 27 to 125 °C and at fast where measured, but not at −40 °C
       (0.313 at typical and 0.386 at slow).
     - ``make ref-broken`` (doc/runs/ref_broken.txt): one stable crossing near 1 µA and the
       unstable one at 8.1 to 32 µA. ``make ref-loop`` (doc/runs/ref_loop.txt) gives I·dR/dVBE.
       ref_startup at fast, 5.0 V, both temperature ends and both ramps, see the README.
       The whole circuit has a second stable state of 20 to 35 µA a branch at 5 V, found by the
       operating point at slow and fast. No start-up from zero reached it, and the benches that
       start from an operating point start at 3.0 V. The state itself is open
       (ref_upper_state in signoff/pending).
   * - R4
     - The resistor corner moves dR by ±14% and breaks ref_drift at slow and fast.
     - high
     - None within the specification, as planned. dR is centred for typical in this cut.
       The corners step owns the three recorded attempts.
     - ``make ref-segment`` (doc/runs/ref_segment.txt): 17, 18 and 19 µm segments give 377, 410
       and 633 ppm/°C at the worst corner. ref_drift is missed at typical and slow, and at fast
       the ref bench's cold sweep lands on the upper state (R3), so it is listed.
   * - R5
     - An uncascoded mirror gives 6 to 19 %/V, and the slow corner leaves little headroom.
     - high
     - Cascodes on MP0, MP1, MNC0 and MNC1 with low-voltage bias, 8 µm PMOS cascodes.
     - ref_line is met at typical and fast. At slow the supply sweep at −40 °C lands on the
       upper state (R3), so it is listed. The headroom operating point at slow, 3.0 V, with
       VDS − VDsat for every device, belongs to the corners step and is not run yet.
   * - R6
     - The mismatch budget left out the PMOS mirror and the pnp.
     - high
     - Budget of about 75 ppm/°C per σ with 1600 µm² devices. This cut uses 400 to 820 µm²
       for start-up speed (S2), which puts the budget at risk.
     - Belongs to the mismatch step. ref_drift_mismatch runs its 30 samples in the sign-off run.
       The single-source runs are not run yet.
   * - R7
     - A search that assumes f ∝ iout picks a code several percent off.
     - high
     - The search works on measured frequency in log f against log iout, interpolates, then
       brackets 250 kHz with adjacent codes, and fails beyond code 0 or 63.
     - tests/test_trim.py: power laws 0.8 and 1.2 started at −25% and +30% expect the nearest
       code, a target beyond code 63 or 0 must fail. One case is a listed miss, see below.
       The clock bench prints code 31 at typical, 45 at slow and 21 at fast.
   * - R8
     - trim_range sat exactly on its limit.
     - medium
     - 25 nA unit cell, base of 48 units, legs of 1 to 32 units.
     - ``make trim-corners``: 38.75% at every corner.
   * - R9
     - The dR fault was aimed at model_agreement, which cannot see it.
     - medium
     - The fault fails ref_drift and comes with the model.
     - Not built yet. It stands in signoff/pending with the model.
   * - R10
     - M0 cannot be a single device inside the kit's 20 µm bin.
     - low
     - M0 and M1 are stacks of three 20 µm devices, each its own instance, with M retuned on the
       stack.
     - spice/tempo_ref.spice and the ref bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - S1
     - Both start-up benches compared the end of the record only with itself, so a reference
       resting at zero or on its upper state, or a steady clock at the wrong frequency, passed.
     - high
     - refstart gives the whole 120 µs tail as its settling time unless the final reference
       current lies within 20% of 1 µA (iout within 20% of 2 µA). The startup bench prints the
       whole 150 µs record unless clk has at least nine rising edges, still runs at the end,
       ends with eight periods within 5% of the final one, and its final period lies within 10%
       of 4 µs.
     - The start-up fault of tests/faults/ (sense gate on vdd) rests at zero and now fails
       ref_startup with 120 µs. tests/test_measure.py feeds a wrong, stopped and missing clock
       to the start-up measure.
   * - S2
     - 1600 µm² mirror devices with the trim and rail gates on vbp, times the loop's error gain,
       need 130 to 230 µs to settle.
     - high
     - A replica branch (MP2, MND, MNS1) makes vbp and vbc outside the loop, and MP0, MP1, M0 and
       M1 were cut to 400 to 820 µm². The start-up pushes current into vg and lets go near the
       working point. The mismatch budget moves to the mismatch step (R6).
     - ref_startup and startup at every corner and both temperature ends, see the README.

Listed misses
-------------

- The R7 search test with f ∝ iout^0.8 started at −25% needs 1.43 times the code-32 current,
  beyond the 1.39 times of code 63. The search fails with its beyond-code-63 message, as the
  specification asks, so the case that expects the nearest code is kept as an expected failure.
