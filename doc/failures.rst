Design failures
===============

Each entry is a failure met while building the design, with its symptom,
its cause and the fix that went in. The figures come from scratch runs of earlier cuts, which
were not kept, except where a run is named.

Reference core
--------------

Impact ionisation in short PMOS cascodes
   Symptom: at ff, 5.0 V, the core's line regulation read 74 %/V in the ref bench.
   Cause: the 2 µm pfet_g5v0d10v5 bin shows a bulk current of up to 25% of the drain current
   when the cascode takes most of the supply step. The loop amplifies that extra branch current.
   Fix: the core cascodes MPC0 and MPC1 (and the replica and bias cascodes) are 8 µm long.

Uncascoded mirror
   Symptom: 13 %/V line regulation at typical with a plain PMOS mirror.
   Cause: the 5 V PMOS has an Early voltage of some tens of volts at any length, and the loop
   multiplies the branch-ratio error by 5 to 9.
   Fix: cascodes on MP0, MP1 and on the NMOS side (MNC0, MNC1), with their bias made from the
   core current.

No headroom for the NMOS cascode bias
   Symptom: the slow corner at 3.0 V left the NMOS cascodes in triode.
   Cause: the first vnc generator stacked a pnp under its diodes and set vnc too high.
   Fix: vnc comes from a diode and two long devices (MNB0 to MNB2) fed from the core, without a pnp.

Latching start-up released on the kick current
   Symptom: the reference started, then decayed back to zero once the start-up branch let go.
   Cause: the first start-up sensed its own kick current instead of the branch current, and a
   latch that turns off for good leaves the zero state as a valid DC solution.
   Fix: MKS senses the branch current through vg, and the start-up is non-latching, so the kick
   returns whenever the branch current falls away.

Kick overshoot past the upper crossing
   Symptom: at ss, −40 °C and 5.0 V the reference settled at about 34 µA on a fast ramp.
   Cause: a full-rail kick through one short device pushed the loop past its upper crossing.
   Fix: the kick into vbpc became a stack of sixteen W=0.42 L=20 devices. That kick was later
   replaced, see the next entry.

Slow start at 3.0 V
   Symptom: ref_startup read 63 µs at slow, −40 °C, with a 10 µs ramp, and 59 µs at 125 °C.
   Cause: at 3.0 V the stacked kick on vbpc passed only tens of nanoamperes through MP0, and MP1
   charged the large gate of M0 and M1 at that rate. Once the core ran, the release was late,
   because the 100 µm² capacitor on kickb delayed kick2, and the core overshot by half and decayed
   slowly.
   Fix: one W=0.42 L=20 PMOS (MKG) now pushes current into vg while kick is high, the vbpc kick
   was removed, and the kickb capacitor is 25 µm². In scratch runs of the refstart deck, the worst
   settling of eight conditions fell from 62.5 to 40.3 µs and the overshoot went away.

Matching area too slow to start
   Symptom: 1600 µm² mirror and pair devices settled well past ref_startup's 50 µs after a 10 µs
   ramp (scratch refstart runs, not recorded).
   Cause: the gate capacitance of the mirror, multiplied by the loop's error gain, sets the
   settling time constant. Trim and rail-feed gates on vbp added to it.
   Fix: a replica branch (MP2, MND, MNS1) makes vbp and vbc outside the loop, and the core devices
   were cut to 400 µm² (MP0, MP1) and 3 × 8.3/20 and 3 × 13.64/20 (M0, M1). This departs from the
   1600 µm² of the mismatch budget, so ref_drift_mismatch carries the risk until the mismatch run.

Operating point on the upper state
   Symptom: at slow, 27 °C, 5.0 V the clock bench ran at 781 kHz with 73 µA of supply current,
   and the tempco bench read +177% at fast, −40 °C, 5.0 V. The ref bench later printed 1436 %/V
   at slow and 206,897 ppm/°C at fast.
   Cause: at 5 V the core with one and four 18 µm segments had a second stable state of 20 to
   35 µA a branch, beyond its upper crossing, where M0 left saturation under its NMOS cascode.
   When Newton fails, ngspice's gmin stepping can land there, although no power-up from zero does.
   Fix: the benches first started at 3.0 V and stepped the supply. The head-rich dR of the corners
   step then put about 75 kΩ in series with each branch, and the loop cut at vg no longer crosses
   above its working point at any process, passives setting, supply or temperature end (``make
   ref-broken``). The benches now start at the run's own supply, and the ref bench fails instead
   of printing a figure when any point lies above 2 µA.

Zero state at ff and 125 °C
   Symptom: in a mismatch sample of the ref bench at ff, low passives, 3.0 V and 125 °C the
   reference rested at 0.6 nA, and a plain operating point with ff devices and nominal passives
   at 3.0 V and 125 °C did the same without mismatch.
   Cause: the kick pull-up had its gates on vbc. With the core off, vbc floats near the supply, so
   the pull-up passed less than the leakage of MKS at 125 °C, kick stayed low, MK1 never pulled
   vbc down, and the off state held itself.
   Fix: the pull-up is a keeper of sixteen W=0.42 L=20 devices with their gates on vss. The
   held-state runs of ``make ref-loop`` now return to the working state from the zero state at
   every process, passives setting, supply and temperature.

Supply step fired the start-up again
   Symptom: a 3.0 to 5.0 V step in 100 ns lifted the branch current to about 4 µA and ran clk up to
   twice as fast for some 30 µs (a scratch run at tt, −49% on the period).
   Cause: the 64 µm² MIM from vdd to kick (CKA) coupled the step into kick and fired the kick.
   Fix: CKA was removed, since the keeper holds kick high through a ramp by itself. The supply_step
   row of the project's configuration now judges both step directions at every corner.

Start-up released by its own injection
   Symptom: with the keeper and without CKA, refstart read 55.3 µs (tt), 79.6 µs (slow) and
   48.7 µs (fast) at 125 °C with a 10 µs ramp.
   Cause: MKS sensed vg, which MKG drives itself, so the kick let go before vbpc moved. The replica
   had not charged nrep, vbc sat near the supply, MP0 and MP1 were in triode, and the core stalled
   at 60 to 100 nA for about 20 µs.
   Fix: the start-up senses the p side through MPS (a tenth of MP0), the diode MSD and MKS. A sense
   node on nrep or on an L=20 diode released about 3 µs late and let the core overshoot to 2 to
   8 µA, so MSD is W=0.42 L=4. The injection is two W=0.42 L=12 devices in series and kickb has a
   single L=20 pull-up, which balances overshoot at −40 °C against an early release at 125 °C.

Supply step slowed by the wiring on vbpc
   Symptom: supply_step read 4.95% at slow with the extracted core, against 0.98% on the
   schematic core, close to its 5% limit.
   Cause: the extracted wiring ties vbpc to nets that stay put when vdd steps: vss (20.8 fF),
   vg (14.9 fF) and sense (12.1 fF), the last two through the neighbouring met3 spines. MP0 has
   to lift that capacitance with vbpc, so the mirror gate lags vdd and MP1 copies the extra
   charge into vg, which also takes the vbpc-vg coupling directly. vg moves by 72 mV instead of
   23 mV, and the loop pulls it back only at its unity-gain frequency of about 25 kHz, so 22 mV
   is left 10 µs after the step. In ``make step-caps`` (doc/runs/step_caps.txt, slow, code 56)
   the extracted core without the capacitors on vbpc reads 1.47%, and the schematic core with
   only those three capacitors added reads 4.05%.
   Fix: the spines are reordered. vbpc now runs next to the devices between vbp and vdd, which
   follow the supply, and vg runs at the outer edge between e0 and vss. vbpc loses its
   neighbours that hold still and about 20 µm of every track, and supply_step at slow went from
   4.95% to 3.10% with the extracted core (``signoff sim signoff/jolt_tempo.toml supplystep
   --corner slow`` on commit f0fb119's cells with the new layout). A scratch layout with vbpc
   between vdd and vbp but at the far end of the spines had read 4.05%. Shields were tried only
   as edits of an extracted netlist: with vbpc's remaining capacitance to vss and vg's to vdd and
   vbc moved to vdd and to vss, the row read 1.45%. A 100 fF capacitor from p1 to vss cancels the
   charge instead (0.64% with the earlier extracted core), but it gave 4.64% on the schematic core
   and would do the same once the wiring is fixed, so it was not added.

Supply dip to 2.0 V
   A dip from 3.3 to 2.0 V for 20 µs with 100 ns edges (a scratch run at tt, 27 °C, code 31, not
   kept) does not stop the reference. Its branch current falls to 0.30 µA within a microsecond
   and stays there, and the start-up does not fire (kick at 0.01 V or less). The clock keeps
   running with periods of 5.1 to 9.2 µs (+27% to +130%). When the supply returns, the start-up
   again stays off (kick peaks at 0.04 V) and the core recovers on its own loop time constant,
   0.81, 0.94 and 0.98 µA at 10, 20 and 30 µs. The period is back within 5% 20.5 µs after the
   supply returns and within 1% after about 37 µs. No change was made, because the specification
   sets no limit below 3.0 V.

Head-rich dR and mismatch
   Symptom: with the head-rich dR the 30 tt samples of ref_drift_mismatch on the drawn core spread
   from 18.1 to 502.3 ppm/°C in the CI run of commit 0f2802d, against 163 to 678 with the previous
   dR, and 200 tt samples spread from 10.4 to 863 (``make ref-mismatch``).
   Cause: I dR is now 2 to 13% of dVBE, so any offset in the loop moves the current by a larger
   share, and the PMOS mirror's ratio error gives 230 ppm/°C of tilt for each σ (``make
   ref-single``).
   Fix: none that keeps the start-up. Mirror and pair arrays of four times the area met the row in
   a recorded attempt (``make ref-area``) but slowed the reference start-up past ref_startup's
   50 µs in scratch refstart runs, which were not recorded. A mirror of four times the overdrive at the same area (``make ref-drive``) halved
   the mirror's share but left 2 to 4 of the 30 samples above 300. The row stays open.

Headroom at slow, 3.0 V, −40 °C
   Symptom: the running circuit showed VDS − VDsat below the architecture's 50 mV in the ring's
   rail-feed cascode (about −0.23 V), the vnc generator's cascode MPNC (−0.20 V), the vbc
   generator's cascode MNSC2 (−0.17 V) and MPN (+0.05 V) (``make headroom``).
   Cause: at this corner the pfet threshold is about 1.2 V and vnc sits near 2.7 V, so MPN and
   MPNC had 0.3 V between them, and MNSC2's gate on vnc left it no VDS under vbc at 1.23 V.
   vring sits at 2.67 V under the 3.0 V supply, which left 0.33 V for the feed device and its
   cascode.
   Fix: MPNC and MNSC2 were removed. MPN now drives vnc directly and MNS2 drives vbc directly,
   both at L=20, so their currents barely move with the supply, and vbc and vnc keep their levels.
   Every device of tempo_ref now has 112 mV or more (MPN) at this corner (``make headroom``,
   doc/runs/headroom.txt). signoff sim of the ref and refstart benches on the schematic reads
   ref_line 0.22 %/V and ref_startup 38.8 µs at slow, as before. The ring's feed is no longer
   cascoded (see Trim reach at the slow corner), and its two devices show +0.18 V.

Mirror overdrive moves the nominal drift
   Symptom: with MP0 and MP1 at W/L 1/4 (two W=10 L=20 units) the drift at tt rose from 11 to
   65 to 73 ppm/°C, and ref_line at tt read 0.53 %/V in the first attempt.
   Cause: the mirror's VDsat grew by about 0.2 V, which left MP0 and MP1 at the edge of
   saturation at slow, 3.0 V, −40 °C (−2 mV), and the loop multiplies any ratio error that moves
   with temperature. Four-unit cascodes gave 65 mV back but not the drift.
   Fix: none kept. The cell keeps MP0 and MP1 at W=20 L=20 (``make ref-drive``,
   doc/runs/ref_drive.txt, and the matching section of the reference design note).

Larger mirrors miss the start-up
   Symptom: the arrays that meet ref_drift_mismatch (c1) read 109.1 µs and more than 120 µs in
   ref_startup, c3 (six times the mirror) 108.2 µs and c4 (twice b2's mirror) 75.4 µs.
   Cause: the gates of the larger arrays sit on vbpc and vg inside the loop, so the time constant
   grows to 15 to 46 µs, and the start-up lands the core 10% below or up to several times above
   its working point.
   Fix: none kept (``make ref-c1`` to ``make ref-c4``, the matching section of the reference
   design note). The row stays in signoff/pending.

vbp pull shows the core's overshoot
   Symptom: a pull on vbp in the start-up (c2) cut the time to land but gave landing errors of up
   to 488% in refstart, and in a scratch run on the extracted core ref_startup at slow, −40 °C
   rose from 41.2 to 48.4 µs.
   Cause: vbp's slew on MNS1's 0.5 µA had hidden an overshoot of the core of +114 to +240 mV on vg
   at −40 °C, and the pull's detector node rose too slowly on the extracted core, so vbp
   undershot.
   Fix: none kept. The start-up stays as it was (``make ref-c2``).

Twice the mirror at W/L 1/4 loses line regulation
   Symptom: c4 read 0.90 %/V in ref_line against 0.5.
   Cause: at W/L 1/4 MP0 and MP1 work at the edge of saturation at slow, 3.0 V, −40 °C, as in b1 to
   b3, and twice the area does not give back the VDS.
   Fix: none kept (``make ref-c4``).

Wide supply events
   Symptom: 10 ns steps between 3.0 and 5.0 V leave the period up to 9.3% off from 2 µs after the
   edge (slow, 5.0 to 3.0 V, −40 °C), and iout 12 to 18% off at every corner.
   Cause: the reference loop's slow mode, kicked by the drawn core's wiring capacitance on vbpc and
   vg (``make supply-events``, with probes).
   Fix: open, listed in signoff/pending. A vbp filter slow enough to meet every event breaks the
   startup row.

Trim mirror
-----------

Compliance at ss, 5.0 V, −40 °C
   Symptom: the base leg gave a different current from the trim legs at the top of the output range.
   Cause: the base cascodes saw another drain voltage from the switched legs, and impact
   ionisation in the 2 µm cascodes raised iout by 0.3%.
   Fix: the base leg passes a switch held on, so every cascode sees the same drain voltage.

Transient fallback hides a failed operating point
   Symptom: a trim bench run without a valid operating point still printed a plausible range.
   Cause: ngspice falls back to a transient operating point and keeps going.
   Fix: the decks set optran 1 1 1 0 0 0 and quit with an error when the operating point fails.

Dead reference passes a ratio check
   Symptom: with the reference held at zero the trim bench printed a range near 39%.
   Cause: leakage currents keep the code ratios.
   Fix: the trim bench fails when code 32 gives less than 0.5 µA or the codes are out of order.

Trim reach at the slow corner
   Symptom: at slow, 3.3 V, 27 °C code 63 gave 256.5 kHz, and codes 56 to 63 added 2.4% in all at
   every corner (model trim table of ``make model-sweeps``), so a slow part whose ring ran a few
   percent slow could not be trimmed to within ±2% of 250 kHz.
   Cause: the rail feed was a fixed 3.0 µA. Above code 40 the ring drew more than that, vring
   drooped, and the added current went into the droop. Even with a stiff rail the frequency goes
   as iout to the power 0.76 to 0.8, and 48 to 111 units could not span both the process
   spread (slow runs 31% below fast at one code) and three sigma of mismatch.
   Fix: most of the rail feed copies 1.25 ibias from nbias, so it follows the code, and the LSB
   grew to 4/3 of a unit, so the codes span 48 to 132 units. A third of a unit is three units in
   series. The trimreach bench and the rows trim_reach_low and trim_reach_high hold codes 0 and
   63 to 210 and 295 kHz at every corner.

Supply step at slow after the trim change
   Symptom: with the code-following rail feed and the 4/3-unit LSB, supply_step read 5.43% at
   slow and 5.33% at tt with the extracted core, against 4.95% and 3.58% before, and 0.91% and
   0.87% on the schematic core.
   Cause: not isolated. The error comes from the core's vbpc wiring (see Supply step slowed by
   the wiring on vbpc), and the trim change moved the code and took 56 gates off vbp and 96
   off vbc. Adding 104 gate units from vbp to vdd in the ring made slow 6.35%, and 96 cascode
   gates on vbc brought tt only to 4.93%.
   Fix: the core's spines were reordered (see Supply step slowed by the wiring on vbpc). With
   the new trim, the core without its bias cascodes and the new layout, supply_step reads 2.87%
   at slow and 2.11% at tt (``signoff sim signoff/jolt_tempo.toml supplystep`` on the cells of
   commit dca413f).

ngspice control language
------------------------

Design runs and benches in different compatibility modes
   Symptom: one mismatch sample found 1.009 µA in a design run and rested at zero in the ref bench.
   Cause: signoff runs ngspice with ngbehavior=hsa for the kit, and the design runs did not, so
   the two took different paths to the operating point.
   Fix: tempo.spice writes the same setting into every design run's folder.

Nodesets do not hold a state
   Symptom: an operating point started from a .nodeset on the upper or the zero state found the
   same solution as a plain one, on a cell where those states exist.
   Cause: ngspice uses a nodeset for the first iterations only and then lets Newton move freely,
   so the search can leave the state's basin.
   Fix: the held-state runs hold the nodes with .ic, find the operating point with them held,
   and read the current 100 µs after release.

$ROOT in an included deck
   Symptom: ``make ring-vring`` stopped with "Cannot read environmental variable ROOT".
   Cause: the ring decks now include a shared setup deck, and the design runs expanded $ROOT only
   in the top deck, so ngspice looked for it in the environment.
   Fix: tempo.spice runs ngspice with ROOT set to the project's root.

A vector named i
   Symptom: a control block read a wrong current.
   Cause: a vector named i clashes with the current function i().
   Fix: vectors have whole names (iref, line, hot).

Vectors lost after a new analysis
   Symptom: a figure computed after the supply sweep read zero.
   Cause: let vectors belong to the plot in which they were made, and a later analysis opens a new
   plot.
   Fix: figures are copied into control variables with set before the next analysis.

Vectors lost between transients of one deck
   Symptom: the power-up checks of the trimup bench voided the run ("the measure ... found
   nothing").
   Cause: as above, the vectors of the first transient were gone once the next one ran.
   Fix: the counts are carried from one transient to the next in set variables.

A comparison read as a redirection
   Symptom: the trimup bench left a stray file in its folder and computed nothing.
   Cause: ``>`` inside a let expression is taken as output redirection, and max(a, b) is not a
   two-value maximum.
   Fix: comparisons use gt, and the maximum is written out with it.

Ring
----

Rail-feed devices written drain to vdd
   Symptom: the rail-feed units of the first ring netlist had vdd on the drain pin and the
   cascode node on the source pin.
   Cause: a slip in the typed-out netlist. The model is symmetric, so the simulation was not
   affected, but the netlist misread as drawn.
   Fix: spice/gen_ring.py now types out the ring, with the source on vdd.

Model
-----

Reference read at code 32
   Symptom: the model's reference current and the hold current of its ring block runs were 13%
   high at tt (iout at code 32 over two read 1.14 µA where the ref bench reads 1.01 µA).
   Cause: under the 4/3-unit LSB, code 32 is 90.67 units, not twice the 40 units of a reference
   branch.
   Fix: the model reads the reference at code 24 (80 units), as the ref bench does, and takes its
   mirror ratio as 2 there. model_agreement's worst moved from 0.211% to −0.106%
   (``make model-agreement``, doc/runs/model_agreement_code32.txt and model_agreement.txt).

Ring trip voltages from the DC point
   Symptom: in a scratch run, the ring block's DC operating point gave VGSn and VSGp that moved
   by only 8 mV from 1 to 3 µA, and held vring at 2.40 V.
   Cause: at the DC point every stage conducts through both input devices, and VGSn + VSGp at
   the starving current (about 3.2 V) is more than vring. The stages are then starved by the
   rail, not by their bias.
   Fix: the model fits the switching charge C·(VGSn + VSGp) to ring transients, against the
   mirror ratio and temperature.

Model fault stopped at slow
   Symptom: with R0 and R1 exchanged, the model bench stopped at slow with "250 kHz lies beyond
   code 63", and a bench that stops does not count as a caught fault.
   Cause: the exchanged core gives 0.66 µA at slow, too little for any code.
   Fix: the model bench compares the model and the circuit at the end code nearer to 250 kHz and
   prints trim_saturated = 1. The fault then reads 7.9% on model_freq_temperature at slow.

Model checks on another draw of the ring
   Symptom: the first checks of mismatch samples against the whole circuit were off by up to
   3.8% at −40 °C (sample 1), against 0.24% at the corners.
   Cause: ngspice draws mismatch in the order in which devices are expanded. The ring block's
   deck held the ring first, so its ring was another draw than the ring of the same seed in the
   whole circuit, where tempo_ref and tempo_trim come first.
   Fix: the ring runs of a checked sample hold unpowered copies of tempo_ref and tempo_trim
   ahead of the ring. The checks then agree within 0.22%.

Mismatch summary in place of samples
   Symptom: the first model spread record stopped with "0 of 200 samples gave a figure" after
   all 200 samples had run.
   Cause: ``signoff sim`` with samples prints one summary line for the run, not a line a sample.
   Fix: the record reads the figures that each sample's command printed in its command.log, and
   was written again from the same run with ``--read``.

Reference sweep short of its end
   Symptom: the first reference-current record for the datasheet stopped because its cold sweep
   in steps of 3.35 °C ended short of −40 °C.
   Cause: ngspice drops the last point of a DC sweep when the summed steps overshoot it by
   rounding.
   Fix: the record's sweeps stop half a step past their ends.

Strings in case statements
   Symptom: vvp printed "operand width mismatch" errors while reading the parameter file, and the
   model's bench ran its sweep when asked for the codes.
   Cause: Icarus 13 cannot compare string variables in a case statement.
   Fix: if and else if chains compare the strings.

1.8 V domain
------------

Test enable settled by mismatch
   Symptom: with vccd at 0 and vdd ramping, a copy of ten's up-shifter with equal pull-ups and
   no hold device came up high or mid-rail in 68 of 80 runs (20 seeds, −40 and 125 °C, 10 µs
   and 1 ms ramps), and the trimup bench read 6 pins off the fuse code at slow.
   Cause: both pull-downs of a cross-coupled shifter are off without vccd, so the latch settles
   by mismatch, as the review's P1 showed.
   Fix: the true output has a pull-down gated by its own complement and a weaker pull-up
   (L = 20 against 8), so the latch comes up at 0 with no static current. It came up at 0 in
   80 of 80 such runs, and trimup_powerup holds it at every corner.

Production trim
---------------

Unknown levels lost the start edge
   Symptom: in the first d_cosim run the search never started.
   Cause: an adc_bridge gives x while its input lies between in_low and in_high, so each edge of
   start and clk_in reached the synchroniser as x, and the edge detector saw no clean 0 to 1.
   Fix: the input bridges have one threshold, vccd/2.

Reference clock through a bridge
   Symptom: 50 µs of the production-trim deck took 73 s of CPU with ref_clk from an analog
   source, against 13 s for the same circuit without the logic.
   Cause: every edge that crosses a bridge is a breakpoint, and the solver restarts with a short
   step after each one, 20 million times a second at 10 MHz.
   Fix: ref_clk is made inside the d_cosim wrapper, because it reaches only the logic. The same
   50 µs then take 23 s.

Time reversal in the Icarus shim
   Symptom: the production-trim run stopped on "Error: time reversal (7.585e-05->7.584526491e-05)
   in Icarus Shim VPI!", once at each change of the code.
   Cause: d_cosim cuts the analog step short when the logic's output falls inside it, so the
   analog time falls back behind the logic's by part of a step. The shim prints that as an
   error although the run goes on.
   Fix: the benches excuse exactly these lines, fail on a reversal longer than the largest step
   (20 ns), print the largest as logic_lead_ns, and check the code on the pins against the
   logic's own report.

Code 63 judged on the short window
   Symptom: a target 0.1% above code 63's frequency ended the search on code 63 with no fault.
   Cause: the 16-period window read code 63 as fast, and code 63's upper neighbour wrapped to
   code 0.
   Fix: code 63 is judged on the 64-period window like code 0, and a count above 2560 there
   raises fault.

Unknown outputs counted on known values
   Symptom: the reset test counted all 59555 checks as unknown while every output printed 0.
   Cause: $isunknown misreads the concatenated outputs in this Icarus.
   Fix: the test reduces the outputs with ^ and compares the result with 1'bx.

Unconstrained asynchronous inputs
   Symptom: the flow's check_setup listed rst_n, start and clk_in without an input delay and two
   synchroniser endpoints as unconstrained.
   Cause: the constraints gave those inputs only a max delay and a hold false path.
   Fix: each also has an input delay of 0 against ref_clk.

Sign-off runs
-------------

Core bench loaded with three units too many
   Symptom: benches/refload.sp held 79 other gates on vbp, where the trim has 76 (49 units and
   the 27 members of its thirds).
   Cause: the load was written before the trim's LSB became 4/3 of a unit.
   Fix: the dump mirror has 76 units.

Time constants of the larger arrays not settled
   Symptom: the attempt run stopped with "the current has not settled by the end of the trace"
   for a1.
   Cause: the step run of ``make ref-settle`` lasts 80 µs, and a1's loop settles on 30 µs or more.
   Fix: the step run takes its length as a parameter, and the attempts run it for 400 µs.

dR re-nulled on the core branch
   Symptom: a scratch copy of c3 re-nulled on the core branch current read 55 ppm/°C at tt in the
   ref bench.
   Cause: the ref bench reads the current through the replica MP2, vbp and the trim mirror, whose
   ratio to MP0 moves with temperature when MP2 is drawn in another W bin than the mirror.
   Fix: the attempts level the two ends of the ref bench's own read-out, and c3 draws MP2 from the
   mirror's W=20 L=20 unit. The same scratch copy then read 12.5 ppm/°C at tt.

Records marked as made on a changed tree
   Symptom: records made one after another in the same snapshot of a commit said "with
   uncommitted changes" in their heads.
   Cause: the check counted the records and plots that the earlier runs had just written.
   Fix: the check leaves out doc/runs and the plots in doc/, and the records concerned were made
   again or read again from their runs (``--read``).

Crossings record failed on the trimup bench
   Symptom: ``make crossings`` marked the trimup bench as failed at all four crossings, although
   every trimup row was met.
   Cause: the shared signoff-sim recorder took only plain numbers as figures, and the trimup bench
   prints ranges such as vdd_level=5..5.
   Fix: a range counts as its two ends, and a figure that is no number still fails the run.

Ring rail record reads a clk edge before its window
   Symptom: in ``make ring-vring`` at slow, 2.4 V, the rail record reads 4.39 µs and 67% duty,
   where a waveform of the same run gives about 4.29 µs and 49%.
   Cause: the deck's ``meas when v(clk)=half rise=1 from=15u`` returned 14.19 µs, before its
   own window, although clk's first rise after 15 µs is at 15.04 µs.
   Fix: the ring-alone deck writes its waveforms, and the period, the duty and the averages over
   whole periods come from tempo.measure.edges on that table, as in the clock bench. The point
   now reads 4.287 µs and 48.6% (``make ring-vring``). The deck of
   ``make ring-held`` (benches/ring_held.sp) still measures with meas.

Start-up fault invisible to the drawn core
   Symptom: the fault run of the models configuration failed, because no ref_startup item went
   from pass to fail with the start-up fault applied (the first CI run of the drawn core).
   Cause: the patch moved MKS's gate in the schematic only, while every row of that
   configuration simulates tempo_ref extracted from the GDS, which the patch did not touch.
   Fix: the patch changes the layout script's size table as well, and the fault rebuilds the GDS
   (build = "make gds") before its runs.

Row lines without a netlist word
   Symptom: ``make ref-mismatch`` stopped after all 200 samples had run.
   Cause: its wrapper let signoff's exit code 1 through only when every row line read "met on"
   or "missed on", and rows on a configured netlist print "met:" and "missed:".
   Fix: the wrapper matches the verdict word on its own, and the record was written from the
   same run with --read.

Reference start-up read through the new trim
   Symptom: ref_startup read 120 µs at fast and 125 °C with both ramps in a CI run of commit
   eb69494, while every other corner settled within 41 µs.
   Cause: the refstart bench takes iout at code 32 over two as the reference current and gives
   its whole tail unless that lies within 20% of 1 µA. With the 4/3-unit LSB code 32 is about
   90 units instead of 80, and at fast and 125 °C the reading was 1.203 µA.
   Fix: refstart drives code 24, which is 80 units. The same corner then reads 40.3 µs
   (``signoff sim signoff/jolt_tempo.toml refstart --corner fast``).

Layout
------

The first drawn cut of tempo_ref failed DRC under ``signoff run signoff/tempo_ref.toml --only drc``
(a scratch run, not kept). LVS passed on that cut.

Implant over the pnp bases
   Symptom: Magic reported diff/tap.11 and licon.7 on every pnp unit.
   Cause: the guard ring's psdm was drawn as one filled rectangle, which turned the base rings
   (n-taps) of the kit pnp into p-taps.
   Fix: the guard ring's psdm is drawn as a ring. The contacts on its sides also stop 0.6 µm short
   of the corners, where overlapping cut arrays had made non-rectangular licon and mcon (licon.1,
   ct.1).

Resistor links outside every simulation
   Symptom: the extraction is capacitance only, so the 199 metal links between R1's segments and
   the 15 of R0's were in no run, although dR is only about 3.8 kΩ. A review run with 10 Ω in
   every link read ref_drift at 144.9 ppm/°C at slow.
   Cause: signoff extracts capacitance only, and its resistance extraction stops on this cell.
   R1 has 160 links inside its columns and 39 between columns, each of the latter through one
   via1 at either end and a thin met1 line to its track.
   Fix: ``make ref-links`` adds every link from the drawn geometry to the extracted netlist, and
   the terminals at the column ends are now 1.2 µm wide with three via1s on their track. R1's
   links fell from about 730 to 410 Ω at typical and R0's from about 260 to 130 Ω. ref_drift
   with the links is in doc/runs/ref_links.txt and doc/reference.rst.

Marker spacing between resistor segments
   Symptom: rpm.2 (0.84 µm) between every pair of neighbouring segments.
   Cause: rpm, psdm and npc were drawn for each segment.
   Fix: one rpm, psdm and npc rectangle covers the whole block of segments.

Local interconnect on source and drain strips
   Symptom: li.5 in KLayout and Magic on 1 µm wide transistors.
   Cause: the li strip stopped at the diffusion edge, 0.075 µm past the last contact.
   Fix: the strip extends 0.08 µm past the end contacts.

Latch-up distance in the wide PMOS
   Symptom: LU.3 (p-diffusion more than 15 µm from an n-tap) in MP0, MP1 and their cascodes.
   Cause: each row had a tap strip on one side only, and these devices are 20 µm wide.
   Fix: every MOS row has a tap strip below and above.

Gate contacts near the implant edge
   Symptom: licon.9 with psdm.5a on every PMOS gate contact.
   Cause: the gate contacts sat 0.19 µm from the diffusion, 0.065 µm outside the psdm edge.
   Fix: the gate contacts are 0.4 µm from the diffusion.

Top-plate landing next to a MIM bottom plate
   Symptom: capm.2b_a and capm.11 on both capacitors.
   Cause: the via3 landing of the top plate was 0.95 µm from the bottom plate's met3.
   Fix: the top plate leaves on met4 far enough to land 1.55 µm from the bottom plate.

Magic's width rule on 0.5 µm resistor bodies
   Symptom: Magic's full rules reported P+ poly.1a (xhrpoly resistor width < 0.35 µm) on every
   0.5 µm R1 segment and its dummies, while KLayout's deck was clean.
   Cause: when Magic reads the GDS, each contact head reaches 0.08 µm into the resistor marker, so
   a 0.5 µm body reads as 0.34 µm of resistor. The kit's own Magic generator fails the same way at
   0.50 µm and passes at 0.51 µm.
   Fix: R1 segments are 0.51 µm long, and R0 segments grew by 0.125 µm to keep dR and its TC
   (16 × 28.8 Ω of body against 200 × 2.3 Ω). The drift at the three corners moved by less than
   5 ppm/°C in a scratch run.

GDS that differed on every build
   Symptom: two builds of the drawn core from the same script gave two GDS hashes, so a record
   could not name the layout it ran on.
   Cause: KLayout writes the time of writing into the GDS header.
   Fix: the layout script writes no timestamps.
