Design failures
===============

Each entry is a failure met while building the first cut on the schematic, with its symptom,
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
   Symptom: 1600 µm² mirror and pair devices gave about 150 µs of settling after a 10 µs ramp,
   against 50 µs for ref_startup.
   Cause: the gate capacitance of the mirror, multiplied by the loop's error gain, sets the
   settling time constant. Trim and rail-feed gates on vbp added to it.
   Fix: a replica branch (MP2, MND, MNS1) makes vbp and vbc outside the loop, and the core devices
   were cut to 400 µm² (MP0, MP1) and 3 × 8.3/20 and 3 × 13.64/20 (M0, M1). This departs from the
   1600 µm² of the mismatch budget, so ref_drift_mismatch carries the risk until the mismatch run.

Operating point on the upper state
   Symptom: at slow, 27 °C, 5.0 V the clock bench ran at 781 kHz with 73 µA of supply current,
   and the tempco bench read +177% at fast, −40 °C, 5.0 V. The ref bench later printed 1436 %/V
   at slow and 206,897 ppm/°C at fast.
   Cause: at 5 V the core has a second stable state of 20 to 35 µA a branch, beyond its upper
   crossing, where M0 leaves saturation under its NMOS cascode. When Newton fails, ngspice's gmin
   stepping can land there, although no power-up from zero does. Nodesets near the working point
   made Newton fail sooner and did not help, and neither did a higher iteration limit or source
   stepping.
   Fix: the clock, tempco and ring decks start at 3.0 V, where the operating point lands on the
   working state at every corner and temperature, and step the supply to the run's value. The ref
   bench prints no figure from a sweep that lands on the upper state. The state itself is still
   open (ref_upper_state in signoff/pending).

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

ngspice control language
------------------------

A vector named i
   Symptom: a control block read a wrong current.
   Cause: a vector named i clashes with the current function i().
   Fix: vectors have whole names (iref, line, hot).

Vectors lost after a new analysis
   Symptom: a figure computed after the supply sweep read zero.
   Cause: let vectors belong to the plot in which they were made, and a later analysis opens a new
   plot.
   Fix: figures are copied into control variables with set before the next analysis.

Ring
----

Rail-feed devices written drain to vdd
   Symptom: the rail-feed units of the first ring netlist had vdd on the drain pin and the
   cascode node on the source pin.
   Cause: a slip in the typed-out netlist. The model is symmetric, so the simulation was not
   affected, but the netlist misread as drawn.
   Fix: spice/gen_ring.py now types out the ring, with the source on vdd.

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
