Design review
=============

The plan was reviewed before design work in readings that worked concrete cases through it:
headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU
time of the longest run. Each row below is a fault that a reading could show, the change made for
it, and the test or run that covers it. Status is "covered" where a row of
``signoff/modulator.toml`` or its locked limits runs the case today, and "unmet" where the case
still fails. Unmet cases are listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Every capacitor reset to vb refers the op-amp offset to the input, times
       (Cs + Cdac + Ctrim)/Cs = 3.06. A 12 mV (3 sigma) op-amp puts the worst of 30 samples near 25 mV.
     - high
     - Input pair of 60 um2 a device (pfet_01v8_lvt, W = 48 um, L = 1.25 um), budgeted at 1.6 mV sigma.
     - ``offset_before_trim`` over 30 samples at slow_cold and fast_hot (calibration bench).
     - covered
   * - 2
     - The pair's gate and Miller capacitance lower the feedback factor to about 0.33, so 60 dB of
       loop gain needs about 70 dB of op-amp gain at every corner.
     - high
     - Op-amp gain of 78 dB at every corner (loop bench in the ``.ci/run`` of commit 974d121). The
       loop bench prints the op-amp gain and the feedback factor.
     - ``loop_gain`` at every corner.
     - covered
   * - 3
     - Standard-threshold switches do not pass mid-rail levels at slow_cold, so the DAC step and the
       input sampling do not settle.
     - high
     - Input, vref and Cs short switches are low-threshold transmission gates, 3.9 kOhm worst case at
       slow_cold (switch bench in the ``.ci/run`` of commit 974d121).
     - ``switch_resistance`` at slow_cold; ``settling`` through the real DAC cell; ``density`` rows.
     - covered
   * - 4
     - A reset across Cint ties the gates to the output common mode and turns the pair off.
     - high
     - The reset shorts sum_p to sum_n, out_p to out_n and the op-amp's first-stage outputs, so the
       common mode and the pair's bias are kept.
     - ``reset_recovery`` at every corner (settling bench, see D3); the model bench fits the reset
       residue.
     - covered
   * - 5
     - gmin outweighs the pseudo-resistors, so a plain .op starves the pair.
     - high
     - The loop bench holds the summing nodes at vb through a DC servo that opens above a few hertz,
       and prints the saturation margins of the pair, the output stage and the tail.
     - ``loop`` bench, whose script fails on any margin at or below zero.
     - covered
   * - 6
     - In phase 1 the feedback factor is about 0.86, and a loop tuned in phase 2 alone can lose its margin there.
     - medium
     - The loop bench runs both switch states for the differential and the common-mode loop and reports the worse.
     - ``phase_margin`` and ``cmfb_phase_margin``.
     - covered
   * - 7
     - A trim step centred at 0.906 mV passes 1 mV for about one seed in seven.
     - medium
     - vt from equal res_high_po units 1.41 um wide, every trim unit its own instance; vref/34 at
       first, vref/33 since D7.
     - ``trim_mid_step``, ``trim_low``, ``trim_high`` over 30 samples.
     - covered
   * - 8
     - Fits in every calibration sample and faults at every corner push CI past 40 minutes.
     - medium
     - One transient a sample. The README records each bench's CPU time.
     - README; ``make sensitivity`` moves each fitted parameter over its corner spread
       (``doc/datasheet.rst``).
     - covered
   * - 9
     - The noise budget counted Cs alone.
     - medium
     - Budget of 450 uV rms from Cs, Cdac and the trim array, with the op-amp.
     - The .noise estimate of the extracted core in both switch states (``signoff sim
       datasheet/runs.toml noise`` on commit ebde14d): 395, 320 and 505 uV at tt, slow_cold and
       fast_hot against 450 uV (see D6).
     - unmet
   * - 10
     - With the Cs bottom plates floating in phase 2, Cs does not restore the summing nodes' common mode.
     - medium
     - The DAC and trim capacitors, driven in phase 2, restore it.
     - ``startup`` from either rail at every corner.
     - covered

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The calibration controller starts counting about 18 cycles after reset while the macro may
       still be starting. With bs stuck at 1 for 64 cycles, a -8 mV offset ends at code 32.
     - high
     - dsm_cal waits 128 clocked cycles after reset before its first integrator clear.
     - ``logic_bench``: cases with bs stuck at 1 for the first 64 cycles at -8 mV and -3 mV, and a
       check that the first clear comes at edge 130 after rst_n.
     - covered
   * - R2
     - The model's clipping level came from a small-signal deck. An op-amp that clips at 0.68 V
       differential passes the density rows but loses about 2.3 LSB at 0.6 V input.
     - high
     - The model bench fits clipping and leak from a transistor transient that drives the
       integrator past 0.75 V differential in both directions, at each corner.
     - ``inl`` (model bench); the fitted clip levels are printed as ``clip_high_v`` and
       ``clip_low_v``.
     - covered
   * - R3
     - Nothing tells the decimator which bit starts an incremental conversion, and two bits decided
       during the reset would add 1.76 mV.
     - medium
     - dsm_top states the clk edge, counted from the one that samples clear, on which the first
       conversion bit is valid (``FIRST_BIT_EDGE`` = 3).
     - ``logic_bench``: the bits from that edge on match a conversion started from a cleared
       integrator, bit for bit.
     - covered

Review of the first cut
-----------------------

The first cut (commit 801b018) was read as a design review: netlists, benches, measurement code, a
clean-clone run of ``.ci/run`` and a tt transient of the macro with its inner nodes; the work to
come (drawing, extraction, the model) was read for the faults that it will meet. C rows come from
the first reading, L rows from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - With Debian's own ``python3`` first on PATH and no numpy or pytest, ``pip install`` stops
       (externally managed environment) and ``.ci/run`` exits 1 before it builds.
     - high
     - ``.ci/run`` makes a virtual environment in build/venv when numpy or pytest is missing,
       installs them there and puts it first on PATH for the tests and the benches.
     - ``.ci/run`` on a clean clone of commit 4f8484b with an empty HOME and Debian's python3
       (3.13, numpy but no pytest) first on PATH: it made the environment and passed (README,
       Results).
     - covered
   * - C2
     - The trim rows had the least margin: the step from code 31 to 32 spanned 0.80 mV to 0.95 mV
       (limit 1 mV) and the shift to code 63 was 25.8 mV at fast_hot (limit 25 mV). Cs, Cdac and
       Cint were 4 x 4 um units against the trim array's 2 x 2 um ones; the kit's MIM model widens
       each side of a unit by 0.055 um to 0.245 um over the capacitor corners, so the ratio of the
       two unit sizes moved by 8.9% between corners. The bench referred drift to the input through
       a fixed Cs/Cint of 0.5.
     - high
     - Every ratio-critical capacitor is now built of the trim array's 2 x 2 um unit (Cs and Cdac 60
       units a side, Cint 120), so the geometry term is gone. The bench measures the integrator
       gain from the DAC steps of the same transient. In the trim array each side's top-plate rows
       (metal5) run over their own units, a grounded mesh fills the gaps between them and the bit
       lines, and each bit's p-side and n-side switches are mirrored about its inverter so that
       their gate lines match.
     - ``trim_low``, ``trim_high`` and ``trim_mid_step`` over 30 samples at slow_cold and fast_hot
       on the extracted core: -27.31 mV, 26.54 mV and 0.759 mV to 0.836 mV, margins of 9.3%, 6.2%
       and 16% (README, Results).
     - covered
   * - C3
     - The settling bench stepped the integrator up only; the output stage's NMOS and its 40 uA PMOS
       source slew differently, so the downward step was not measured.
     - medium
     - ``benches/settling.sp`` steps up at cycle 4 and down at cycle 10 in one deck and prints the
       worse error.
     - ``settling`` at every corner.
     - covered
   * - C4
     - Every bench fed ibias from an ideal current source.
     - medium
     - The bias current now comes through 5 MOhm in parallel with 0.2 pF, the output of a current
       mirror of the chip's bias block, stated beside it in each deck.
     - Every bench that takes ibias.
     - covered
   * - C5
     - No transistor run drove the full input range (xin = +-2/3) or the common-mode ends other than
       each corner's own.
     - medium
     - The modulator runs at xin = +-2/3 at slow_cold and fast_hot and at the common-mode ends, as
       part of the crossings.
     - ``make crossings``, recorded in ``doc/crossings.rst``: within 0.67 counts of ideal at all
       eight runs.
     - covered
   * - C6
     - CI took 18.7 minutes and 143 CPU-minutes, 80 of them in 90 calibration runs; the extracted
       core, DRC, LVS and the faults add to it.
     - medium
     - The calibration bench solves at reltol 3e-4 with KLU and a 50 ns step cap over 58 cycles
       (ten segments). On the schematic it took 58 s to 60 s of CPU a sample; on the extracted core,
       whose fingers are separate devices (294 transistors against 202), it takes 89 s to 144 s
       (median 109 s) in the ``.ci/run`` of commit 0ffc1f1, and the modulator runs take 326 s to
       391 s. Gear integration took 190 s against 123 s, a 20 ns step cap 123 s against 102 s. The
       40 s target is not met; with the model, the logic, the flow and four planted faults CI took
       36.5 minutes on 8 cores.
     - README, bench costs; ``cpu_budget`` in ``signoff/pending``.
     - unmet
   * - L1
     - The loop bench read saturation margins from device probes, which an extracted netlist does
       not have (its devices are renumbered), so the loop rows would fail on the drawn core.
     - high
     - The margins come from the voltages of nets labelled in the layout's top cell (tail, d_p, d_n,
       vbp) against floors stated in ``dsm/loop.py``: each the worst saturation voltage over the
       corners plus 20 mV. The bench reads the extracted netlist's names (``xcore.xopamp_tail``), so
       it runs on the extracted core only.
     - ``loop`` rows of both configurations at every corner; ``tests/test_loop.py``.
     - covered
   * - L2
     - The estimated wire loads of the op-amp and trim schematics are ideal capacitors, which fail
       LVS.
     - high
     - The loads are gone from both schematics and from the parents; the extraction stands for them.
     - ``lvs`` of ``signoff/core.toml``.
     - covered
   * - L3
     - The calibration bench measured codes 32, 31, 0 and 63 only, which give bit 5 and the sum of
       bits 0 to 4; a 2 mV carry step inside bits 0 to 4 would pass every trim row.
     - high
     - Each sample's transient has a segment for each bit from code 0; the bench prints the six
       weights and the largest step at any carry.
     - ``calibration`` bench (weight0_mv to weight5_mv, carry_step_max_mv); ``residual_offset``
       on the model with the six measured weights.
     - covered

Review of the built specification
---------------------------------

The project at commit 7a7e428 was read as a design review, with a clean-clone ``.ci/run`` beside
it, one loop run at ss, 125 C and 1.62 V, and two short start-up transients at tt. D rows are its
findings; P2 and P3 come from the review of the plan beyond the specification, and bear on the
model check and the cost of CI. Figures named "extracted" come from ``signoff sim`` on the drawn
core of the commit that made the fix; the final ``.ci/run`` of that work was of commit ebde14d.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The modulator bench fitted the model on the same transistor run that ``model_agreement``
       then compared it with, so the row could not fail; its inputs (0, +-0.5) gave short bit
       patterns.
     - high
     - The model bench fits the model on its own driven-integrator transient in the same command
       bench, and the modulator bench compares the frozen model with the macro. A project row runs
       the comparison at 0.3137 of full scale, whose bits repeat in no short cycle.
     - ``model_agreement`` and ``model_agreement_irregular`` at every corner.
     - covered
   * - P2
     - A 2% error in the model's gain moves a 128-cycle count by 0.4 to 0.64, so no count row can
       catch it.
     - high
     - A one-step prediction: the SystemVerilog model (``model/dsm_predict_tb.sv`` in Icarus) takes
       each cycle's settled output, bit and input of a transistor run other than the fit and
       predicts the next settled output. The fit takes a term in the output's square.
     - ``model_prediction`` (at most 0.5 mV) at every corner; the planted fault
       ``tests/faults/model_input_gain_high.patch`` (input gain 2% high) reads 2.85 mV at tt.
     - covered
   * - D2
     - The calibration bench's integrator gain read about 1% high, because the drift fit took the
       term in step with the DAC bit into the DAC step.
     - medium
     - The bench reads the voltage across Cint late in phase 1, where the bit's feedthrough and
       settling tail have gone, as the model bench does.
     - ``tests/test_benches.py``: a waveform with a +-2 mV bit-sign term at the strobe returns the
       true gain. Without mismatch the bench reads 0.49715, 0.49762 and 0.49652 at tt, slow_cold
       and fast_hot against the model bench's 0.49706, 0.49748 and 0.49645 (within 0.03%; both
       by ``signoff sim`` on commit 5f82dee with this bench, before the op-amp changed).
     - covered
   * - D3
     - ``reset_recovery`` ran at slow_cold only, where the reset error is smallest.
     - medium
     - The row runs at every corner.
     - ``reset_recovery`` at tt, slow_cold and fast_hot.
     - covered
   * - D4
     - The start-up deck set the summing nodes by ``.ic`` while the supply was at 0 V, so the PMOS
       switch wells forward-biased and the count began wherever the ramp left the nodes.
     - medium
     - A bench-only switch holds both summing nodes at the named rail and opens at the end of the
       supply ramp; the script reads their common mode at that instant and fails a run more than
       50 mV from the rail.
     - ``startup`` at every corner from both rails, with ``release_cm_error_mv`` printed;
       ``tests/test_startup.py``.
     - covered
   * - D5
     - The common-mode loop left the outputs 150 mV to 190 mV below vref at ss, 125 C, 1.62 V and
       at ff, 125 C with high passives, and the degenerated sense was not linear over the swing
       (0.735 V to 0.867 V at tt, xin = 0.5).
     - high
     - The outputs are averaged by two 1 MOhm resistors with 50 fF across each, and both sense
       pairs compare the average with vref on one tail each; the CMFB mirror is L = 1 um
       (``doc/design_notes.rst``, "Common-mode loop without gain at the hot crossings").
     - ``output_common_mode`` (at most 50 mV, end of phase 2, every corner and input): 12.5 mV at
       worst in the ``.ci/run`` of commit ebde14d; ``startup_ss_hot`` (16 cycles); ``cmfb_phase_margin`` in
       both switch states; the crossings in ``doc/crossings.rst``.
     - covered
   * - D6
     - The ``.noise`` estimate was 539, 431 and 706 uV against 450 uV, and the model took kT/C
       alone.
     - medium
     - The first-stage loads are two fingers of L = 4.29 um and the Miller capacitors 1 pF
       (three attempts in ``doc/design_notes.rst``, "Noise of the first-stage loads"). The model's
       noise is the ``.noise`` estimate of its corner, which the model bench prints with its
       source.
     - ``make datasheet`` noise, extracted: 395, 320 and 505 uV at tt, slow_cold and fast_hot.
       The larger capacitors cost settling at two 125 C crossings (0.30% and 0.18% against 0.1%,
       ``crossing_hot_settling``).
     - unmet at fast_hot (``noise_budget``)
   * - D7
     - The trim rows kept 6.2% and 9.3% of margin on the extracted core.
     - medium
     - vt = vref/33 (33 of the row's 34 units divide; the unit at the vref end is shorted), which
       centres the step between the code-63 shift and the 1 mV step bound after D2.
     - ``trim_low``, ``trim_high`` and ``trim_mid_step`` over 30 samples at slow_cold and fast_hot
       in the final ``.ci/run`` (README, Results): -28.42 mV, 27.64 mV and 0.8751 mV at worst, margins of 14%, 11% and 12%.
     - covered
   * - D8
     - CI took 36 minutes, 165 of its 256 CPU-minutes in 90 calibration runs of 109 s (median).
     - medium
     - The calibration transient is 32 cycles (segments of two cycles, the reset inside phase 1)
       against 58, with the same reltol.
     - The final ``.ci/run`` (README, Costs): a calibration run takes 34 s to 51 s of CPU a sample (median 41 s, 90 runs), against 109 s before.
     - covered
   * - P3
     - The added runs (a fourth input, frozen-model transients, a model fault) would take CI past
       45 minutes.
     - high
     - The shorter calibration transient pays for the added runs; each new bench's cost was
       measured at one corner before it entered CI (model bench 111 s to 128 s, modulator runs
       with their frozen-model transient about 420 s, start-up 125 s to 150 s a run).
     - The final ``.ci/run`` (README, Costs): 33 minutes 12 seconds and 193 CPU-minutes, within the 60 minutes allowed; past the 30 minutes aimed at, so ``cpu_budget`` stays in ``signoff/pending``.
     - covered; 30-minute aim unmet
   * - D9
     - Every deck named one machine's kit path in its ``.lib`` line.
     - low
     - The decks reach the kit through ``$PDK_ROOT``.
     - ``tests/test_decks.py``: no deck names an absolute path, and every ``.lib`` line goes through
       ``$PDK_ROOT``.
     - covered

Review of the repairs
---------------------

The project at commit 7c6f728 was read once more as a design review, starting from its README as a
newcomer would, with loop-deck runs at ff, -40 C, 1.98 V over its mismatch samples, a ``.noise``
run of the common-mode averaging network, the settling and loop decks at the hot crossings, and
the README's two commands on a clean clone. E rows are its findings. Figures named "extracted"
come from ``signoff sim`` on the drawn core as it stands since commit e879c02: the loop's crossover
and the noise from ``make datasheet`` on commit 835b54b, the ss, 125 C, 1.62 V figures from ``make
crossings`` on commit 6ba246e, and the loop gain and power from the same runs. The final
``.ci/run``, on a clean clone of commit cef6b4a, ended ``SIGNOFF PASS`` for both configurations
with every row met, and its figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - The common-mode loop averaged the outputs through res_xhigh_po, whose ngspice body is a
       behavioural element: no noise in ``.noise``, no temperature coefficient, and an averaging
       node at 1.41e15 V in the loop deck's phase-1 operating point at ff, -40 C, 1.98 V (mismatch
       sample 2). Each ``.ac`` solved its own operating point while the headroom guard read a
       separate ``.op``, and the noise guard accepted any resistor body's noise.
     - high
     - A switched-capacitor common-mode sense: 1.2 pF from each output to vcms, and 0.47 pF a
       side emptied at vref in phase 2 and placed between the outputs and vcms in phase 1. No
       res_xhigh_po remains in any circuit. The loop and noise decks hold vcms at the outputs'
       average through their DC servo, and bench switches hold it there for a transient's
       operating point and open before the first clock edge. Every analysis that gives a row
       prints the operating point it solved (reverse-biased sensor diodes keep it), and
       ``dsm/guard.py`` fails a run whose vcms is more than 0.2 V from vref. The noise estimate
       requires noise from each poly resistor instance that the netlist gives.
     - ``tests/test_guard.py`` (a log with the node at 1.41e18 mV), ``tests/test_loop.py`` (one
       analysis of eight with the node at 1.41e15 V), ``tests/test_noise_estimate.py`` (averaging
       resistors that give only their contacts' noise, one silent divider unit);
       ``make loop-samples`` (30 samples at ff, -40 C, 1.98 V and at slow_cold and fast_hot:
       vcms within 33.3 mV of vref, every loop row met); the output common mode in the
       ``output_common_mode`` row and in every crossing's transients (within 23.7 mV,
       doc/crossings.rst).
     - covered
   * - E2
     - The pair's tail was a fixed 2:1 mirror of the 10 uA bias. The loop crossed over at
       5.7 MHz to 8.5 MHz against 10 MHz, and the settling row missed at hot cases on every
       process (0.30% at ss, 125 C, 1.62 V).
     - medium
     - The tail carries 80 uA (eight times the master), the pair is 96 um in eight fingers, the
       vb replica is two of its fingers at 10 uA (the pair's density, with the same 25 kOhm
       head), three quarters of each load are fixed by a new mirror and a quarter is set by the
       common-mode loop, the sense pairs are 6 um wide, and the Miller capacitors 1.6 pF.
     - Crossover in phase 2, extracted: 12.9 MHz (tt), 15.3 MHz (slow_cold), 11.2 MHz (fast_hot),
       11.0 MHz (ss, 125 C, 1.62 V); ``settling_ss_hot`` row; settling at 125 C on each process
       and supply end in ``make crossings`` (0.0062% at worst, ss, 1.62 V, sample 1); loop gain
       66.15 dB worst (10.25% margin); noise estimate 338, 268 and 433 uV at tt, slow_cold and
       fast_hot; power 0.412 mW at tt.
     - covered
   * - E3
     - The comparator's mismatch samples were judged at a fixed ±1 mV, which their own offset
       exceeds, so their delays went unread.
     - medium
     - The comparator bench bisects each run's offset in the same simulation and checks the
       decisions and delay at offset ±1 mV and ±0.4 V (``dsm/comparator.py``).
     - ``tests/test_comparator.py`` (known offsets of both signs); the comparator bench over
       30 samples at tt (sigma 7.41 mV, all decisions right); datasheet, Comparator offset.
     - covered
   * - E4
     - Five leaf schematics were written by Python programs, so an edit in xschem was lost at the
       next ``make``.
     - medium
     - The schematics are the sources, with instance arrays for repeated units and the reason
       for each size beside its device; the writers are gone.
     - The netlists of commit 7c6f728 and the new ones compared device by device, equal
       (doc/design_notes.rst, "Leaf schematics edited as schematics").
     - covered
   * - E5
     - On a clean clone with an empty HOME, ``make test`` stopped without pytest and
       ``make modulator`` without the drawn core.
     - medium
     - The Makefile makes its virtual environment under build/ (numpy and pytest, the system's
       packages visible) and puts it first on PATH for every recipe; ``modulator`` depends on the
       layout; ``.ci/run`` calls ``make all``, ``make test`` and ``make signoff``.
     - Both commands on a clean clone with an empty HOME (README, Running).
     - covered

Review of the documents
-----------------------

The README and datasheet of commit 8c43e8d were read against ``doc/crossings.rst`` and the
benches' input drive; the F row is the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - bs stated 6 to 12 ns after clk; the crossings read 5.0 to 12.2 ns. Input source unstated.
     - low
     - bs cites the comparator_delay bound; the datasheet gives the 100 Ohm source and Cs's charge.
     - ``comparator_delay`` row; ``make crossings`` on commit 6ba246e
     - covered
