Real-number model
=================

The model (``model/jolt_tempo.sv``) gives the clock period of jolt-tempo against temperature,
supply and trim code. It is a SystemVerilog module with real inputs that Icarus runs
(``iverilog -g2012``), and its clock toggles at half the period that the equations give.
The parameters are block figures fitted per corner and per supply, read from a text file of
``key supply j k value`` lines when the simulation starts.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vdd
     - real input
     - supply in volts, within the fitted supplies
   * - temp
     - real input
     - junction temperature in °C
   * - trim
     - logic [5:0]
     - trim code, trim[5] is the MSB
   * - clk
     - output
     - the clock, one period of the equations below per cycle

Equations
---------

We follow the signal path of the circuit.

- Reference. The core sets I = (ΔVGS − ΔVBE)/ΔR. Its small curvature over temperature is a
  cubic in (T − 27 °C)/100 °C, fitted to a temperature sweep of tempo_ref with tempo_trim at
  code 24 (80 units), where I is half the mirror output as in the ref bench.
- Trim mirror. The base leg holds 48 units of 25 nA and the LSB is 4/3 of a unit, so with equal
  units iout = (48 + 4/3·code)·25 nA, 2.00 µA at code 24 and 2.27 µA at code 32. The model's I
  is half of iout at code 24, as in the ref bench. The model uses the current that each bit adds
  on its own, measured at code 0 and at each bit alone, and scales the sum so that code 24 gives
  exactly 2·I. A bit that is too weak or too strong shows in the trim table.
- Ring. Each stage slews its load C with the starving current until the next stage's input
  device carries that current, VGSn on the way up and VSGp on the way down, so
  T = 5·C·(VGSn + VSGp)/iout. The charge C·(VGSn + VSGp) is fitted as a polynomial, cubic in the
  mirror ratio iout/I and quadratic in temperature, to ring runs with the reference held. The
  ratio enters because the trip voltages rise with iout, and vring with them, since most of the
  rail feed copies 1.25·iout.
- Supply. Between two fitted supplies the period is interpolated linearly. The model stops
  with an error outside them.

Block runs
----------

The model bench (``benches/model.py``, bench ``model``) makes the block runs at the run's corner
through the same models and cells as every other bench, with tempo_ref extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Conditions
     - Figure
   * - reference
     - tempo_ref, tempo_trim, and a ring bias diode on iout
     - code 24, −40 to 125 °C in eight steps, at 3.3 V and the run's supply
     - I(T)
   * - mirror
     - the same deck
     - codes 0, 1, 2, 4, 8, 16 and 32 at 27 °C
     - the unit of each bit
   * - ring
     - tempo_ring loaded by tempo_schmitt, on held bias with the feed's 16 units at I(T),
       ibias set
     - codes 0, 16, 32, 48 and 63 at −40, 0, 27, 60, 95 and 125 °C at the run's supply, and at
       27 °C at 3.3 V
     - period, and vring for the record

The bench then trims the model at 3.3 V and 27 °C with the project's trim search, runs it in
Icarus at the run's supply and temperature, simulates the whole circuit at the same code, and
prints period_err_pct. The model is trimmed in place of the transistors to save four whole-circuit
transients a run. It picks code 23 at tt and 39 at slow as the clock bench does, and 11 at fast,
where the clock bench on the schematic core picked 10 (codes 10 and 11 lie 0.8% either side of
250 kHz there).
When 250 kHz lies beyond the trim range, the bench compares at the end code nearer to it and
prints trim_saturated = 1. The clock benches fail in that case.

The bench also prints freq_dev_pct, the model's worst frequency deviation from 27 °C over its
1 °C sweep at the run's supply. The project's row model_freq_temperature holds it to the ±5% of
freq_temperature. A reference whose temperature curve has moved, as with R0 and R1 exchanged,
fails that row while the model still agrees with the transistors.

Accuracy
--------

With the reference read at code 24, ``make model-agreement`` (doc/runs/model_agreement.txt,
extracted core) puts the model within 0.11% of the whole circuit at −40, 27 and 125 °C at every
corner, against 0.21% when it read the reference at code 32 (doc/runs/model_agreement_code32.txt).
The reference fit residual is 59 to 82 ppm and the ring fit residual below 0.09%.

``make model-sweeps`` (doc/runs/model_sweeps.txt, extracted core) checked the model against the
whole circuit at 3.0 and 5.0 V at both temperature ends and at codes 0 and 63, seven points per
corner. The worst error was −0.11% (fast, 5.0 V, 125 °C).

.. list-table:: Model figures from ``make model-sweeps``
   :header-rows: 1

   * - Corner
     - Code
     - Worst deviation from 27 °C, 3.0 / 3.3 / 5.0 V
     - Trim steps
   * - tt
     - 23
     - 0.22 / 0.30 / 0.71%
     - 0.70 to 2.24%, monotonic
   * - slow
     - 39
     - −2.49 / −2.33 / −1.79%
     - 0.70 to 2.25%, monotonic
   * - fast
     - 10
     - 2.58 / 2.66 / 2.87%
     - 0.69 to 2.24%, monotonic

The largest trim step is at code 0, where one LSB is 2.7% of the ring current. The smallest is
at code 63, where it is 1.0% and the frequency goes as iout to the power 0.7.

The model leaves out start-up, duty cycle, swing, supply current and jitter, which only the
transistors give.

Trim reach
----------

The trim must bring a part whose ring runs three sigma of the mismatch spread off its corner
back to 250 kHz. The rows trim_reach_low and trim_reach_high hold code 0 at 210 kHz or less and
code 63 at 295 kHz or more at 3.3 V and 27 °C at every corner, from the whole circuit (bench
trimreach). The model's trim tables give the steps, and its spread over mismatch samples gives
the parts that no code brings within ±2% of 250 kHz.

.. list-table:: Trim reach (``make trim-reach``, extracted core) and spread (``make model-spread``)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 63
     - Trim range
     - Samples
     - Codes picked
     - Beyond ±2%
   * - tt
     - 167.5 kHz
     - 364.8 kHz
     - 45.4%
     - 45
     - 14 to 35
     - 0
   * - slow
     - 140.4 kHz
     - 306.3 kHz
     - 45.4%
     - 20
     - 34 to 53
     - 0
   * - fast
     - 203.5 kHz
     - 441.3 kHz
     - 45.4%
     - 20
     - 8 to 20
     - 0

The worst trimmed error in the spread was 0.71% at tt, 0.50% at slow and 0.83% at fast. At
fast, three of the 20 samples deviate by more than 5% from their 27 °C frequency over
temperature (up to 6.1%), which is the reference's mismatch drift (ref_drift_mismatch) and not
the trim.

Records
-------

``make model-sweeps`` fits the model at 3.0, 3.3 and 5.0 V at each corner and writes the 1 °C
sweeps at those supplies, the trim table with its steps, and seven checks against the whole
circuit per corner (doc/runs/model_sweeps.txt with model_sweep.csv, model_trim.csv and
model_points.csv).

``make model-spread`` fits one model per mismatch sample at 3.3 V, with ring runs at −40, 27 and
125 °C, and records the trimmed frequency's worst deviation from 27 °C over the model's 1 °C
sweep, the code that the trim search picks and the frequency there against 250 kHz. It runs 200
samples at tt with five checks against the whole circuit (doc/runs/model_spread.txt), then 20 at
slow and 20 at fast without checks (model_spread_slow.txt and model_spread_fast.txt), because a
sample takes about a minute of CPU. The reference and trim runs of a sample hold their cells in
the whole circuit's order, so they draw that sample's mismatch. The ring runs draw their own from
the same distribution, which leaves the spread as it is, because the ring's mismatch is
independent of the core's.

The tt record of this trim was run with 45 samples and no checks (its first lines give
the command), with the reference read at code 24. Over them the deviation has a mean of 0.50%
and a sigma of 1.65%, and runs from −3.57 to 3.49%, with none outside ±5%. The trim codes run
from 16 to 32. At slow the 20 samples run from −4.02 to 4.34%, and at fast from 0.86 to 5.47%,
with 2 outside ±5%.

The checks were last run on the earlier trim (48 + code units and a fixed rail feed). Five of
the samples were checked against the whole circuit at −40, 27 and 125 °C. There the ring
runs draw the whole circuit's mismatch as well, because unpowered copies of tempo_ref and
tempo_trim come ahead of the ring in the deck, which makes a ring run six times slower. The model
agreed within 0.22% at every point. In a first run without those copies, which was not kept, the same
samples were off by up to 3.8%, which is the ring's own mismatch.

``make model-params`` fits the model at 3.3 V over the ring temperatures at each corner and
writes model/params/tt.params, slow.params and fast.params. The logic bench runs tempo_search
around the model on these files, because benches share no results. Each file begins with a
comment line that names its generator and corner, and the model's reader skips lines that start
with ``#``. The files were made again once the model read the reference at code 24, on the same
tempo_ref (extracted), tempo_trim, tempo_ring and tempo_schmitt as the CI run of 835855a, and
the logic bench reads code 23 at tt, 39 at slow and 10 at fast from them at 3.3 V and 27 °C
(``signoff sim signoff/jolt_tempo.toml logic --corner tt``).
