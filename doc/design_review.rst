Design review
=============

The plan was reviewed against the requirements before design work started, and again in a second
reading of the plan and the specification. Each finding below keeps its ID. The second reading's
cases are S1 and S2. A third review ran scratch copies of the landed cells and found V1 to V8, and a fourth review of
the cells, benches and records found W1 to W7. The plan of the 1.8 V clock output and the
production trim search had a review of its own, P1 and P2, and a fifth review found X1 to X8.
Every result names its run, and every figure comes from the schematic unless it says extracted.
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
     - The stages and the Schmitt stage run from vring, a shunt rail fed by a copy of 1.25 times
       the ring's own current (XCOPY) and sixteen 25 nA units from vbp (XFEED), and each delay is
       C·VGS(I)/I. The Schmitt output is level-shifted to vdd.
     - ``make ring-alone`` (doc/runs/ring_alone.txt, code 32): from 3.0 to 5.0 V the period moves
       −0.07% at typical, −0.08% at slow and −0.82% at fast, with vring at 2.54, 2.68 and 2.38 V at
       3.3 V. ``make ring-vring`` (doc/runs/ring_vring.txt) forces vring from 2.1 to 2.7 V at
       3.3 V. The period stays within 0.5% of its least value from 2.5 to 2.6 V at typical, 2.5 to
       2.7 V at slow and 2.4 to 2.6 V at fast, and the free-running vring lies in or at the edge of
       that window at each corner. freq_supply is met at every corner, see the README.
   * - R2
     - The second-order condition asks for R0 > R1, which leaves 1000 ppm/°C or more.
     - high
     - M and dR tuned together over both signs, which gave R1 > R0 as the first-order null needs.
       The kept dR is head-rich (V3): R1 of 200 short segments against R0 of 16 long ones. The
       conflict is stated in doc/reference.rst.
     - ``make ref-sign`` (doc/runs/ref_sign.txt, on the earlier dR of plain segments) at typical:
       −3 to −1 segments give 1770 to 1379 ppm/°C, zero gives 1134, +3 gives 165 and +4 gives 701.
   * - R3
     - With R1 > R0 the loop crosses again at a higher current, and a kick or a fast ramp past
       it latches the core high.
     - high
     - The start-up pushes current into vg through two L=12 PMOS in series (MKGA, MKGB) and lets
       go once MPS finds current in the p side, so it is non-latching. With the head-rich dR of V3,
       I·dR/dVBE is 0.019 to 0.130 over the corners and the temperature range.
     - ``make ref-broken`` (doc/runs/ref_broken.txt): one crossing in every sweep, stable, at the
       working point near 1 µA, and none above it up to vg at the supply. ``make ref-loop``
       (doc/runs/ref_loop.txt) gives I·dR/dVBE. ref_startup at every corner, both temperature
       ends and both ramps, see the README. The second stable state at 5 V that this row left
       open was removed under V1.
   * - R4
     - The resistor corner moves dR by ±14% and breaks ref_drift at slow and fast.
     - high
     - None within the specification, as planned. dR is centred for typical in this cut.
       The corners step owns the three recorded attempts.
     - ``make ref-segment`` (doc/runs/ref_segment.txt): 17, 18 and 19 µm segments give 377, 410
       and 633 ppm/°C at the worst corner. The head-rich dR of V3 closed ref_drift at every
       corner.
   * - R5
     - An uncascoded mirror gives 6 to 19 %/V, and the slow corner leaves little headroom.
     - high
     - Cascodes on MP0, MP1, MNC0 and MNC1 with low-voltage bias, 8 µm PMOS cascodes.
     - ref_line is met at every corner, see the README. The headroom run is V6.
   * - R6
     - The mismatch budget left out the PMOS mirror and the pnp.
     - high
     - Budget of about 75 ppm/°C per σ with 1600 µm² devices. This cut uses 400 to 820 µm²
       for start-up speed (S2), which puts the budget at risk.
     - ref_drift_mismatch runs its 30 samples in the sign-off run. The single-source runs and
       the area attempts are V5.
   * - R7
     - A search that assumes f ∝ iout picks a code several percent off.
     - high
     - The search works on measured frequency in log f against log iout, interpolates, then
       brackets 250 kHz with adjacent codes, and fails beyond code 0 or 63.
     - tests/test_trim.py: power laws 0.8 and 1.2 started at −25% and +30% expect the nearest
       code, a target beyond code 63 or 0 must fail. One case is a listed miss, see below.
       The clock bench prints code 31 at typical, 56 at slow and 16 at fast.
   * - R8
     - trim_range sat exactly on its limit.
     - medium
     - 25 nA unit cell, base of 48 units, legs of 1 to 32 units.
     - ``make trim-corners``: 38.75% at every corner.
   * - R9
     - The dR fault was aimed at model_agreement, which cannot see it.
     - medium
     - The fault fails ref_drift and comes with the model. A second entry of the same patch fails
       model_freq_temperature, the model's worst deviation over its 1 °C sweep.
     - Fault entries dr_swap_drift and dr_swap_model (tests/faults/dr_swap.patch). With the patch,
       ``signoff sim`` on a patched copy read ref_drift at 1861 to 1980 ppm/°C and
       model_freq_temperature at −8.3% (tt), 7.9% (slow) and 14.2% (fast), while model_agreement
       stayed within 0.19%.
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

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - V1
     - At 5 V the core and the whole circuit had a second stable state of 20 to 35 µA a branch,
       which the operating point found at fast and at slow, −40 °C. The benches worked round it
       by starting at 3.0 V, so ref_line at slow and ref_drift at fast went unmeasured.
     - high
     - The head-rich dR of V3 puts about 75 kΩ in series with each branch, and the loop no
       longer crosses above its working point. The benches start at the run's own supply, the
       ref and core benches fail when any point lies above 2 µA, and the design runs raise an
       error on such a landing.
     - ``make ref-broken`` (doc/runs/ref_broken.txt): 48 sweeps of the loop cut at vg with the
       start-up held off (tt, slow, fast, ss with low passives, ff with high and with nominal
       passives, 3.0 and 5.0 V, −40 and 125 °C, both directions), one crossing above 20 nA each,
       stable, at the working point.
       ``make ref-loop`` (doc/runs/ref_loop.txt): plain operating points of the cell at 3.0 and
       5.0 V and of the whole circuit at 5.0 V, and operating points held on the old upper state
       and on the zero state, all on the working state. ref_upper_state left signoff/pending.
   * - V2
     - A 3.0 to 5.0 V step in 100 ns coupled through CKA into kick, fired the start-up again and
       ran clk 144 to 182% fast for about 30 µs.
     - high
     - CKA removed. The kick is held high on a ramp by a keeper, and the start-up senses the
       p side through MPS and MSD so that it releases on the core's real current.
     - Row supply_step of the project's configuration (benches/supplystep.py): both directions,
       period within 5% of its settled value from 10 µs after each step, every corner, see the
       README. The same row read 13.7% at tt on the old cell (a scratch copy). A dip to 2.0 V is
       described in doc/failures.rst.
   * - V3
     - ref_drift missed 150 ppm/°C at typical (164) and more at slow and fast, where the
       resistor corner moves dR.
     - high
     - R1 of 200 short segments (mostly head, no TC) against R0 of 16 long ones (mostly body),
       so dR has a TC near −5000 ppm/K. Third recorded attempt, after the sign sweep and the
       segment length.
     - ``make ref-heads`` (doc/runs/ref_heads.txt), ``make ref-budget`` (doc/runs/ref_budget.txt)
       and the analysis in doc/reference.rst. ref_drift is met at every corner, see the README.
   * - V4
     - freq_temperature read +6.8% at slow, −40 °C and +5.7% at fast, 125 °C.
     - high
     - The reference tilt of V3 was the larger share. The ring's own share was measured with the
       reference current held, and four input-size variants were run. The drawn ring was kept.
     - ``make ring-held`` (doc/runs/ring_held.txt), first on the old reference and again on the
       present cells at the trimmed codes (23, 39 and 10). The ring's own share is now
       +1.80/−3.22% at slow and −1.11/+1.81% at fast (−40/125 °C), the reference's +0.65/−0.47%
       and +0.21/+0.51%.
       freq_temperature at every corner, see the README, and at the range crossings
       (doc/runs/crossings.txt).
   * - V5
     - The 30 tt mismatch samples spanned 163 to 678 ppm/°C with 9 above 300, and a 1 mV offset
       on M1 moved the drift by about 100 ppm/°C.
     - high
     - Single-source runs found the PMOS mirror dominant (231 ppm/°C of tilt for each σ). Arrays
       of four and nine times the mirror area met the 30-sample row but missed ref_startup in scratch
       refstart runs, which were not recorded, so the small devices stay and the row stays open
       in signoff/pending.
     - ``make ref-single`` (doc/runs/ref_single.txt), ``make ref-area`` (doc/runs/ref_area.txt)
       and ``make ref-mismatch`` (doc/runs/ref_mismatch.txt, 200 tt samples of the drawn core).
       The start-up was rechecked at every corner for the kept sizes (ref_startup, see the
       README).
   * - V6
     - The headroom operating point at slow, 3.0 V, −40 °C had not been run.
     - medium
     - Recorded. Four devices sit below the architecture's 50 mV, listed in doc/failures.rst and
       signoff/pending.
     - ``make headroom`` (doc/runs/headroom.txt). ref_line is measured and met at every corner.
   * - V7
     - A whole-circuit transient took 26 s against 10 s, and each ref mismatch sample about 4
       CPU-minutes.
     - medium
     - Parallel trim, feed and starving units are single kit instances with m=N mult=N (never on
       the project's own subcircuits, and not in tempo_ref, which LVS compares). The ref bench
       holds tempo_ref with its next stage's gates as load (benches/refload.sp).
     - ``make ring-alone`` before and after the change gave equal figures to the last digit at
       the three corners (commit 9c4fdc4). The trimmed clock run at tt went from 74 to 13 s, one
       transient from 33 to 4.1 s, and one ref sample to about 13 s. With the head-rich dR and
       the extracted core the 67 µs trim run takes 10.1 s of CPU on an idle machine and 11 to
       12 s inside CI, so the 10 s target is listed in signoff/pending. CI took 11.6 minutes.
   * - V8
     - tempo_schmitt claimed trip points near 58% and 41% of vring and a trigger edge of a few ns.
     - low
     - Comments now give the measured trip points and edges.
     - ``make schmitt-trip`` (doc/runs/schmitt_trip.txt, present cells): 65.7% and 32.8% at
       typical, 64 to 69% and 33 to 34% over the corners, edges of 42 to 63 ns.

Fourth review
-------------

A review of the landed cells, benches and records found W1 to W7. Extracted means tempo_ref
extracted from its layout with the other cells on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - W1
     - ref_drift_mismatch missed: 30 tt samples of the drawn core from 18.1 to 502.3 ppm/°C with
       6 above 300. The arrays that met it missed ref_startup.
     - high
     - None kept. The budget and the loop's time constant were measured first. Three attempts
       raised the mirror's overdrive at equal area (W/L 1/4): the mirror's share fell from 231 to
       99 to 107 ppm/°C per σ, but the nominal drift rose to 65 to 73 ppm/°C at tt and 2 to 4 of
       the 30 samples stayed above 300. The cell keeps MP0 and MP1 at W=20 L=20, and the row
       stays in signoff/pending with the three records.
     - ``make ref-single`` (doc/runs/ref_single.txt): 231, 61, 37, 28 and 13 ppm/°C per σ for the
       mirror, NMOS pair, pnp, heads and bodies. ``make ref-settle`` (doc/runs/ref_settle.txt):
       7.3 to 8.5 µs over the corners, dominant pole on vg. ``make ref-drive``
       (doc/runs/ref_drive.txt): attempts b1 to b3. The analysis is in doc/reference.rst
       (Start-up, Matching). The CI run of commit c5565af reads 12.7 to 392.3 ppm/°C over the 30
       samples of the drawn core, 5 above 300.
   * - W2
     - The 199 links of R1 and the 15 of R0 are in no simulation, and a review run with 10 Ω a link
       put ref_drift at 144.9 ppm/°C at slow.
     - high
     - The terminals at the column ends are 1.2 µm wide and meet their track through three
       via1s. ``make ref-links`` takes every link's metal squares, contacts and vias from the
       layout script, gives them the rescap file's values at the run's corner and the metals'
       TC1, adds them to the extracted netlist and runs the core bench. signoff's resistance
       extraction fails on this cell, which is listed as a tool row in signoff/pending.
     - doc/runs/ref_links.txt: with wide terminals and three via1s at each column end, R1's
       links total about 410 Ω and R0's about 130 Ω at typical (730 and 260 Ω with one via1).
       ref_drift with the links reads 18.9, 88.6 and 28.2 ppm/°C at tt, slow and fast, against
       12.4, 67.0 and 31.3 without them, so the row holds at every corner.
   * - W3
     - At slow, 3.3 V, 27 °C code 63 gave only 256.5 kHz, because the fixed rail feed let vring
       droop above code 40, so a slow part could not be trimmed.
     - high
     - Most of the rail feed copies 1.25 times the ring current, so it follows the code, and the
       LSB grew to 4/3 of a unit (48 to 132 units). Rows trim_reach_low and trim_reach_high
       hold codes 0 and 63 at 210 kHz or less and 295 kHz or more, 3.3 V and 27 °C, every corner.
     - ``make trim-reach`` (doc/runs/trim_reach.txt): code 0 at 140 to 204 kHz and code 63 at 306
       to 441 kHz. ``make model-sweeps`` (doc/runs/model_trim.csv): monotonic, steps of 0.70 to
       2.25%. ``make model-spread``: no part that no code trims within ±2% in 45 tt, 20 slow and
       20 fast samples (doc/runs/model_spread*.txt, fewer samples than the target's default, as
       the records say).
   * - W4
     - No AC analysis showed the reference loop's stability, and supply_step read 4.95% at slow
       with the extracted core against 0.98% on the schematic.
     - high
     - benches/loopgain.py cuts the loop at vg (Tian's method), with rows ref_loop_phase_margin
       (at least 45°) and ref_loop_gain_margin (at least 10 dB). The supply step was traced to
       wiring capacitance from vbpc to nets that hold still, and the spines were reordered.
     - Loop gain at the three corners, 104.7 to 109.5° and 19.7 to 23.5 dB (doc/reference.rst,
       Loop gain), and 104.1 to 110.6° and 20.1 to 23.6 dB at the crossings (``make
       crossings``). ``make step-caps`` (doc/runs/step_caps.txt) finds the cause. supply_step
       with the merged cells and the new layout reads 2.87% at slow and 2.11% at tt (``signoff
       sim``, see doc/failures.rst), and 1.78 to 2.56% at the crossings.
   * - W5
     - The reference note had two Start-up and Matching sections and figures that no record
       held, the design review described an older dR and start-up, and the start-up time of the
       larger arrays was given three ways.
     - medium
     - Duplicates removed, R2 and R3 rewritten for the kept dR and start-up, the MKS comment
       gives 9.5 times MSD's W/L, and figures that no record holds were removed.
     - doc/reference.rst, this table, doc/failures.rst and spice/tempo_ref.spice.
   * - W6
     - signoff/pending left out trim reach, loop stability, the model spread's outlier, the parts
       not built, signoff's netlist label and the resistor links, and stated the CPU target
       against the wrong run.
     - medium
     - Rows added for each open item, tool rows for the label and the resistance extraction, and
       the CPU row restated against a whole-circuit transient of 150 µs.
     - signoff/pending, printed by CI.
   * - W7
     - MPNC, MNSC2, the ring's rail-feed cascode and MPN sat below the architecture's 50 mV at
       slow, 3.0 V, −40 °C.
     - medium
     - MPNC and MNSC2 removed, so MPN drives vnc and MNS2 drives vbc directly at L=20. The ring's
       feed is no longer cascoded.
     - ``make headroom`` (doc/runs/headroom.txt): at each corner's trimmed code every conducting
       device has 109 mV or more (MPUC0 at fast, MPN 112 mV at slow), and the rail feed 148 mV at
       slow. At code 63 the feed's copy XCOPY keeps 51 mV at slow (X5).

Production trim and the 1.8 V clock
-----------------------------------

The plan for the 1.8 V clock output and the production trim search was reviewed in the same way
before it was built, and found P1 and P2. Run E is the CI run of commit 835855a, with tempo_ref
extracted from its layout and the other cells on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - P1
     - Nobody owns the trim pins while vccd is absent, ramping or in reset. Without vccd both
       pull-downs of each up-shifter are off, the latches settle by mismatch, and the clock can
       run anywhere from code 0 to code 63. Fuses on the same pins would fight the search.
     - high
     - tempo_trimup holds a six-bit 2:1 selection in the vdd domain that passes the fuse code
       unless ten selects the search's code. ten's up-shifter has a pull-down on its true output
       gated by its own complement and a weaker pull-up, so it comes up at 0 without vccd and
       draws no static current.
     - The fuse rows of the domains bench on jolt_tempo_search at every corner, run E: no trim
       pin leaves the fuse code's rail with vccd at 0 V while vdd ramps up, while vccd ramps
       under a running clock, or with rst_n held through two start pulses. The clock moves by
       at most 0.03% between those states, and the vccd supply carries at most 0.06 nA while it
       sits at 0 V. The trimup rows at every corner, run E: no pin off its rail after codes 0,
       63 and 0 are written, at most 2.0 nA static (fast), and power-up on the fuse code after
       10 µs and 1 ms ramps. ``make crossings-trimup`` (doc/runs/crossings_trimup.txt) at ss,
       −40 °C, 5.0 V with vccd at 1.62 V: the same three checks pass, 0.26 nA static.
   * - P2
     - A 16-period window cannot choose between neighbours above code 40, where a step is less
       than four counts, so the search can keep a code other than the project's trim search.
     - medium
     - The code found and its upper neighbour are counted over 64 periods each (0.04% a count)
       and the nearer is kept. A search takes about 0.95 ms.
     - production_trim at every corner, run E: the search ends on the project's own code at
       every corner (23, 39 and 10), at 248.57, 250.45 and 247.93 kHz. The logic bench, run E:
       183 cases over the three corners' fits, no failure and no listed miss. The model's steps
       are 0.70% or more, so that bench shows no tie as close as P2's transistor case, which
       only the production-trim run covers.

Fifth review
------------

A review of commit 6d2e26a found X1 to X7, and the attempts on ref_drift_mismatch are X8.
Extracted means tempo_ref extracted from its layout with the other cells on the schematic. Every
record named here gives, at its head, the commit, the netlist or GDS hash and the trim codes it
ran on.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result
   * - X1
     - The pending row netlist_label blamed signoff for a label that follows from the run, which
       reads "met on the schematic" whenever a cell of the run is still a schematic.
     - low
     - The row is gone. The README and the datasheet keep their own label of which cells were
       extracted.
     - signoff/pending.
   * - X2
     - ref_drift_mismatch was quoted from the extracted run alone, although the specification
       names a schematic DC sweep.
     - low
     - The pending row and the README quote the schematic run beside the extracted one.
     - signoff/pending, README (Open items).
   * - X3
     - The model read the reference at code 32, which is 90.67 units under the 4/3-unit LSB, so its
       reference current and the hold current of its ring runs were 13% high at tt.
     - medium
     - The model reads the reference at code 24 (80 units), as the ref bench does, and its mirror
       ratio is 2 there. The logic bench's parameter files and the model's records were made
       again.
     - ``make model-agreement``: model_agreement worst 0.211% at code 32
       (doc/runs/model_agreement_code32.txt) and −0.106% at code 24
       (doc/runs/model_agreement.txt), over the three corners and both temperature ends.
   * - X4
     - freq_supply's record trimmed fast to code 10 where the CI run trimmed it to code 11, a
       near-tie (−0.85% against +0.84%) that any small difference tips. Records did not name the
       commit or netlist they ran on.
     - low
     - The datasheet's text names the code of each figure and says that the fast corner's choice
       is a tie. Every design run writes the commit, the tempo_ref netlist or GDS hash and the
       trim codes at the head of its record.
     - doc/datasheet.rst, tempo.records.provenance.
   * - X5
     - Headroom was shown at code 32 only, while slow parts with mismatch trim to the top codes,
       where the rail-feed copy carries up to 1.45 times its code-32 current. R1's text, the
       reference note and the core bench's load were out of date.
     - medium
     - ``make headroom`` now runs each corner's trimmed code (tt 23, slow 39, fast 10) and codes 0
       and 63 at tt, slow and fast. No device is below 50 mV. XCOPY has the least, 51 mV at slow,
       code 63, nominal, so no fix was made, and no mismatch run at the top codes was made. The
       core bench's load now holds the trim's 76 other vbp gates (49 units and the 27 members of
       its thirds), and the texts were corrected.
     - ``make headroom`` (doc/runs/headroom.txt), ``make ring-alone`` and ``make ring-vring``
       (doc/runs/ring_alone.txt, doc/runs/ring_vring.txt) on the present cells, with the ring's
       edges taken from its waveform (see the design failures).
   * - X6
     - The stability of the local loops at vnc and vbc rested on runs that were not kept.
     - low
     - None needed. Each is cut at one node as the loopgain bench cuts vg, with every gate on it
       moved except those of its own diode. Neither loop reaches a return ratio of 1 at any
       corner.
     - ``make ref-local-loops`` (doc/runs/ref_local_loops.txt), schematic and extracted at tt,
       slow and fast: the largest return ratio is −26.8 dB at vnc (extracted, slow) and −36.3 dB
       at vbc (extracted, slow). The vg loop reads 104.7 to 109.8° and 18.5 to 23.5 dB in the same
       runs.
   * - X7
     - Supply events wider than supply_step's case move the period beyond 5% from 2 µs after the
       event at every corner, worst +9.30% after a 5.0 to 3.0 V step in 10 ns at slow, −40 °C,
       which settles within 5% only 10.5 µs after the edge. iout is 12 to 18% off 2 µs after every
       10 ns step. Dips to 2.7 and 2.5 V recover at once.
     - medium
     - None yet, and the margin is listed in signoff/pending. Probes place the cause in the
       reference loop's slow mode, kicked by the drawn wiring capacitance on vbpc and vg: without
       that capacitance the worst events read −2.07, +3.43 and +1.81%, and with the ring's bias
       held every event stays within about 1%. Holding the rail feed changes nothing. Added
       capacitors on vbpc and vg leave the 5.0 to 3.0 V case at 5.8 to 7.5%, and a vbp filter slow
       enough to meet every event breaks the startup row. The fix is in tempo_ref's layout or a
       faster loop.
     - ``make supply-events`` (doc/runs/supply_events.txt) at tt, slow and fast, each at its
       trimmed code.
   * - X8
     - ref_drift_mismatch is missed.
     - high
     - None kept. Four recorded attempts, each drawn and extracted: c1, the area arrays a1 and a2
       with today's start-up; c2, a pull on vbp in the start-up; c3, c2 with six times the
       mirror's area and dR re-nulled; c4, b2 with twice its mirror and dR re-nulled. Only c1
       meets the row on both netlists, and it misses ref_startup by a factor of two. A start-up
       cannot land the core within the 3% that the larger mirrors' time constant asks for,
       because nothing but the loop's own balance knows vg to 10 mV. The cell keeps the sizes of
       11bc621 and the row stays in signoff/pending, with its out_of_reach entry asked for.
     - ``make ref-c1`` to ``make ref-c4`` (doc/runs/ref_attempt_c1.txt to ref_attempt_c4.txt),
       worst of 30 tt samples on the schematic and the extracted copy, and ref_startup's worst:
       a1 284.5 and 277.6 ppm/°C, 109.1 µs; a2 225.6 and 263.7, not settled within 120 µs; c2
       852.5 and 553.9, 44.1 µs; c3 336.9 and 367.6, 108.2 µs; c4 300.7 and 309.4, 75.4 µs, with
       ref_line at 0.90 %/V. The budget and the analysis are in doc/reference.rst (Matching).

Range crossings
---------------

``make crossings`` (doc/runs/crossings.txt) runs every bench once, outside CI, at the crossings
that the ranges allow and the sign-off corners leave out: ss with high passives at 5.0 V and
−40 °C, ff with low passives at 3.0 V and 125 °C, ss with low passives at 3.0 V and −40 °C, and
ff with high passives at 5.0 V and 125 °C. tempo_ref is extracted from its layout there, the
other cells are schematic, and the record was made on the cells and layout of commit 32847a2.
Every block works at every crossing, and every row holds except one:

- ref_drift reads 162.2 ppm/°C with ff devices and high passives, where the transistor and the
  resistor corner add their tilts (doc/reference.rst, drift by cause). It is listed in
  signoff/pending.
- supply_step reads 1.39 to 2.73% at the crossings, the loop's phase margin 104.2 to 110.6° and
  its gain margin 20.1 to 23.6 dB, and the trim reaches 210 and 295 kHz at each of them.
- clock_typical and the stretch rows are also printed at the crossings, where they do not apply,
  because the specification sets them at the typical corner only.

Listed misses
-------------

- None. The R7 search test with f ∝ iout^0.8 started at −25% was an expected failure while code
  63 gave 1.39 times the code-32 current. With the trim of W3 code 63 gives 1.46 times, and the
  case passes.
