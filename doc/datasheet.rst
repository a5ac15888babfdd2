jolt-tempo datasheet
====================

jolt-tempo is a 250 kHz housekeeping clock for a power-management chip on SKY130 (sky130A). It
times soft-start, PFM time-outs and the watchdog, runs from one 3.0 to 5.0 V supply and draws
about 10 µA. A self-biased current reference sets 1 µA a branch from (ΔVGS − ΔVBE) across a
differential resistance ΔR, with the mismatch compensation of Temperature Stable Ring Oscillator
Based on the Mismatch Compensation of the Biasing Current, Sections II to IV. A cascoded mirror
with a 6-bit trim copies that current as 2 µA into a five-stage ring that is starved on both
rails and runs from a local rail, vring. A Schmitt trigger turns one ring node into a
rail-to-rail clock on clk, and tempo_out18 copies it into the chip's 1.8 V domain, vccd, as
clk_1v8. The clock runs before vccd exists, because it times the soft-start.

::

              vbp, vbc               iout           osc, vring, nbias, pbias
   tempo_ref ─────────► tempo_trim ────────► tempo_ring ─────────────────────► tempo_schmitt ──┬──► clk
   core, replica,       48 + 4/3 code       rail feed, shunt,                  hysteresis,      │    100 fF
   start-up             units of 25 nA      bias, 5 stages                     level shift      │
   (vbp also feeds the fixed part of the ring's rail feed)                                      ▼
                           ▲ trim0..trim5                              vccd domain:  tempo_out18 ──┬──► clk_1v8
                           │                                                                       │    50 fF
                    tempo_trimup ◄── code[5:0], ten ◄──────────────────────── tempo_search ◄───────┘
                    up-shifters,                                              count, SAR ◄── ref_clk, rst_n, start
                    2:1 select ◄── pin0..pin5 (fuse code)                     ──► done, fault

The IP uses g5v0d10v5 transistors, pnp_05v5, cap_mim_m3_1 and res_high_po only. The reference
core, tempo_ref, is drawn. The trim mirror, the ring, the Schmitt trigger, tempo_out18 and
tempo_trimup are schematic cells with estimated wire loads. tempo_search is logic in
sky130_fd_sc_hd on vccd, placed and routed by the kit's stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 22 46

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 to 5.0 V
     - the only supply
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - vccd
     - supply
     - 1.62 to 1.98 V, or 0 V
     - the 1.8 V domain, absent during soft-start
   * - trim0 to trim5
     - input
     - CMOS, referred to vdd
     - ring-current trim code, trim5 is the MSB, a 1 adds its leg
   * - clk
     - output
     - rail to rail
     - 250 kHz after trim, into 100 fF
   * - clk_1v8
     - output
     - 0 to vccd
     - the same clock, into 50 fF

The trim inputs are static. Every code gives a defined ring current of 48 units of 25 nA and
4/3 of a unit for each LSB, which is 1.21 µA at code 0, 2.29 µA at code 32 and 3.33 µA at code
63 at tt (``make trim-reach``, doc/runs/trim_reach.txt, transistors with tempo_ref extracted),
and no input may be left floating.
Code 0 runs at 210 kHz or less and code 63 at 295 kHz or more at every corner, so every part
within three σ of the mismatch spread can be trimmed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply, vdd
     - 3.0 to 5.0 V
     - the IP's own supply
   * - 1.8 V supply, vccd
     - 1.62 to 1.98 V, or 0 V
     - no sequencing against vdd
   * - Temperature
     - −40 to 125 °C
     -
   * - Load on clk
     - 100 fF
     - every clock row is measured with it
   * - Load on clk_1v8
     - 50 fF
     -
   * - Trim
     - one code a part
     - chosen at 3.3 V and 27 °C

Each part is trimmed once, at 3.3 V and 27 °C, to the code whose frequency lies nearest
250 kHz, and every figure below is taken after that trim. The testbenches repeat the trim search
for every corner and mismatch sample. They measure the frequency at code 32, predict a code from
log f against log iout, and then measure neighbours until both codes that bracket 250 kHz have
been simulated. The model bench runs the same search on the real-number model.

The figures hold at three corners of process, passives, supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Corner
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 27 °C
   * - slow
     - ss
     - high
     - 3.0 V
     - −40 °C
   * - fast
     - ff
     - low
     - 5.0 V
     - 125 °C

vccd is 1.8 V at tt, 1.62 V at slow and 1.98 V at fast. A row that names other supplies or
temperatures keeps its corner's process and passives and replaces the corner's supply or
temperature. Mismatch is run with 30 fixed-seed samples at tt.

Specification
-------------

Every row comes from the specification, except supply_step, model_freq_temperature,
trim_reach_low, trim_reach_high, ref_loop_phase_margin, ref_loop_gain_margin and every row from
clk18_swing on, which we added, and ref_drift_core, which holds the drawn core alone. The rows
from clk18_swing on cover the 1.8 V clock output and the production trim. The limits are the specification's. A stretch
row is printed and gates nothing. Three signoff runs feed the table. Run E is the signoff run of
the models configuration, where tempo_ref is extracted from its layout and the other cells are
schematic. Run S is the same configuration with every cell on the schematic, and run C is the
drawn core's own configuration.

.. BEGIN GENERATED SPECIFICATION TABLE

The table and the notes below were generated by ``make datasheet`` (python3 -m publish.datasheet) from spec/values.csv and report.json of the runs listed, the CI run of commit cec2346 (E and C) and make signoff-schematic at commit b034244, whose cells and benches are those of cec2346 (S). They are not edited by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 20 16

   * - Tag
     - Command
     - Netlist
     - Folder
     - Verdict
   * - E
     - ``signoff run signoff/jolt_tempo.toml``
     - tempo_ref extracted from its layout, tempo_trim, tempo_ring and tempo_schmitt schematic
     - build/signoff/jolt_tempo
     - SIGNOFF OPEN (jolt_tempo)
   * - S
     - ``signoff run build/schematic.toml`` (``make signoff-schematic``)
     - every cell schematic, with estimated wire loads (the models configuration without its layout key)
     - build/signoff/schematic
     - SIGNOFF FAIL (schematic)
   * - C
     - ``signoff run signoff/tempo_ref.toml``
     - tempo_ref alone, extracted from its layout
     - build/signoff/tempo_ref
     - SIGNOFF PASS (tempo_ref)

Every figure is the transistors' after trim, except model_agreement, which sets the real-number model against the transistors, and model_freq_temperature, which is the model's own. Both use the model fitted to block runs on the run's netlist. trim_reach_low and trim_reach_high are taken at codes 0 and 63, and the loop margins on the reference alone. The trimup rows write codes into tempo_trimup and tempo_trim alone, and production_trim and the fuse rows run jolt_tempo_search with tempo_search in Icarus beside the transistors. logic_failures and logic_reset come from Icarus alone, and the flow rows from the routed logic, so the netlist columns do not apply to them. Min and Max run over every corner and condition of the signed-off run (E, or C for ref_drift_core). Typ is the value at the typical corner, 3.3 V and 27 °C, and for a row with mismatch samples the mean of the samples. The mismatch columns give the signed-off run first and then the schematic run. † marks a row that is not run at 3.3 V and 27 °C, where Typ is the value with the least margin at the typical corner. Each worst value is the one with the least margin to the limit, and the letter after each value names its run.

.. list-table::
   :header-rows: 1
   :widths: 10 14 7 5 5 5 8 9 8 9 5 5 9 9

   * - Row
     - Condition
     - Limit
     - Min
     - Typ
     - Max
     - Schematic, tt
     - Schematic, worst
     - Extracted, tt
     - Extracted, worst
     - Mismatch mean
     - Mismatch sigma
     - Mismatch worst
     - Status
   * - supply_current
     - Supply current after trim, 3.3 V, 27 C
     - ≤ 20 uA
     - 10.58 E
     - 10.58 E
     - 10.58 E
     - 10.58 S
     - 10.58 S (tt)
     - 10.58 E
     - 10.58 E (tt)
     - –
     - –
     - –
     - met
   * - clock_typical
     - Frequency after trim against 250 kHz, typical corner
     - ≥ −2 and ≤ 2 %
     - −0.5229 E
     - −0.5229 E
     - −0.5229 E
     - −0.5442 S
     - −0.5442 S (tt)
     - −0.5229 E
     - −0.5229 E (tt)
     - –
     - –
     - –
     - met
   * - clock_swing
     - Output swing into 100 fF after trim, as a share of vdd
     - ≥ 95 %
     - 100.7 E
     - 100.8 E
     - 101 E
     - 100.8 S
     - 100.8 S (tt)
     - 100.8 E
     - 100.7 E (fast)
     - –
     - –
     - –
     - met
   * - clock_duty
     - Output duty cycle after trim
     - ≥ 40 and ≤ 60 %
     - 47.99 E
     - 48.42 E
     - 48.69 E
     - 48.61 S
     - 48 S (fast)
     - 48.42 E
     - 47.99 E (fast)
     - –
     - –
     - –
     - met
   * - freq_supply
     - Frequency after trim against 250 kHz at 27 C, 3.0 to 5.0 V
     - ≥ −2 and ≤ 2 %
     - −1.014 E
     - −0.5229 E
     - 0.2592 E
     - −0.666 S (27 °C, 5 V)
     - −1.022 S (fast, 27 °C, 5 V)
     - −0.666 E (27 °C, 5 V)
     - −1.014 E (fast, 27 °C, 5 V)
     - –
     - –
     - –
     - met
   * - freq_temperature
     - Frequency after trim against its 27 C value, -40 to 125 C
     - ≥ −5 and ≤ 5 %
     - −2.501 E
     - 0.2758 E †
     - 2.782 E
     - 0.3079 S (125 °C)
     - 2.798 S (fast, 125 °C)
     - 0.2758 E (125 °C)
     - 2.782 E (fast, 125 °C)
     - –
     - –
     - –
     - met
   * - freq_temperature_typical
     - Frequency after trim against its 27 C value, typical corner
     - ≥ −2 and ≤ 2 %
     - −0.1377 E
     - 0.2758 E †
     - 0.2758 E
     - 0.3079 S (125 °C)
     - 0.3079 S (tt, 125 °C)
     - 0.2758 E (125 °C)
     - 0.2758 E (tt, 125 °C)
     - –
     - –
     - –
     - met (stretch, gates nothing)
   * - startup
     - Time from the start of a 10 us supply ramp, from zero, until every period lies within 5% of the final period
     - ≤ 100 us
     - 32.07 E
     - 35.86 E †
     - 41.59 E
     - 32.54 S (125 °C)
     - 36.49 S (slow, 125 °C)
     - 35.86 E (125 °C)
     - 41.59 E (slow, 125 °C)
     - –
     - –
     - –
     - met
   * - ref_drift
     - Reference current drift by the box method, -40 to 125 C
     - ≤ 150 ppm/C
     - 12.39 E
     - 12.39 E
     - 67.03 E
     - 12.39 S
     - 67.19 S (slow)
     - 12.39 E
     - 67.03 E (slow)
     - –
     - –
     - –
     - met
   * - ref_drift_typical
     - Reference current drift by the box method, typical corner
     - ≤ 50 ppm/C
     - 12.39 E
     - 12.39 E
     - 12.39 E
     - 12.39 S
     - 12.39 S (tt)
     - 12.39 E
     - 12.39 E (tt)
     - –
     - –
     - –
     - met (stretch, gates nothing)
   * - ref_drift_mismatch
     - Reference current drift by the box method, in every mismatch sample
     - ≤ 300 ppm/C
     - 12.7 E
     - 162.3 E
     - 392.3 E
     - 869.2 S (sample 15)
     - 869.2 S (tt, sample 15)
     - 392.3 E (sample 5)
     - 392.3 E (tt, sample 5)
     - 162.3 E; 263.3 S
     - 115.8 E; 212.1 S
     - 392.3 E (sample 5); 869.2 S (sample 15)
     - missed, note 1
   * - ref_line
     - Reference current line regulation, 3.0 to 5.0 V
     - ≤ 0.5 %/V
     - 0.1685 E
     - 0.1685 E
     - 0.2192 E
     - 0.1685 S
     - 0.2192 S (slow)
     - 0.1685 E
     - 0.2192 E (slow)
     - –
     - –
     - –
     - met
   * - ref_startup
     - Time from the end of a supply ramp, from zero, until the reference current stays within 1% of its final value
     - ≤ 50 us
     - 0 E
     - 38.72 E †
     - 41.17 E
     - 35.69 S (ramp 10 µs, −40 °C)
     - 37.06 S (slow, ramp 10 µs, −40 °C)
     - 38.72 E (ramp 10 µs, −40 °C)
     - 41.17 E (slow, ramp 10 µs, −40 °C)
     - –
     - –
     - –
     - met
   * - trim_range
     - Ring current range around the nominal trim code, on its smaller side
     - ≥ 35 %
     - 45.39 E
     - 45.41 E
     - 45.43 E
     - 45.41 S
     - 45.39 S (fast)
     - 45.41 E
     - 45.39 E (fast)
     - –
     - –
     - –
     - met
   * - model_agreement
     - Period of the real-number model against the transistors, same trim code
     - ≥ −2 and ≤ 2 %
     - −0.1063 E
     - 0.008646 E
     - 0.05841 E
     - 0.06663 S (−40 °C)
     - −0.1011 S (fast, 125 °C)
     - 0.05841 E (−40 °C)
     - −0.1063 E (fast, 125 °C)
     - –
     - –
     - –
     - met
   * - supply_step
     - Period within 5% of its settled value from 10 us after a 3.0 to 5.0 V supply step in 100 ns, both directions
     - ≤ 5 %
     - 1.386 E
     - 2.608 E
     - 2.608 E
     - 0.6118 S
     - 0.8903 S (slow)
     - 2.608 E
     - 2.608 E (tt)
     - –
     - –
     - –
     - met
   * - model_freq_temperature
     - Worst frequency deviation from 27 C over the model's 1 C sweep from -40 to 125 C, at the run's supply, after trim
     - ≥ −5 and ≤ 5 %
     - −2.495 E
     - 0.3041 E
     - 2.871 E
     - 0.3176 S
     - 2.88 S (fast)
     - 0.3041 E
     - 2.871 E (fast)
     - –
     - –
     - –
     - met
   * - trim_reach_low
     - Frequency at trim code 0, 3.3 V, 27 C: 16% under 250 kHz, three sigma of the mismatch spread
     - ≤ 210 kHz
     - 140.4 E
     - 167.5 E
     - 203.6 E
     - 167.5 S
     - 203.6 S (fast)
     - 167.5 E
     - 203.6 E (fast)
     - –
     - –
     - –
     - met
   * - trim_reach_high
     - Frequency at trim code 63, 3.3 V, 27 C: 18% over 250 kHz, three sigma of the mismatch spread
     - ≥ 295 kHz
     - 306.2 E
     - 364.8 E
     - 441.2 E
     - 364.8 S
     - 306.2 S (slow)
     - 364.8 E
     - 306.2 E (slow)
     - –
     - –
     - –
     - met
   * - ref_loop_phase_margin
     - Phase margin of the reference loop cut at vg, with its load, from Tian's two injections
     - ≥ 45 deg
     - 104.7 E
     - 107.1 E
     - 109.5 E
     - 107.4 S
     - 105 S (fast)
     - 107.1 E
     - 104.7 E (fast)
     - –
     - –
     - –
     - met
   * - ref_loop_gain_margin
     - Gain margin of the reference loop cut at vg, with its load, from Tian's two injections
     - ≥ 10 dB
     - 19.71 E
     - 21.67 E
     - 23.48 E
     - 20.53 S
     - 18.53 S (slow)
     - 21.67 E
     - 19.71 E (slow)
     - –
     - –
     - –
     - met
   * - clk18_swing
     - Swing of clk_1v8 into 50 fF after trim, as a share of vccd
     - ≥ 95 %
     - 100.6 E
     - 100.8 E
     - 101.5 E
     - 100.8 S
     - 100.8 S (tt)
     - 100.8 E
     - 100.6 E (fast)
     - –
     - –
     - –
     - met
   * - clk18_duty
     - Duty cycle of clk_1v8 after trim
     - ≥ 40 and ≤ 60 %
     - 48.01 E
     - 48.48 E
     - 48.85 E
     - 48.67 S
     - 48.04 S (fast)
     - 48.48 E
     - 48.01 E (fast)
     - –
     - –
     - –
     - met
   * - trimup_codes
     - Trim pins more than 10% of vdd off their rail after codes 0, 63 and 0 are written through tempo_trimup at ten 1, and with the fuse codes 42 and 21 passed at ten 0
     - ≤ 0 pins
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - trimup_static
     - Worst current from vdd or vccd into tempo_trimup once each write has settled: five times its leakage at ff, 125 C, 5.0 V, where a pin or latch left between the rails would draw microamperes
     - ≤ 10 nA
     - 0.1664 E
     - 0.1869 E
     - 2.013 E
     - 0.1869 S
     - 2.013 S (fast)
     - 0.1869 E
     - 2.013 E (fast)
     - –
     - –
     - –
     - met
   * - trimup_powerup
     - Trim pins off the fuse code after vdd ramps from 0 in 10 us and in 1 ms with vccd at 0, and after vccd then rises with ten at 0
     - ≤ 0 pins
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - production_trim
     - Frequency after tempo_search has trimmed the transistor circuit through tempo_trimup, against 250 kHz, at 3.3 V and 27 C
     - ≥ −1.5 and ≤ 1.5 %
     - −0.8292 E
     - −0.5705 E
     - 0.1812 E
     - −0.5705 S
     - −0.8292 S (fast)
     - −0.5705 E
     - −0.8292 E (fast)
     - –
     - –
     - –
     - met
   * - fuse_vccd_off
     - Trim pins off the fuse code's rails while vdd ramps up and the clock runs with vccd at 0 V
     - ≤ 0 pins
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - fuse_vccd_ramp
     - Trim pins off the fuse code's rails while vccd ramps up under a running clock, rst_n low
     - ≤ 0 pins
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - fuse_reset_held
     - Trim pins off the fuse code's rails with rst_n held low through two start pulses
     - ≤ 0 pins
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - fuse_clock_shift
     - Largest change of the clock at the fuse code between vccd off, vccd ramping and reset held, under the smallest trim step
     - ≤ 0.2 %
     - 0.008389 E
     - 0.008389 E
     - 0.02781 E
     - 0.003902 S
     - 0.01536 S (slow)
     - 0.008389 E
     - 0.02781 E (slow)
     - –
     - –
     - –
     - met
   * - vccd_off_current
     - Current in the vccd supply at 0 V while the vdd domain runs, which can come only from vdd
     - ≤ 1 nA
     - 0.003799 E
     - 0.01807 E
     - 0.06112 E
     - 0.006792 S
     - 0.06523 S (fast)
     - 0.01807 E
     - 0.06112 E (fast)
     - –
     - –
     - –
     - met
   * - logic_failures
     - Cases of the tempo_search bench whose result differs from the model's nearest code or expected fault, less the listed misses
     - ≤ 0
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - logic_reset
     - Unknown values on code, ten, done and fault at every ref_clk edge from reset onwards
     - ≤ 0
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - flow_setup_slow
     - Worst setup, recovery and max-delay slack of tempo_search after routing, ref_clk at 10 MHz, 5% derate, slow Liberty
     - ≥ 0 ns
     - 19.27 E
     - 19.27 E
     - 19.27 E
     - 19.27 S
     - 19.27 S (tt)
     - 19.27 E
     - 19.27 E (tt)
     - –
     - –
     - –
     - met
   * - flow_setup_fast
     - Worst setup, recovery and max-delay slack of tempo_search after routing, ref_clk at 10 MHz, 5% derate, fast Liberty
     - ≥ 0 ns
     - 19.81 E
     - 19.81 E
     - 19.81 E
     - 19.81 S
     - 19.81 S (tt)
     - 19.81 E
     - 19.81 E (tt)
     - –
     - –
     - –
     - met
   * - flow_hold_slow
     - Worst hold and removal slack of tempo_search after routing, ref_clk at 10 MHz, 5% derate, slow Liberty
     - ≥ 0 ns
     - 0.7959 E
     - 0.7959 E
     - 0.7959 E
     - 0.7959 S
     - 0.7959 S (tt)
     - 0.7959 E
     - 0.7959 E (tt)
     - –
     - –
     - –
     - met
   * - flow_hold_fast
     - Worst hold and removal slack of tempo_search after routing, ref_clk at 10 MHz, 5% derate, fast Liberty
     - ≥ 0 ns
     - 0.094 E
     - 0.094 E
     - 0.094 E
     - 0.094 S
     - 0.094 S (tt)
     - 0.094 E
     - 0.094 E (tt)
     - –
     - –
     - –
     - met
   * - flow_drc
     - Violations left by the detailed router in tempo_search
     - ≤ 0
     - 0 E
     - 0 E
     - 0 E
     - 0 S
     - 0 S (tt)
     - 0 E
     - 0 E (tt)
     - –
     - –
     - –
     - met
   * - ref_drift_core
     - Reference current drift of the extracted tempo_ref core by the box method, -40 to 125 C
     - ≤ 150 ppm/C
     - 12.39 C
     - 12.39 C
     - 67.03 C
     - not run
     - not run
     - 12.39 C
     - 67.03 C (slow)
     - –
     - –
     - –
     - met

Notes, quoted from signoff/pending:

1. ref_drift_mismatch: missed; best figure: the 30 tt samples of the drawn core span 12.7 to 392.3 ppm/C with 5 above 300 (samples 1 to 30 of make ref-mismatch, doc/runs/ref_mismatch.txt, whose seeds are signoff's), and the specification's schematic DC sweep of the same samples spans 11.4 to 869.2 ppm/C with 11 above 300 (doc/runs/ref_mismatch_schematic.txt); 200 tt samples of the drawn core span 10.3 to 572.4 ppm/C with 50 above 300. Seven recorded attempts: b1 to b3 (make ref-drive, doc/runs/ref_drive.txt) and c1 to c4 (make ref-c1 to ref-c4, doc/runs/ref_attempt_c1.txt to c4, each drawn and extracted). c1, arrays of four and nine times the mirror with four times the NMOS pair, meets the row on both netlists (worst 284.5 and 277.6, 225.6 and 263.7 ppm/C) but misses ref_startup (109.1 us, and not settled within 120 us); c2, a pull on vbp in the start-up, reads 852.5 and 553.9; c3, c2 with six times the mirror (110 ppm/C of tilt per sigma), 336.9 and 367.6 with ref_startup at 108.2 us; c4, b2 with twice its mirror, 300.7 and 309.4 with ref_line at 0.90 %/V and ref_startup at 75.4 us. The row needs about 110 ppm/C of tilt per sigma, which costs a loop time constant past 20 us, and ref_startup then asks for a landing within 3 to 4% that no start-up can give, because only the loop's own balance knows vg to 10 mV (doc/reference.rst, Matching); its out_of_reach entry is asked for

.. END GENERATED SPECIFICATION TABLE

Only capacitance is extracted from the drawn core, so the DC rows (ref_drift, ref_line,
trim_range and ref_drift_core) read the same on both netlists, and the extracted wiring shows in
the transient rows alone. It slows the core's recovery after a supply step most, which is why
supply_step has far less margin with the extracted core than on the schematic. Both runs use the
same mismatch seeds, but a seed does not draw the same device offsets on the two netlists, so the
two spreads differ. ref_drift_mismatch is missed on both netlists.

Frequency against supply
------------------------

.. figure:: freq_supply.png
   :alt: clk frequency against vdd at tt, slow and fast

   Transistors, tempo_ref extracted from its layout and the other cells schematic. Each corner's
   process and passives at 27 °C, trimmed at 3.3 V and 27 °C, then measured at 3.0 to 5.0 V in
   steps of 0.5 V. Made by ``make freq-supply`` (doc/runs/freq_supply.csv). The dashed lines
   are 250 kHz ±2%.

The ring runs from vring, a shunt rail fed by 1.25 times the ring's own current and a fixed part
from vbp, so the period does not follow vdd to first order. In this run the trim search chose
code 23 at tt, 39 at slow and 10 at fast, and from 3.0 to 5.0 V the frequency lies between 247.4
and 250.7 kHz at every corner, within 1.1% of 250 kHz. The fast corner's choice is a tie: at
3.3 V and 27 °C code 10 reads 247.88 kHz (−0.85%) and code 11 reads 252.16 kHz (+0.86%), so a
small difference between two runs of the same cells can tip it. The CI run of 835855a chose
code 11 there, and the rows of the table at fast carry whichever code their own run chose.

Frequency against temperature and the trim table
------------------------------------------------

.. figure:: freq_temp.png
   :alt: clk frequency against temperature at tt, slow and fast, model and transistors

   Real-number model (lines) in 1 °C steps at 3.0, 3.3 and 5.0 V, each corner at the code that
   the model's trim chose, with transistor points (circles, tempo_ref extracted from its layout
   and the other cells schematic) at 3.3 V and 27 °C and at both temperature ends at 3.0 and
   5.0 V. Made by ``make model-sweeps`` and ``make model-plots`` (doc/runs/model_sweep.csv and
   model_points.csv). The dashed lines are 250 kHz ±5%.

.. figure:: trim.png
   :alt: clk frequency against trim code at tt, slow and fast

   Real-number model at 3.3 V and 27 °C for codes 0 to 63 (doc/runs/model_trim.csv), with the
   transistors at codes 0 and 63 and at the trimmed code.

The model (doc/model.rst) takes its parameters from block runs at each corner and agrees with
the whole circuit within 0.11% at every point checked in ``make model-sweeps``, at the code that
its own trim chose (23 at tt, 39 at slow and 10 at fast, as the transistors' trim). Over
temperature the trimmed frequency moves by at most 0.71% at tt, 2.49% at slow and 2.87% at fast,
at any supply from 3.0 to 5.0 V. The trim table rises with every code at every corner. A step is
about 2.24% at code 0 and falls to 0.69% at code 63, because the rail feed follows the code.

Start-up
--------

.. figure:: startup.png
   :alt: vdd, vring and clk after a 10 us supply ramp from zero

   Transistors, tempo_ref extracted from its layout and the other cells schematic. tt, 3.3 V,
   27 °C, from the zero state under a 10 µs supply ramp, at the code that the startup bench
   found. Made by ``make startup-wave`` (doc/runs/startup_wave.csv and startup_clk.csv). The
   dashed line is the startup bench's settle time, after which every period lies within 5% of
   the final period.

The start-up branch pushes current into the reference until it runs and then lets go, so the
reference cannot rest at zero current. In this run (code 23, the startup bench's own trim) clk settles 32.1 µs after the start of the
ramp. The startup row in the table holds the settle time at both temperature ends of every
corner.

Reference current against temperature
-------------------------------------

.. figure:: ref_temp.png
   :alt: reference current against temperature at tt, slow and fast

   Transistors, tempo_ref extracted from its layout, loaded by the trim mirror's 80-unit read-out
   and the ring's fixed rail feed (benches/refload.sp). DC temperature sweep of the ref bench's circuit at each corner's process,
   passives and supply, outwards from 27 °C. The box drift in the legend is the ref bench's own
   figure. Made by ``make ref-temp`` (doc/runs/ref_temp.csv).

The current is read as in the ref bench, as the 80-unit read-out divided by two. The box drift
of each sweep agrees with the ref bench's figure within 0.03 ppm/°C (12.4 at tt, 67.0 at slow and
31.3 at fast). The slow corner has the largest drift. There the high resistors tilt the current
down with temperature by more than the ss transistors tilt it up (doc/reference.rst, Drift by
cause).

Layout of the reference core
----------------------------

.. figure:: tempo_ref_layout.png
   :alt: layout of tempo_ref

   tempo_ref as drawn by layout/tempo_ref.py (``make layout-plot``). The pnp pair is a 3×3
   common-centroid array with Q1 in the centre, R0 and R1 are interdigitated with a dummy at each
   end, and the mirror and NMOS pairs are interdigitated stacks with dummies.

1.8 V clock output
------------------

tempo_out18 is an inverter pair on vccd whose first gate takes clk, with its PMOS in a well of
their own on vccd. clk reaches the vccd domain through gates alone, so no current can flow from
vdd into vccd, and with vccd at 0 V clk and every row above behave as before. clk_1v8 adds
22 nA to vccd's current at 250 kHz into 50 fF (the clock bench's idd18_ua at tt, run E). Its
swing and duty are the rows clk18_swing and clk18_duty of the table.

Production trim
---------------

At production test the part trims itself against a 10 MHz reference from the tester.
tempo_search, a logic block on vccd, counts ref_clk over periods of clk_1v8 and, while its test
enable ten is 1, drives the trim pins through tempo_trimup. The code it finds is then blown into
the fuses that drive pin0 to pin5. The interface is the top jolt_tempo_search.

.. list-table::
   :header-rows: 1
   :widths: 18 14 22 46

   * - Pin
     - Direction
     - Level
     - Function
   * - ref_clk
     - input
     - 0 to vccd
     - the tester's reference, 10 MHz
   * - rst_n
     - input
     - 0 to vccd
     - asynchronous reset of tempo_search, released on ref_clk
   * - start
     - input
     - 0 to vccd
     - a rising edge starts a search when none is running
   * - pin0 to pin5
     - input
     - CMOS at vdd
     - the fuse code, which drives the trim while ten is 0
   * - code[5:0]
     - output
     - 0 to vccd
     - the search's code, on the trim while ten is 1
   * - ten
     - output
     - 0 to vccd
     - test enable, 1 from start until reset or a fault
   * - done
     - output
     - 0 to vccd
     - the search has ended
   * - fault
     - output
     - 0 to vccd
     - the search ended without a code

The procedure is:

1. Power vdd and vccd with rst_n low. The clock runs at the fuse code.
2. Release rst_n, run ref_clk at 10 MHz and raise start.
3. Wait for done, which rises about 0.95 ms later. With fault at 0, code[5:0] holds the code
   whose frequency lies nearest 250 kHz, and ten stays at 1, so clk runs at that code and can be
   measured.
4. Blow the code into the fuses and pull rst_n low. ten falls, and the fuse code takes over.

tempo_search takes clk_1v8 through two flip-flops and an edge detector and counts ref_clk over
whole periods. After each change of the code it discards two periods while the mirror and the
ring settle. The approximation runs from trim5 down to trim0, and a count above the target keeps
the bit under test, because the frequency rises with the code. The code found and its upper
neighbour are then counted over longer windows, because above code 40 a trim step falls below
four counts of a 16-period window, and the nearer of the two is kept.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 36

   * - Step
     - Periods
     - Target count
     - Decision
   * - bit 5 to bit 0, one each
     - 2 + 16
     - 640
     - a count above 640 keeps the bit
   * - the code found
     - 2 + 64
     - 2560
     - code 0 counting 2560 or fewer raises fault
   * - its upper neighbour
     - 2 + 64
     - 2560
     - the code nearer 2560 is kept, the lower one on a tie, and code 63 counting more than
       2560 raises fault

A count is 0.16% of the period in the short windows and 0.04% in the long ones. fault also rises
when no edge of clk_1v8 arrives within 4096 cycles of ref_clk, and after a fault ten returns to
0. A search takes six steps of 18 periods and two of 66, 963.5 µs at tt, 961.0 µs at slow and
935.6 µs at fast from start to done in the logic bench (run E).

In run E the search trims the transistor circuit at 3.3 V and 27 °C to code 23 at tt (248.57
kHz), 39 at slow (250.45 kHz) and 10 at fast (247.93 kHz), done 964, 959 and 937 µs after start.
These are the codes of the project's own trim search (the production_trim row). With vccd at 0 V
while vdd ramps up, with vccd ramping under a running clock and with rst_n held through two
start pulses, every trim pin stays on the fuse code's rail at every corner (the fuse rows), and
the clock moves by at most 0.03% between those states. The logic bench checks 183 searches of
the real-number model, across the trim range, beyond both ends, with the clock stopped, reset
during a search and start while busy, and the reset test finds no unknown output. The routed
logic has 611 cells on 12,832 µm². It has no routing violation, its worst setup slack is 19.27
ns at the slow Liberty and 19.81 ns at the fast one, and its worst hold slack 0.80 and 0.094 ns
(the flow rows).

Limitations
-----------

- ref_drift_mismatch is missed, for the reason quoted under the table. The drift of a single
  part can therefore exceed 300 ppm/°C. freq_temperature is signed off at the three corners.
  Over mismatch samples the model puts 2 of 20 trimmed fast parts outside ±5% over
  temperature, and none of 45 at tt or 20 at slow (``make model-spread``,
  doc/runs/model_spread*.txt).
- At the range crossings outside the sign-off corners (``make crossings``,
  doc/runs/crossings.txt, tempo_ref extracted), ref_drift reads 162 ppm/°C with ff devices and
  high passives at 5.0 V and 125 °C. Every other row holds there.
- The resistor links between R0's and R1's segments are not in the signed-off runs, because the
  extraction is capacitance only. With the links from the drawn geometry added to the extracted core, ref_drift reads 18.9,
  88.6 and 28.2 ppm/°C at tt, slow and fast (``make ref-links``, doc/runs/ref_links.txt).
- ten must return to 0 before vccd is removed. Without vccd both pull-downs of every
  up-shifter are off, so if vccd is lost while ten is 1 the latches keep their states and the
  trim pins keep the search's last code until leakage flips the test enable back. Cycling vdd,
  or raising vccd again with ten at 0, restores the fuse code. No recorded run covers this case.
- The clock has no noise or jitter figure. ngspice has no periodic noise analysis, and none is
  estimated yet.

Regenerating this document
--------------------------

The table is rewritten in place by ``make datasheet`` from the last runs of ``make signoff``
(runs E and C) and ``make signoff-schematic`` (run S). DATASHEET_RUN sets the label that
names those runs in the table's first paragraph, and by default it gives the commit at which
the table was made. The generator stops with a message, and leaves this file alone, when a
run's values.csv or report.json is missing or has an unreadable line, when a run simulated
another core netlist than its column says, or when a row is missing and signoff/pending lists
no reason for it. The plots are redrawn from their records by
``make plots`` and ``make model-plots``, and each record is made again by its own target.
