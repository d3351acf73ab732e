# Self-calibrating first-order delta-sigma modulator

This IP is a fully differential first-order delta-sigma modulator for the telemetry channel of a
SKY130 power-management chip. It samples a differential sense voltage of up to ±0.6 V at 2 MHz
and emits a bitstream, which the chip's own digital block decimates. A start-up calibration
trims the input offset with a 6-bit charge array. The op-amp of the integrator has a
quasi-floating-gate PMOS input pair: each gate is a summing node that takes the sampling, DAC,
integrating and trim capacitors (all cap_mim_m3_1), and a MOS pseudo-resistor returns it to a bias
node `vb` that a replica of the input device makes. The pair therefore keeps its operating point
whatever the reference level and the input common mode.

The analog macro is built in transistors with the clock logic it needs. Its core (the op-amp with
its pseudo-resistors, the integrator's capacitor array and the trim array) is drawn in Magic,
passes DRC and netgen LVS, and is extracted; every transistor row simulates the extracted core,
with the sampler, DAC, comparator and clock generator as schematics. The calibration controller
(`rtl/dsm_cal.sv`, inside the digital top level `rtl/dsm_top.sv`) is synthesisable SystemVerilog,
and the real-number model (`model/dsm_model.sv`) takes its parameters from transistor runs at
each corner. `doc/datasheet.rst` is the datasheet.

## Block diagram

```
 vin_p,vin_n --> sampler --(Cs bottom plates)--+
                                               |     +--------------- core ---------------+
 vref ---------> dac ----(Cdac bottom plates)--+---> | Cs, Cdac, Cint, top-plate switches  |
                  ^                                  | trim array and res_high_po divider  |
                  | bs                               | QFG op-amp, pseudo-resistors to vb  |
                  |                                  +--- out_p,out_n (joined to fb) ------+
             comparator <----------------------------------------+
                  |                                        trim[5:0], short, rst
                  +--> bs --> dsm_top (dsm_cal) ------------------> cal_done
 clk --> clockgen --> ph1, ph1d, ph2, ph2d, their complements, strobe, rst_i, rstb
```

The macro (`spice/modulator.spice`) has these ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vin_p, vin_n | analog in | ±0.6 V differential, common mode 0.6 V to 1.2 V; the sampler takes the charge of Cs every cycle, so drive them from a buffer (input source in doc/datasheet.rst, Operating conditions) |
| vref | analog in | 0.9 V reference, full scale is vref differential |
| ibias | analog in | 10 uA into the macro |
| clk | in | 2 MHz, 50% duty |
| trim5 to trim0 | in | offset binary trim code, 32 is mid-scale, a higher code moves the offset positive |
| short | in | high shorts the input (calibration) |
| rst | in | high clears the integrator's differential charge and keeps its common mode |
| bs | out | 1 while the integrator output is positive; changes after clk rises and is sampled on the next rising edge (the comparator_delay row bounds the delay to 1 ns to 200 ns) |

The digital top level (`rtl/dsm_top.sv`) has these ports.

| Port | Direction | Description |
|---|---|---|
| clk | in | the macro's clock |
| rst_n | in | low resets the controller at once, released through two flip-flops |
| clear | in | after cal_done, a pulse clears the integrator for 2 cycles and starts a conversion |
| bs | in | the macro's bitstream |
| trim[5:0], short, rst | out | to the macro's ports of the same names |
| cal_done | out | high once calibration has ended, 33,042 clk edges after rst_n rises |

## Results

Every figure below was made by one run of `.ci/run` on a clean clone of commit cef6b4a, on
2026-12-25, with an empty HOME. It ended `SIGNOFF PASS` for both `signoff/core.toml` and
`signoff/modulator.toml`, and took 41 minutes 19 seconds and 251 CPU-minutes on 8 cores. A second
run of `.ci/run` on a clean clone of commit 22a21af, whose changes after cef6b4a are the crossings'
gather, its tests and these records, also ended `SIGNOFF PASS` for both (32 of 32 rows, 3 of 3
faults) in 41 minutes 50 seconds and 255 CPU-minutes, and a third on a clean clone of commit
adc0ee7, whose changes after 22a21af are the datasheet's Makefile targets and these records, ended
the same in 36 minutes 50 seconds and 228 CPU-minutes; the figures below are from the first run.
Each figure is the worst over the corners, inputs and samples that the row lists, and the margin is
its distance from the limit as a share of the limit. "Extracted" means that the core is the drawn
layout as extracted (C only) and the sampler, DAC, comparator and clock generator are schematics,
"schematic" that no drawn block takes part, and "model" that the figure comes from the real-number
model. `doc/datasheet.rst` holds the model's parameters, the noise estimate, the area and the
curves.

| Row | Limit | Worst | Margin | Where | Source |
|---|---|---|---|---|---|
| DC loop gain, worse switch state | at least 60 dB | 66.15 dB | 10% | fast_hot | extracted |
| Loop phase margin, worse switch state | at least 55 deg | 63.27 deg | 15% | fast_hot | extracted |
| Common-mode loop phase margin, worse switch state | at least 45 deg | 67.92 deg | 51% | fast_hot | extracted |
| Integrator error 200 ns after a full-scale step, up and down | at most 0.1 % | 0.00047 % | 99.5% | slow_cold | extracted |
| The same at ss, 125 C and 1.62 V (`settling_ss_hot`) | at most 0.1 % | 0.0024 % | 98% | slow_cold, temp = 125 | extracted |
| Cycles from the end of the supply ramp to the operating point, from either rail | at most 64 cycles | 15 cycles | 77% | tt, from vss | extracted |
| The same at ss, 125 C and 1.62 V (`startup_ss_hot`) | at most 64 cycles | 15 cycles | 77% | slow_cold, temp = 125, from vss | extracted |
| Ones in each 128-cycle window against ideal, tt, xin = -0.5, 0, 0.5 | at most 3 counts | 0 counts | 100% | tt, every input | extracted |
| The same at every corner | at most 3 counts | 0 counts | 100% | every corner and input | extracted |
| Frozen model against transistors, ones in each 128-cycle window | at most 2 counts | 0 counts | 100% | every corner and input | model and extracted |
| The same at 0.3137 of full scale (`model_agreement_irregular`) | at most 2 counts | 1 count | 50% | slow_cold | model and extracted |
| One-step prediction of the settled output by the frozen model (`model_prediction`) | at most 0.5 mV | 0.0090 mV | 98% | slow_cold | model and extracted |
| Outputs' common mode from vref at the end of phase 2 (`output_common_mode`) | at most 50 mV | 19.46 mV | 61% | fast_hot, xin = 0.5 | extracted |
| Total power, tt, 27 C | at most 0.8 mW | 0.4124 mW | 48% | tt, xin = 0 | extracted |
| Offset at code 32, 30 samples | within ±20 mV | -14.46 mV | 28% | fast_hot, sample 2 | extracted |
| Shift from code 32 to code 0, 30 samples | at most -25 mV | -28.47 mV | 14% | fast_hot, sample 7 | extracted |
| Shift from code 32 to code 63, 30 samples | at least 25 mV | 27.67 mV | 11% | fast_hot, sample 7 | extracted |
| Step from code 31 to code 32, 30 samples | 0.01 to 1 mV | 0.8843 mV | 12% | slow_cold, sample 13 | extracted |
| Residual offset after calibration, 30 samples | at most 1.5 mV | 0.655 mV | 56% | fast_hot, sample 11 | model |
| INL of a 1024-cycle incremental conversion at 10 bits over ±0.6 V | at most 2 LSB | 0.0625 LSB | 97% | fast_hot | model |
| Failed checks of the logic bench and reset test | 0 failures | 0 failures | | no corner | Icarus, model |
| Routing violations of dsm_cal | 0 violations | 0 violations | | the flow's own run | flow |
| Setup slack, slow corner, 5% derate | at least 0 ns | 289.3 ns | | ss, 100 C, 1.60 V | flow |
| Hold slack, slow corner, 5% derate | at least 0 ns | 0.2291 ns | | ss, 100 C, 1.60 V | flow |
| Setup slack, fast corner, 5% derate | at least 0 ns | 296.7 ns | | ff, -40 C, 1.95 V | flow |
| Hold slack, fast corner, 5% derate | at least 0 ns | 0.1323 ns | | ff, -40 C, 1.95 V | flow |
| Mid-rail switch on-resistance over 0.3 V to 1.5 V | at most 5 kOhm | 3.886 kOhm | 22% | slow_cold | schematic |
| Error in the first phase 2 after a 2-cycle reset | at most 0.1 % | 0.00049 % | 99.5% | tt | extracted |
| Clock non-overlap gap | at least 2 ns | 3.207 ns | 60% | fast_hot | schematic |
| Phase 2 length | at least 230 ns | 240.4 ns | 4.5% | slow_cold | schematic |
| Comparator wrong decisions about its measured offset, at ±1 mV and ±0.4 V | 0 decisions | 0 decisions | | every corner | schematic |
| bs after the rising clock edge | 1 to 200 ns | 6.128 ns | 513% over 1 ns | fast_hot | schematic |

The stretch rows are met too: the residual offset after calibration reaches 0.655 mV against
1 mV and the INL 0.0625 LSB against 1 LSB. The thinnest margins are the phase-2 length (4.5%), the
loop gain (10%), the trim rows (11% to 14%) and the phase margin (15%). The calibration bench
reads the integrator gain from the voltage across Cint late in phase 1: over the 30 samples its
median is 0.49712, 0.49761 and 0.49647 at tt, slow_cold and fast_hot, within 0.02% of the model
bench's DAC gain (0.49706, 0.49752 and 0.49637) at each corner.

The planted faults were caught in the same run: a Cint column of the p side typed as an n column
(`tests/faults/cint_column_swapped.patch`, LVS), the Miller capacitor of one op-amp branch left out
of schematic and layout (`tests/faults/miller_cap_left_out.patch`, extracted phase margin 8.2 deg
to 20.9 deg), the final comparison of codes k and k + 1 dropped from dsm_cal
(`tests/faults/final_neighbour_dropped.patch`, 8 failures of the logic bench), the output reset
switch left out of the core (`tests/faults/output_reset_left_out.patch`, reset error 38.7% to
56.5%), and the model's input gain 2% high (`tests/faults/model_input_gain_high.patch`, one-step
prediction error 2.81 mV to 2.82 mV against 0.5 mV).

The crossings of the ranges (each block at the other ends of supply, temperature, passives and
common mode, the whole modulator at ±2/3 of full scale, and the overload run) are in
`doc/crossings.rst` (`make crossings` on commit 6ba246e, `make overload` on commit 835b54b). Every
row is met at every crossing, mismatch samples included: the worst settling error is 0.0062% at
ss, 125 C, 1.62 V, the outputs hold within 27 mV of vref, and start-up holds from both rails. The
loop crosses over in phase 2 at 9.75 MHz for one mismatch sample at ff, 125 C, 1.98 V with high
passives, under the architecture's 10 MHz aim, with a settling error of 0.0004% there.

The input-referred noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis and its devices are silent in a transient: 337.6 uV, 268.3 uV and 433.2 uV rms a sample
at tt, slow_cold and fast_hot (the modulator bench's noise deck at xin = 0 in the same run), against
the architecture's 450 uV; kT/C alone is 303.4 uV at tt. The model, modulator and calibration
benches give the model the same estimate of their own run.

## Design

The integrator is a bottom-plate switched-capacitor integrator. Cs and Cdac are 60 units of
2 x 2 um a side and Cint is 120, all of the trim array's unit, so the integrator gain is 0.5 at
every capacitor corner (0.4961 to 0.4979 read by the calibration bench on the extracted core over
30 samples at each corner, see Results). In phase 1 the top plates of Cs, Cdac and the trim array are reset to `vb`
while the input is sampled. In phase 2 they join the summing nodes, the Cs bottom plates are
shorted, and the DAC drives vref or vss by the last decision. Full scale is 0.9 V differential,
and the ideal ones density is (1 + vd/0.9 V)/2.

The op-amp is a two-stage Miller design with a low-threshold PMOS pair (W = 96 um in eight
fingers, L = 1.25 um) sized for offset, because every capacitor reset to `vb` multiplies the
op-amp's own offset by (Cs + Cdac + Ctrim)/Cs = 3.06 at the input. The tail carries 80 uA, eight
times the 10 uA bias, so that the loop crosses over above 10 MHz in phase 2 even at ss, 125 C and
1.62 V. `vb` is the gate level of a replica made of two of the pair's fingers at 10 uA, the pair's
own current density, taken 0.25 V below vdd by a res_high_po head resistor that stands for the
tail's headroom. It is 0.57 V at slow_cold, 0.95 V at tt and 1.37 V at fast_hot. The first-stage
loads are long (L = 4.29 um) so that their noise falls against the pair's. Three quarters of each
load are fixed by a mirror of the bias, and the common-mode loop sets the remaining quarter.

The common-mode sense is switched-capacitor. A 1.2 pF capacitor from each output carries the
outputs' average to the sense node `vcms`, and two sense pairs compare it with vref. Two 0.47 pF
capacitors, emptied at vref in phase 2, are placed between the outputs and `vcms` in phase 1, so
any charge error on `vcms` shrinks by about a third each cycle. The sense draws no static current
and is linear over the whole swing, and its capacitors load the outputs, which lowers the output
stage's noise. The Miller capacitors are 1.6 pF. In reset, the summing nodes, the outputs and the
first-stage outputs are each shorted together.

The trim array holds 63 units of 2 x 2 um a side, each its own instance, in binary groups. In
phase 2 a selected group moves its bottom plates from vss to vt = vref/33, made by 33 equal
res_high_po units. Side n follows the code and side p its complement, for a step of about 0.9 mV.
The ratio centres the step between its two bounds: the shift to code 63 needs 25 mV from 31 steps
and the step from code 31 to 32 may reach 1 mV.

The calibration controller dsm_cal waits 128 cycles after reset, then finds the trim code by
successive approximation from the ones of bs over 4096 cycles a bit, with the input shorted, and
keeps the nearer of the final code and its upper neighbour. dsm_top adds the reset synchroniser
and passes a `clear` pulse after calibration to `rst` for 2 cycles; the first conversion bit is
valid on the third clk edge after the one that samples `clear`. The real-number model updates the
integrator once a cycle with its gains, leak, a term in the output's square, settling error,
clipping, reset, offset, trim weights and noise, and each bench that uses it fits those parameters
in its own transistor run (`doc/datasheet.rst`, Model). The modulator bench freezes its model from
a driven-integrator transient before it runs the macro, so the model that it compares with the
macro is never fitted on the compared run. The model bench checks the frozen model cycle by cycle:
on a second, short integrator transient at 0.3137 of full scale, `model/dsm_model.sv` predicts each
settled output from the one before, the DAC bit and the input. The model, modulator and
calibration benches give the model the `.noise` estimate of their own run as its noise.

Leaf cells are hand-edited xschem schematics in `xschem/`, each with the reason for every device
size written beside it. Repeated units, such as the trim array's unit capacitors, are xschem
instance arrays, which netlist as one device a unit. The cells above them are hand-written SPICE
in `spice/`, and the layout scripts in `layout/` are written by hand. The logic (`rtl/`), its testbench (`tb/`), the model and its three
testbenches (`model/`) and the flow's configuration (`flow/`) are written by hand too. `doc/design_notes.rst` keeps the failures met during design,
`doc/design_review.rst` the reviews of the plan and of the first cut, and `doc/crossings.rst` the
crossings of the ranges.

## Layout

![Drawn core](doc/core_layout.png)

The core (`spice/core.spice`, cell `core`) is drawn by four Magic Tcl scripts in `layout/`, one a
region, which place the kit's own device generators and draw the wires; `make layout` writes
`build/layout/core.gds`, and `make picture` writes the picture above from it with KLayout. The
core covers 56,677 um2 (`core.area_um2` of `signoff run signoff/core.toml --only lvs` on commit
e879c02, 222 um by 255.3 um), of which the capacitor array takes 172 um by 96.5 um and the op-amp
87 um by 139.3 um.

- Capacitor array (top): the 480 units of Cs, Cdac and Cint of both sides in one array of 32
  active columns, each column one capacitor, with a shorted ring of dummy units. Each capacitor's
  columns average to the array's centre and the right half mirrors the left with p and n swapped.
  Each column's top-plate strap runs on metal4 over its own units; below the array the
  top-plate buses (metal4) swap p and n at the centre so that the halves mirror each other, and a
  grounded metal3 sheet covers the bottom-plate buses (metal1). The top-plate and reset switches
  sit in one row under the buses.
- Op-amp (bottom left): the 16 fingers of the input pair (ABBA four times) sit in one row with a
  tail dummy at each end, and the two fingers of the vb replica extend the row in their own wells,
  one at each end beside a dummy. The pseudo-resistor pairs above the row, the tail and output
  sources below it, the fixed and controlled first-stage loads, the second stage and the Miller
  capacitors with their nulling resistors are all mirrored about the pair's axis, and the tail's
  four quarters sit about the axis with the vbp master and the vbn mirror between them. The
  switched-capacitor common-mode sense takes the bottom. Its sense and charge-sharing capacitors
  are mirrored about a centre column that holds the sense pairs, their tails and the CMFB loads,
  so vcms joins both top plates and the sense gates within that column. Its switches sit in one
  row under the capacitors, with the phases along the bottom edge. The bias mirrors sit right of
  the second stage, the replica's head resistor left of the output sources, and the vb capacitor
  in the top left corner over the left-zone pins, which run down the left edge.
- Trim array (bottom right): both sides' bit groups share one centroid, with a dummy at the
  mirror site of bit 0; each side's top-plate rows run over their own units under a grounded
  mesh, and each bit's p-side and n-side switches are mirrored so that their gate lines match.
  The divider row holds 34 units with a dummy at each end, and the unit at the vref end is
  shorted, so 33 units divide. vt has 1 pF of decoupling.
- Channel: metal2 stubs run straight from each region's pins to metal3 tracks. The summing nodes
  and vb lie between grounded tracks in a middle zone that carries no switching line. The
  switching lines that pass it (rst, rstb and the op-amp's four phases, which land on the trim
  array's phase stubs) cross on metal4 over a grounded metal3 shield, the phases lowest, furthest
  from the summing-node tracks.
  The ports are labelled on metal in the top cell in the schematic's order, and so are the nets
  that the loop bench probes (the op-amp's tail, d_p, d_n, vbp and vcms) and two that no bench
  probes yet (the replica and the trim array's vt).

Extracted wiring capacitance of the sensitive nets (`make wiring` on commit e879c02, which runs
`signoff extract` and `python3 -m dsm.wiring`; C only, every capacitor with one end on the net):

| Net | Total | Largest parts |
|---|---|---|
| sum_p | 240.2 fF | fb_p 105.3 fF (Cint's straps), vss 42.8 fF, sum_n 29.7 fF |
| sum_n | 240.8 fF | fb_n 105.2 fF, vss 44.3 fF, sum_p 29.7 fF |
| vb | 100.2 fF | vss 65.1 fF, the op-amp's replica 7.3 fF, the op-amp's tail 4.2 fF |
| vt (xtrim_vt) | 94.7 fF | vss 67.0 fF, 1.2 fF to each of bits 4 and 5 of side n |

`signoff run signoff/core.toml` checks the drawn core alone: DRC (the kit's KLayout deck and
Magic's full rules), LVS with netgen, extraction, and the loop gain and phase margin of the
extracted core at the three corners. It also plants two faults in copies of the project: a Cint
column of the p side typed as an n column (`tests/faults/cint_column_swapped.patch`, caught by
LVS) and the Miller capacitor of one op-amp branch left out of both the schematic and the layout
(`tests/faults/miller_cap_left_out.patch`, caught by the phase margin, 8.2 deg to 20.9 deg against
55 deg in the `.ci/run` of commit cef6b4a).

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with numpy and pytest, the
sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which judges every row of the
specification and checks the drawn core. Only a last line of `SIGNOFF PASS` from `signoff run` is
a sign-off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The
layout picture needs the klayout Python module of `$PYTHON_EXE`, and the datasheet's curves need
matplotlib (`pip install matplotlib` in the virtual environment).

## Running

Two commands do all the set-up and then the work:

    make modulator    # netlists the leaves and runs the whole modulator at tt, all three inputs
    make test         # netlists the leaves and runs the measurement tests

Each makes its own virtual environment under build/ (numpy and pytest, with the system's packages
visible) and the netlists, and `make modulator` draws the core first. On a clean clone of commit
55f772f with an empty HOME and the python3 on PATH (Python 3.11.7), outside `.ci/run`, `make test`
passed its 363 tests (20 s) and `make modulator` then ended with every row of the modulator bench
met (9 min 29 s). On commit 835b54b the same two commands passed 359 tests and met every row.

`make layout` draws the core into `build/layout/core.gds`, `make picture` writes
`doc/core_layout.png` from it, `make wiring` extracts the core and prints the wiring capacitance
of its sensitive nets, and `make crossings` runs the crossings of the ranges (outside CI, 37
minutes on 8 cores; `CASES="name ..."` runs some of them) into `build/crossings/`.
`make loop-samples` runs the loop bench over 30 mismatch samples at ff, -40 C, 1.98 V and the
loop rows over 30 samples at slow_cold and fast_hot (outside CI, about 4 minutes).
`make logic` runs the calibration logic's testbench on the model in Icarus, `make flow` the stock
OpenROAD flow on dsm_cal (into `build/flow/`), `make overload` the whole modulator's overload and
recovery at tt (into `build/overload/`, recorded in `doc/crossings.rst`), `make sensitivity` the
model's sensitivity run and `make datasheet` the datasheet's runs and curves (the last three
outside CI; `make -j8 datasheet sensitivity` runs their simulations side by side, and the
datasheet's model curves read the tt run of the sensitivity; on commit 835b54b, when the datasheet
still made a model run of its own, the two took 13 minutes). `make signoff` runs the whole
sign-off, and `.ci/run` is what CI runs: it installs make from Debian's packages when it is
missing, checks the tools, installs numpy and pytest into a virtual environment under build/ when
the Python on PATH lacks them, builds the netlists and the layout, runs the tests, runs `signoff
run` on `signoff/core.toml` and then `signoff/modulator.toml`, and prints `signoff/pending`. While
designing, run one bench at one corner, for example `signoff sim signoff/modulator.toml settling
--corner slow_cold`.

Cost of each bench and check, from the same run of `.ci/run` (commit cef6b4a) on 8 cores, one
thread a ngspice run:

| Bench or check | Runs in a sign-off | Time a run | Plan | How it was read |
|---|---|---|---|---|
| core.toml: DRC, LVS, extraction and the loop rows | 1 each, loop 3 | 12 s for the loop rows | | signoff's report |
| core.toml: two planted faults | 2 | 45 s together | | signoff's report |
| loop | 3 | 8 s to 10 s | 30 s | deck and log file times |
| settling (with settling_ss_hot) | 4 | 48 s to 55 s | 60 s | deck and log file times |
| startup (with startup_ss_hot) | 8 | 145 s to 180 s | 150 s | deck and log file times |
| modulator, with its frozen-model transient and noise deck | 12 | 477 s to 634 s CPU, median 548 s | 7 min | the bench's own CPU lines |
| calibration, with its noise deck and dsm_top on the model | 90 | 47 s to 74 s CPU, median 57 s | 60 s | the bench's own CPU lines |
| model (fit and prediction transients, noise deck, 656 conversions) | 3 | 143 s to 184 s CPU | 3 min | the bench's own CPU lines |
| logic | 1 | 12 s CPU | 30 s | the bench's own CPU line |
| flow | 1 | 161 s CPU | 6 min | the bench's own CPU line |
| switch | 1 | 7 s | | deck and log file times |
| clockgen | 3 | 7 s | | deck and log file times |
| comparator | 3 | 27 s to 28 s | | deck and log file times |
| modulator.toml: three planted faults | 3 | 345 s together | | signoff's report |

The modulator, calibration and model benches print the CPU time of each ngspice run, and a run's
figure above is their sum; the logic and flow benches print their own. The other benches print
none, so their figure is the time from the run folder's first file to the end of its log; with
eight runs at once on eight cores it is close to the CPU time, and it includes the few seconds that
loading the kit's models takes. The modulator configuration's spec check took 2029 s, and the whole
`.ci/run` 41 minutes 19 seconds and 251 CPU-minutes (user and system time of the run, from
`/usr/bin/time`), within the 60 minutes allowed but past the 30 minutes aimed at, so
`signoff/pending` keeps `cpu_budget`. The modulator runs are 109 of those CPU-minutes and the
calibration runs 86, against 85 and 62 in the `.ci/run` of commit ebde14d, before the op-amp took
80 uA and its switched-capacitor common-mode sense; which of its parts costs the time was not
measured. The modulator runs and the slowest model run are past their plan. Every drawn leaf that
joins the extracted runs will add to both: the extracted core writes each transistor finger as its
own device (`doc/design_notes.rst`).
