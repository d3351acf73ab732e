Design review
=============

The plan was reviewed before design work in readings that worked concrete cases through it:
headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU
time of the longest run. Each row below is a fault that a reading could show, the change made for
it, and the test or run that covers it. Status is "covered" where a row of
``signoff/modulator.toml`` or its locked limits runs the case today, and "pending" where the part
that the case needs is not built yet. Pending parts are listed in ``signoff/pending``.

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
     - ``reset_recovery`` at slow_cold (settling bench). The model's reset is pending with the model.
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
     - vt = vref/34 from 34 equal res_high_po units 1.41 um wide, every trim unit its own instance.
     - ``trim_mid_step``, ``trim_low``, ``trim_high`` over 30 samples.
     - covered
   * - 8
     - Fits in every calibration sample and faults at every corner push CI past 40 minutes.
     - medium
     - One transient a sample. The README records each bench's CPU time.
     - README; the model's sensitivity run is pending with the model.
     - pending
   * - 9
     - The noise budget counted Cs alone.
     - medium
     - Budget of 450 uV rms from Cs, Cdac and the trim array, with the op-amp.
     - The .noise estimate, pending.
     - pending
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
     - The controller must wait 128 clocked cycles after reset before its first integrator clear.
     - A logic-bench case with bs stuck at 1 for the first 64 cycles.
     - pending
   * - R2
     - The model's clipping level came from a small-signal deck. An op-amp that clips at 0.68 V
       differential passes the density rows but loses about 2.3 LSB at 0.6 V input.
     - high
     - Clipping and leak are to be fitted from a transistor transient that drives the integrator past
       0.75 V differential in both directions, at each corner.
     - The model's fit bench and the INL row.
     - pending
   * - R3
     - Nothing tells the decimator which bit starts an incremental conversion, and two bits decided
       during the reset would add 1.76 mV.
     - medium
     - dsm_top will state the clk edge, counted from the one that samples clear, on which the first
       conversion bit is valid, and check it in the logic bench.
     - The logic bench through dsm_top.
     - pending
