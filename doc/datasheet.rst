Delta-sigma modulator datasheet
===============================

The IP is a self-calibrating, fully differential, first-order delta-sigma modulator for the
telemetry channel of a SKY130 power-management chip. It samples a differential sense voltage of
up to ±0.6 V at 2 MHz and gives a bitstream whose ones density is (1 + vd/0.9 V)/2; the chip's own
digital block decimates it. The integrator's op-amp has a quasi-floating-gate PMOS input pair, so
its operating point does not follow the reference or the input common mode. At start-up the
calibration controller shorts the input and trims the input-referred offset with a 6-bit charge
array to 0.66 mV or less (model, 90 mismatch samples).

The IP has two parts. The analog macro (``modulator``, transistor level, ``spice/modulator.spice``)
contains the sampler, the drawn core (op-amp, capacitor array and trim array), the DAC, the
comparator and the clock generator. The digital top level (``dsm_top``, ``rtl/``) contains the
calibration controller ``dsm_cal`` and its reset synchroniser, and is synthesised with the
standard cells.

Every figure below names its source: "model" is the real-number model ``model/dsm_model.sv``
with parameters fitted in the same bench, "extracted" is the macro with its core as drawn and
extracted (capacitance only) and the other leaf cells as schematics, and "schematic" means that no
drawn block takes part. Unless stated otherwise, figures come from one run of ``.ci/run`` on a
clean clone of commit cef6b4a (see Results).

Ports
-----

.. list-table:: Analog macro ``modulator``
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - vin_p, vin_n
     - analog in
     - ±0.6 V differential, common mode 0.6 V to 1.2 V
   * - vref
     - analog in
     - 0.9 V reference; full scale is 0.9 V differential
   * - ibias
     - analog in
     - 10 uA into the macro
   * - clk
     - in
     - 2 MHz, 50% duty
   * - trim5 to trim0
     - in
     - offset-binary trim code, 32 is mid-scale, a higher code moves the offset positive
   * - short
     - in
     - high shorts the input for calibration
   * - rst
     - in
     - high clears the integrator's differential charge and keeps its common mode
   * - bs
     - out
     - 1 while the integrator output is positive; changes after clk rises and is sampled on the
       next rising edge (the comparator_delay row bounds the delay to 1 ns to 200 ns)

.. list-table:: Digital top level ``dsm_top``
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - the macro's clock
   * - rst_n
     - in
     - low resets the controller at once; its release is synchronised by two flip-flops
   * - clear
     - in
     - a pulse after cal_done starts an incremental conversion; ignored before cal_done
   * - bs
     - in
     - the macro's bitstream
   * - trim[5:0], short, rst
     - out
     - to the macro's ports of the same names
   * - cal_done
     - out
     - high once calibration has ended; bs is a conversion only from then on

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Corners simulated
   * - Supply
     - 1.62 V to 1.98 V
     - 1.62 V, 1.8 V, 1.98 V
   * - Temperature
     - -40 C to 125 C
     - -40 C, 27 C, 125 C
   * - Input common mode
     - 0.6 V to 1.2 V
     - 1.2 V (slow_cold), 0.9 V (tt), 0.6 V (fast_hot)
   * - Clock
     - 2 MHz
     - 2 MHz through 1 kOhm, 1 ns edges
   * - Input source
     - 100 Ohm a side
     - 100 Ohm a side, in every testbench of the macro

The sampler takes the charge of Cs from each input every cycle (Cs is 60 units of 2 x 2 um a side,
0.56 pF at the kit's typical MIM capacitance), so drive the inputs from a buffer or from a source
that settles that charge within phase 1.

The corners are tt (tt, 1.8 V, 27 C, typical passives), slow_cold (ss, 1.62 V, -40 C, resistors
and capacitors high) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The crossings
outside these corners are recorded in ``doc/crossings.rst``.

Operation
---------

After rst_n is released, dsm_cal holds ``short`` high and trim at 32, and waits 128 cycles so that
the macro has started. For each trim bit from the MSB it sets the trial code, holds ``rst`` high
for 2 cycles, lets the loop run 16 cycles and counts the ones of bs over 4096 cycles. More than
2048 ones means a positive offset, so the bit is cleared. It then measures the final code k and
k + 1 (62 and 63 when k is 63) the same way and keeps the one whose count is nearer 2048, the
lower one on a tie. It lowers ``short`` and raises ``cal_done`` 33,042 clock edges (16.5 ms) after
rst_n rises. A reset during calibration restarts it.

After cal_done, a pulse on ``clear`` raises ``rst`` for 2 cycles. Counting the clk edge that
samples clear as edge 0, the integrator is cleared at edges 1 and 2, and the first conversion bit
(decided at edge 2) is valid on edge 3 (``FIRST_BIT_EDGE`` in ``rtl/dsm_top.sv``). A decimator that
counts the ones of the N bits sampled from edge 3 on reads the input as
vd = 0.9 V (2 ones/N - 1); with N = 1024 one count is 1.76 mV (10 bits over ±0.9 V).

Results
-------

The table holds every row of the specification and of the project, with its worst figure over the
corners, inputs and samples that the row lists and its margin against the limit. It comes from
``.ci/run`` on a clean clone of commit cef6b4a with an empty HOME: ``signoff run signoff/core.toml``
and ``signoff run signoff/modulator.toml`` both ended ``SIGNOFF PASS``. Mismatch rows use 30 fixed
seeds.

.. list-table:: Rows of the specification and the project
   :header-rows: 1
   :widths: 32 14 12 10 18 14

   * - Row
     - Limit
     - Worst
     - Margin
     - Where
     - Source
   * - DC loop gain, worse switch state
     - at least 60 dB
     - 66.15 dB
     - 10%
     - fast_hot
     - extracted
   * - Loop phase margin, worse switch state
     - at least 55 deg
     - 63.27 deg
     - 15%
     - fast_hot
     - extracted
   * - Common-mode loop phase margin, worse switch state
     - at least 45 deg
     - 67.92 deg
     - 51%
     - fast_hot
     - extracted
   * - Integrator error 200 ns after a full-scale step, up and down
     - at most 0.1 %
     - 0.00047 %
     - 99.5%
     - slow_cold
     - extracted
   * - The same at ss, 125 C and 1.62 V (``settling_ss_hot``)
     - at most 0.1 %
     - 0.0024 %
     - 98%
     - slow_cold, temp = 125
     - extracted
   * - Cycles from the end of the supply ramp to the operating point, from either rail
     - at most 64 cycles
     - 15 cycles
     - 77%
     - tt, from vss
     - extracted
   * - The same at ss, 125 C and 1.62 V (``startup_ss_hot``)
     - at most 64 cycles
     - 15 cycles
     - 77%
     - slow_cold, temp = 125, from vss
     - extracted
   * - Ones in each 128-cycle window against ideal, tt, xin = -0.5, 0, 0.5
     - at most 3 counts
     - 0 counts
     - 100%
     - tt, every input
     - extracted
   * - The same at every corner
     - at most 3 counts
     - 0 counts
     - 100%
     - every corner and input
     - extracted
   * - Frozen model against transistors, ones in each 128-cycle window
     - at most 2 counts
     - 0 counts
     - 100%
     - every corner and input
     - model and extracted
   * - The same at 0.3137 of full scale (``model_agreement_irregular``)
     - at most 2 counts
     - 1 count
     - 50%
     - slow_cold
     - model and extracted
   * - One-step prediction of the settled output by the frozen model (``model_prediction``)
     - at most 0.5 mV
     - 0.0090 mV
     - 98%
     - slow_cold
     - model and extracted
   * - Outputs' common mode from vref at the end of phase 2 (``output_common_mode``)
     - at most 50 mV
     - 19.46 mV
     - 61%
     - fast_hot, xin = 0.5
     - extracted
   * - Total power, tt, 27 C
     - at most 0.8 mW
     - 0.4124 mW
     - 48%
     - tt, xin = 0
     - extracted
   * - Offset at code 32, 30 samples
     - within ±20 mV
     - -14.46 mV
     - 28%
     - fast_hot, sample 2
     - extracted
   * - Shift from code 32 to code 0, 30 samples
     - at most -25 mV
     - -28.47 mV
     - 14%
     - fast_hot, sample 7
     - extracted
   * - Shift from code 32 to code 63, 30 samples
     - at least 25 mV
     - 27.67 mV
     - 11%
     - fast_hot, sample 7
     - extracted
   * - Step from code 31 to code 32, 30 samples
     - 0.01 to 1 mV
     - 0.8843 mV
     - 12%
     - slow_cold, sample 13
     - extracted
   * - Residual offset after calibration, 30 samples
     - at most 1.5 mV
     - 0.655 mV
     - 56%
     - fast_hot, sample 11
     - model
   * - INL of a 1024-cycle incremental conversion at 10 bits over ±0.6 V
     - at most 2 LSB
     - 0.0625 LSB
     - 97%
     - fast_hot
     - model
   * - Failed checks of the logic bench and reset test
     - 0 failures
     - 0 failures
     -
     - no corner
     - Icarus, model
   * - Routing violations of dsm_cal
     - 0 violations
     - 0 violations
     -
     - the flow's own run
     - flow
   * - Setup slack, slow corner, 5% derate
     - at least 0 ns
     - 289.3 ns
     -
     - ss, 100 C, 1.60 V
     - flow
   * - Hold slack, slow corner, 5% derate
     - at least 0 ns
     - 0.2291 ns
     -
     - ss, 100 C, 1.60 V
     - flow
   * - Setup slack, fast corner, 5% derate
     - at least 0 ns
     - 296.7 ns
     -
     - ff, -40 C, 1.95 V
     - flow
   * - Hold slack, fast corner, 5% derate
     - at least 0 ns
     - 0.1323 ns
     -
     - ff, -40 C, 1.95 V
     - flow
   * - Mid-rail switch on-resistance over 0.3 V to 1.5 V
     - at most 5 kOhm
     - 3.886 kOhm
     - 22%
     - slow_cold
     - schematic
   * - Error in the first phase 2 after a 2-cycle reset
     - at most 0.1 %
     - 0.00049 %
     - 99.5%
     - tt
     - extracted
   * - Clock non-overlap gap
     - at least 2 ns
     - 3.207 ns
     - 60%
     - fast_hot
     - schematic
   * - Phase 2 length
     - at least 230 ns
     - 240.4 ns
     - 4.5%
     - slow_cold
     - schematic
   * - Comparator wrong decisions about its measured offset, at ±1 mV and ±0.4 V
     - 0 decisions
     - 0 decisions
     -
     - every corner
     - schematic
   * - bs after the rising clock edge
     - 1 to 200 ns
     - 6.128 ns
     - 513% over 1 ns
     - fast_hot
     - schematic

The stretch rows are met as well: the residual offset of at most 1 mV (0.655 mV) and the INL of at
most 1 LSB (0.0625 LSB). The five planted faults of the two configurations were caught in the same
run (README, Results).

The calibration logic takes 510 standard cells of sky130hd with the taps and 3,900 um2 of cells
(flow bench of the same run), and the flow routes it with no violation.

Comparator offset
~~~~~~~~~~~~~~~~~

The comparator bench (``benches/comparator.sp``, ``dsm/comparator.py``) first finds the offset of
the comparator that it runs. It bisects the differential input over ±40 mV in 12 probes, each the
first decision after reset, and takes the input at which the decision turns from 0 to 1
(``offset_mv``, positive when the comparator needs a positive input to give 1). It then makes the
eight decisions of the comparator rows at that offset ±1 mV and ±0.4 V in the same simulation and
reads the delay of each change of bs. The search resolves 20 uV, and a change of the probes' time
step limit moved the offsets of six tt samples by up to 0.06 mV.

.. list-table:: Offset and worst delay, ``signoff sim signoff/modulator.toml comparator --corner C --samples 2 -j 2`` on commit 1c7d479
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Nominal
     - Sample 1
     - Sample 2
     - Worst delay
   * - tt
     - -0.01 mV
     - -1.94 mV
     - 9.97 mV
     - 7.77 ns
   * - slow_cold
     - 0.01 mV
     - -2.20 mV
     - 9.60 mV
     - 11.44 ns
   * - fast_hot
     - -0.01 mV
     - -1.69 mV
     - 10.60 mV
     - 6.19 ns

Every run made the eight decisions right. Over 30 mismatch samples at tt (``--samples 30``, same
commit) the offset has a mean of 0.19 mV and a sigma of 7.41 mV, and lies between -18.15 mV and
12.33 mV. All 30 samples decided right about their own offset, with worst delays of 7.58 ns to
7.80 ns. The crossing at fast_hot with a 1.62 V supply (``signoff sim crossings/crossings.toml
comparator --corner fast_hot --at vdd=1.62 --samples 2 -j 2``) read 0.01 mV nominal, -0.89 mV and
10.65 mV, with no wrong decision and 8.70 ns at most.

An offset Voc moves the comparator's threshold on the integrator's differential output from 0 V to
Voc. In the first-order loop the output then swings about Voc, and the bit density does not change,
because the DAC's average must still cancel the input. A ±0.6 V input swings the output over about
±0.75 V differential, so the worst sample's -18.2 mV takes each output at most 0.384 V from vref,
inside the ±0.4 V allowed. Only the integrator's leak turns the shift into an input error of
leak Voc / k_in, which is 8 uV for 18 mV at tt, well under the 1.76 mV of one count.

Model
-----

``dsm_model`` updates the integrator's differential output u once a clock cycle, at the rising
edge that ends the cycle's phase 2:

.. code-block:: text

   v   = x + vos + trim(code) + n            (x = 0 and vos = vos_short while short is high)
   u'  = (1 - leak) u + q u^2 + k_in v - k_dac FS (2 d - 1)   (u' = residue u while rst was high)
   u'  = min(max(u', clip_low), clip_high)
   d'  = [u' - e (u' - u) > vc]

Here d is the last decision, FS = 0.9 V, trim(code) is the sum of the six bit weights against
code 32, and n is seeded Gaussian noise. The benches fit the parameters at their own corner:

.. list-table:: Fitted parameters, model bench of the same run
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - DAC gain k_dac (V/V)
     - 0.49706
     - 0.49752
     - 0.49637
     - fit transient, steps inside ±0.7 V
   * - Input gain k_in (V/V)
     - 0.49710
     - 0.49752
     - 0.49648
     - the same, two input levels
   * - Leak (1/cycle)
     - 0.000190
     - 0.000177
     - 0.000256
     - the same
   * - Square term q (1/V)
     - 0.0000115
     - -0.0000039
     - 0.0000151
     - the same
   * - Settling error e
     - -0.00270
     - -0.00224
     - -0.00326
     - output at the strobe against late in phase 1
   * - Clip high, low (V)
     - 1.791, -1.791
     - 1.612, -1.612
     - 1.914, -1.850
     - transient driven past the swing both ways
   * - Reset residue
     - -0.00001
     - 0.00129
     - -0.00011
     - output after a one-cycle reset over the output before it
   * - Offset, input open (mV)
     - 0.598
     - 0.583
     - 0.635
     - the two input levels
   * - Noise n (uV rms)
     - 338
     - 268
     - 433
     - ``.noise`` estimate of the run's integrator in both switch states (see Noise)

The model bench (``dsm/model_bench.py``) drives the integrator, the DAC and the clock generator in
one transistor transient of 29 cycles with its DAC bit forced: the input at +0.3 V differential
with the output driven up into its clip, a one-cycle reset, then -0.3 V with the output driven
down into the other clip.
It fits leak, the square term q, gains, offset and settling on the cycles inside ±0.7 V (worst
fit error 0.009 mV) and takes the clip levels from the extremes. The square term shows a loop gain
that falls toward one end of the swing, which the leak alone would average away. The op-amp clips
near ±1.6 V (slow_cold) to ±1.9 V differential, well past the ±0.75 V that a ±0.6 V input reaches, so the clip sets no
INL. The comparator offset is not fitted and stays at 0 V, because it only moves the level about
which the output swings (see Comparator offset).

The model bench then checks the fitted model on a second transistor transient of the same
integrator, 8 reset cycles and 32 free cycles at 0.3137 of full scale with the DAC bits of an
ideal loop at that input, so the output stays inside ±0.7 V and the bits follow no short cycle. For
each free cycle ``model/dsm_predict_tb.sv`` calls the model's own update in Icarus with the settled
output at the cycle's start, its DAC bit and its input, without noise, and the largest distance
from the settled output at the cycle's end is ``prediction_error_mv``. A gain error g moves each
prediction by g k_in x, so 2% reads 2.8 mV at 0.3137 of full scale against the 0.5 mV bound of the
``model_prediction`` row. The planted fault ``tests/faults/model_input_gain_high.patch`` is such an
error. The row read 0.0089 mV at tt, 0.0090 mV at slow_cold and 0.0088 mV at fast_hot (the model
bench of ``make sensitivity`` on commit 835b54b, one run a corner), and 2.81 mV to 2.82 mV with the
fault planted (``signoff run signoff/modulator.toml --only faults`` on commit 3c4ff39).

The modulator bench runs the model bench's fit transient and noise deck first and freezes the model
from them, then runs the macro and the frozen model over the same windows, so the model is never
fitted on the run it is compared with. Besides the specification's inputs of -0.5, 0 and 0.5 of
full scale, whose bits repeat in short cycles, the ``model_agreement_irregular`` row compares them
at 0.3137. The bench also prints the worst distance of the outputs' common mode from vref at the end
of phase 2 over the windows (``out_cm_error_mv``), which the ``output_common_mode`` row bounds.

The calibration bench takes the open and shorted offsets, the integrator gain and the six trim
weights from the sample's own transient and keeps the other parameters at their design values.
It reads the voltage across Cint settled in phase 1, where the DAC bit's feedthrough and settling
tail that the strobe still sees are gone, so its integrator gain is the model bench's DAC gain.

INL is measured by the model bench on 1024-cycle incremental conversions with a 2-cycle reset at
41 levels from -0.6 V to +0.6 V (30 mV apart). Each level is converted at 16 offsets spread over
one LSB and the codes are averaged, so the quantisation of a single conversion drops out, and the
INL is the largest distance from the line through the end levels' codes.

Sensitivity
~~~~~~~~~~~

``make sensitivity`` runs the model bench at the three corners, takes the tt fit as the base, and
moves each fitted parameter to the lowest and highest value that the corners fitted (the
comparator offset to ±20 mV, about the extremes of its 30 tt samples). For each case it reruns the
INL conversions and the calibration on the model at nine offsets from -20 mV to +20 mV. The table
comes from ``make sensitivity`` on commit 835b54b (``scripts/sensitivity.py`` on the three model
runs). No parameter moves the worst residual (0.555 mV), and the INL stays between 0.038 LSB and
0.078 LSB (the comparator offset at -20 mV), so neither row hangs on a parameter within its
corner spread.

.. list-table:: Model sensitivity (make sensitivity)
   :header-rows: 1
   :widths: 60 20 20

   * - Case
     - INL (LSB)
     - Worst residual (mV)
   * - fitted at tt
     - 0.038
     - 0.555
   * - DAC_GAIN at its lowest corner value 0.496373
     - 0.059
     - 0.555
   * - DAC_GAIN at its highest corner value 0.497521
     - 0.047
     - 0.555
   * - INPUT_GAIN at its lowest corner value 0.49648
     - 0.044
     - 0.555
   * - INPUT_GAIN at its highest corner value 0.497525
     - 0.058
     - 0.555
   * - LEAK at its lowest corner value 0.000177034
     - 0.038
     - 0.555
   * - LEAK at its highest corner value 0.000256058
     - 0.062
     - 0.555
   * - SQUARE_PER_V at its lowest corner value -3.90242e-06
     - 0.038
     - 0.555
   * - SQUARE_PER_V at its highest corner value 1.51443e-05
     - 0.042
     - 0.555
   * - SETTLING_ERROR at its lowest corner value -0.00325922
     - 0.038
     - 0.555
   * - SETTLING_ERROR at its highest corner value -0.00224003
     - 0.038
     - 0.555
   * - CLIP_HIGH_V at its lowest corner value 1.61243
     - 0.038
     - 0.555
   * - CLIP_HIGH_V at its highest corner value 1.91428
     - 0.038
     - 0.555
   * - CLIP_LOW_V at its lowest corner value -1.85043
     - 0.038
     - 0.555
   * - CLIP_LOW_V at its highest corner value -1.61187
     - 0.038
     - 0.555
   * - RESET_RESIDUE at its lowest corner value -0.000109926
     - 0.038
     - 0.555
   * - RESET_RESIDUE at its highest corner value 0.00128871
     - 0.038
     - 0.555
   * - OFFSET_V at its lowest corner value 0.000582575
     - 0.045
     - 0.555
   * - OFFSET_V at its highest corner value 0.00063449
     - 0.052
     - 0.555
   * - NOISE_RMS_V at its lowest corner value 0.000268342
     - 0.038
     - 0.555
   * - NOISE_RMS_V at its highest corner value 0.000433247
     - 0.042
     - 0.555
   * - COMPARATOR_OFFSET_V at -0.02
     - 0.078
     - 0.555
   * - COMPARATOR_OFFSET_V at 0.02
     - 0.064
     - 0.555

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
input-referred noise is an estimate from ``.noise``. The noise bench (``benches/noise.sp``,
``make datasheet``) holds the clock in each switch state with DC levels, integrates the output
noise of the extracted core from 1 kHz to 10 GHz, refers it to the input through the integrator
gain of 0.5 and adds the two states in power.

.. list-table:: Input-referred noise a sample, estimate from .noise (extracted)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Phase 1
     - Phase 2
     - Total
     - 10 Hz to 1 kHz
     - kT/C part
   * - tt
     - 176 uV
     - 288 uV
     - 338 uV
     - 30 uV
     - 303 uV
   * - slow_cold
     - 143 uV
     - 227 uV
     - 268 uV
     - 26 uV
     - 267 uV
   * - fast_hot
     - 218 uV
     - 374 uV
     - 433 uV
     - 35 uV
     - 349 uV

The kT/C part is 4kT (Cs + Cdac + Ctrim)/Cs^2 at the corner's temperature. The figures come from
``make datasheet`` on commit 835b54b (``signoff sim datasheet/runs.toml noise``, one run a corner,
about 5 s of ngspice CPU each).

The estimate meets the architecture's budget of 450 uV at the three corners, with 17 uV to spare
at fast_hot. The 80 uA tail raises the pair's transconductance against the long first-stage loads
(L = 4.29 um), and the switched-capacitor common-mode sense and the 1.6 pF Miller capacitors
load the outputs and narrow the noise band. The noise bench requires noise from each of the 39
poly resistor instances of the extracted netlist (the op-amp's res_high_po resistors and the trim
divider's units), so a resistor whose body is silent fails the run. Phase 2's largest sources are
the second-stage sinks; phase 1's are the switches, and at fast_hot the pair. The phase-1 noise is
0.54 to 0.63 of the kT/C part. The estimate
leaves out the op-amp noise folded by sampling beyond a static ``.noise``, flicker noise below
1 kHz (listed apart, 26 uV to 35 uV), the noise of charge injection and clock jitter, the
comparator, and the source, reference and bias, whose bench resistors are noiseless. The model,
modulator and calibration benches run the same noise deck on their own run's netlist and give the
model its total as NOISE_RMS_V, and print it with its source (``noise_uv``, ``model_noise_uv``).

Area and power
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area
     - Source
   * - Core (op-amp, capacitor array, trim array)
     - 56,677 um2
     - drawn, ``core.area_um2`` of ``signoff run signoff/core.toml --only lvs`` on commit e879c02
   * - Sampler, DAC, comparator, clock generator
     - about 3,100 um2
     - estimate, ten times the 157 devices' gate and diffusion area; not drawn
   * - dsm_top
     - 10,424 um2
     - the flow's die for dsm_cal at 35% utilisation (a run of the flow bench outside CI on the
       same RTL), 3,900 um2 of cells
   * - Total
     - about 70,200 um2
     - estimate

Total power from vdd, vref and ibias is 0.412 mW at tt with a zero input (extracted).

Curves
------

.. figure:: ones_density.png

   Ones density against input at tt: the model's 1024-cycle conversions and transistor runs of
   the macro (extracted) against the model frozen from its own driven-integrator transient.

.. figure:: inl.png

   INL of the 1024-cycle incremental conversion at tt (model).

.. figure:: trim_transfer.png

   Input-referred offset against trim code for two tt samples (extracted): the measured codes and
   the line that the six measured weights give.

.. figure:: loop_gain.png

   Loop gain and phase of the integrator loop in both switch states at the three corners
   (extracted).

.. figure:: core_layout.png

   The drawn core.

The curves are written by ``scripts/datasheet_plots.py`` from the runs of ``make datasheet``,
whose commands were run by ``make -j8 datasheet`` on commit 835b54b (build/datasheet/). At -0.25 of
full scale the frozen model gives 145 ones in 384 cycles against the transistors' 144; at -0.5, 0,
0.25 and 0.5 they agree to the count. Since then ``make datasheet`` takes the model's curves (INL
and the model's ones density) from the tt model run of ``make sensitivity``
(build/sensitivity/tt), the same bench at the same corner, instead of a model run of its own; the
curves above were not redrawn after that change.
