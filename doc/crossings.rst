Crossings of the ranges
=======================

The sign-off's corners put the supply, temperature and passives of each process at its own end of
the ranges. The crossings put them at the other ends: each block's bench at the cases below, and the
whole modulator at the full input range. They run once, outside CI, by ``make crossings``
(``crossings/run_crossings.py`` with ``crossings/crossings.toml``, which includes
``signoff/modulator.toml`` and adds the two corners with the other passives), and write their
figures to ``build/crossings/figures.csv`` and a folder a case.

Every figure here comes from one run of ``make crossings`` on commit e7410a4, on 2026-12-24, with
the drawn and extracted core and the other cells as schematics. Its four common-mode cases failed
to start, because the switch, clock and comparator decks take no common mode and signoff refuses a
setting that a deck never uses; they were run again on commit 12091e3 with the benches that take
one (loop, settling, start-up and calibration), by ``python3 crossings/run_crossings.py`` with
their names. The circuits, layout scripts and benches are the same in both commits and in 4f8484b
(12091e3 changed comments of ``layout/core.tcl``, the runner, and added the row
``startup_ss_hot``, which the reruns also ran). Calibration ran 2 mismatch samples a case; start-up
ran from both rails and with the 2 samples.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Case
     - Corner and setting
     - Conditions
   * - ss_hot_low_supply
     - slow_cold, temp = 125
     - ss, 125 C, 1.62 V, high passives, 1.2 V common mode
   * - ff_hot_low_supply
     - fast_hot, vdd = 1.62
     - ff, 125 C, 1.62 V, low passives, 0.6 V common mode
   * - ff_cold_high_supply
     - fast_hot, temp = -40
     - ff, -40 C, 1.98 V, low passives, 0.6 V common mode
   * - ss_low_passives
     - ss_low_passives
     - ss, -40 C, 1.62 V, low resistors and capacitors, 1.2 V common mode
   * - ff_high_passives
     - ff_high_passives
     - ff, 125 C, 1.98 V, high resistors and capacitors, 0.6 V common mode
   * - slow_cold_vcm_0.6, slow_cold_vcm_0.9
     - slow_cold, vcm = 0.6 and 0.9
     - the slow corner at the other common modes
   * - fast_hot_vcm_0.9, fast_hot_vcm_1.2
     - fast_hot, vcm = 0.9 and 1.2
     - the fast corner at the other common modes
   * - modulator_*
     - slow_cold and fast_hot at their own common mode, slow_cold at 0.6 V and fast_hot at 1.2 V
     - the whole modulator at xin = +2/3 and -2/3 (+-0.6 V differential)

Figures
-------

Each cell is the worse of the case's runs; the calibration rows give the worse of the 2 samples.
"ss hot" is ss_hot_low_supply, "ff hot" ff_hot_low_supply, "ff cold" ff_cold_high_supply, "ss
low" ss_low_passives, "ff high" ff_high_passives, "sc 0.6" and "sc 0.9" the slow_cold common-mode
cases, "fh 0.9" and "fh 1.2" the fast_hot ones.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 8 8 8 8 8 8 8 8

   * - Row (limit)
     - ss hot
     - ff hot
     - ff cold
     - ss low
     - ff high
     - sc 0.6
     - sc 0.9
     - fh 0.9
     - fh 1.2
     - unit
   * - loop_gain (>= 60)
     - 67.2
     - 66.5
     - 69.0
     - 68.3
     - 68.3
     - 68.7
     - 68.7
     - 67.7
     - 67.7
     - dB
   * - phase_margin (>= 55)
     - 82.2
     - 74.2
     - 79.3
     - 77.7
     - 83.6
     - 88.5
     - 88.5
     - 74.7
     - 74.7
     - deg
   * - cmfb_phase_margin (>= 45)
     - 77.1
     - 64.8
     - 51.1
     - 62.6
     - 68.4
     - 69.8
     - 69.8
     - 61.1
     - 61.1
     - deg
   * - settling (<= 0.1)
     - 0.018
     - 0.0008
     - 0.0019
     - 0.0036
     - 0.0020
     - 0.0091
     - 0.0094
     - 0.0007
     - 0.0007
     - %
   * - startup (<= 64)
     - not read
     - 9
     - 12
     - 10
     - not read
     - 44
     - 13
     - 11
     - 11
     - cycles
   * - trim_low (<= -25)
     - -27.80
     - -27.64
     - -27.65
     - -27.66
     - -27.79
     - -27.82
     - -27.82
     - -27.64
     - -27.64
     - mV
   * - trim_high (>= 25)
     - 26.99
     - 26.86
     - 26.87
     - 26.87
     - 27.00
     - 26.99
     - 26.99
     - 26.86
     - 26.86
     - mV
   * - trim_mid_step (0.01 to 1)
     - 0.812
     - 0.782
     - 0.785
     - 0.788
     - 0.803
     - 0.817
     - 0.812
     - 0.779
     - 0.780
     - mV
   * - offset_before_trim (+-20)
     - 7.49
     - 7.96
     - 8.01
     - 8.00
     - 7.56
     - 7.58
     - 7.58
     - 7.97
     - 7.97
     - mV
   * - reset_recovery (<= 0.1)
     - 0.063
     - 0.064
     - 0.012
     - 0.013
     - 0.068
     - 0.019
     - 0.018
     - 0.085
     - 0.081
     - %
   * - switch_resistance (<= 5)
     - 2.04
     - 1.35
     - 0.82
     - 3.89
     - 0.97
     -
     -
     -
     -
     - kOhm
   * - clock_gap (>= 2)
     - 6.55
     - 4.62
     - 2.55
     - 5.86
     - 3.25
     -
     -
     -
     -
     - ns
   * - clock_phase2 (>= 230)
     - 239.6
     - 242.6
     - 245.8
     - 240.6
     - 244.7
     -
     -
     -
     -
     - ns
   * - comparator_errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     -
     -
     -
     - decisions
   * - comparator_delay (1 to 200)
     - 12.2
     - 8.6
     - 5.0
     - 11.1
     - 6.2
     -
     -
     -
     -
     - ns

The whole modulator at xin = +-2/3 met every row that it prints at all four of its cases: the ones
in each 128-cycle window differ from the ideal count by 0.67 at most (the quantisation of 2/3 in
128 cycles), and the power is 0.247 mW at slow_cold and 0.347 mW at fast_hot, either common mode.
Each of its eight runs took 399 s to 481 s of CPU. ``model_agreement`` and the residual-offset rows
print nothing yet (the model and the controller are not built).

The start-up figures above were read with the earlier start-up deck, which set the summing nodes
by ``.ic`` while the supply was still at 0 V. The deck now holds them at the named rail until the
end of the supply ramp, and the crossings have not been run again with it.

Misses and thin margins
-----------------------

- Start-up at ss, 125 C and 1.62 V (ss hot, and slow_cold at 0.6 V common mode with the row
  below): from either rail the run ends with the outputs 150 mV to 190 mV below vref and the
  summing nodes 10 mV to 15 mV from vb, past the start-up bench's bounds of 100 mV and 50 mV, so no
  cycle count is read. The loop bench of the same case reads the output common mode 161 mV below
  vref with every headroom above its floor: the common-mode loop's static error, which the loop
  bench of the CI run (commit 4f8484b) reads as 28 mV at slow_cold, 36 mV at tt and 45 mV at
  fast_hot, grows with temperature at ss. The case is kept as the row
  ``startup_ss_hot`` of ``signoff/modulator.toml`` (slow_cold with temp = 125) and stands in
  ``signoff/pending``; the common-mode loop is to be mended.
- Start-up at ff, 125 C, 1.98 V with high passives (ff high): from one rail the run ends with the
  summing nodes 42 mV from vb and the outputs 182 mV from vref, and one mismatch sample takes 63
  cycles against the limit of 64. This corner is not one of ``signoff/modulator.toml``; the case
  stands in ``signoff/pending`` as ``crossing_ff_high_passives``.
- Start-up at slow_cold with 0.6 V common mode takes 44 cycles from one rail, against 13 at
  0.9 V and 15 at the corner's own 1.2 V (the CI run).
- The common-mode loop's phase margin is 51.1 deg at ff cold (limit 45 deg) and the clock gap
  2.55 ns there (limit 2 ns): met, with the least margin of the crossings.
- The reset error rises from 0.0009% at slow_cold to 0.063% to 0.085% at 125 C (limit 0.1%).

Overload
--------

``make overload`` drives the whole modulator past its input range at tt, through
``crossings/overload.toml`` (which includes ``signoff/modulator.toml``) and the command bench
``dsm/overload_bench.py``, into ``build/overload/``. After a 2-cycle reset and 32 cycles at
+0.6 V differential, the input steps to +0.9 V for 64 cycles, returns to +0.6 V for 192 cycles,
steps to +0.9 V for another 64 cycles and returns to +0.6 V through a 2-cycle clear (rst) and
128 cycles. The same sequence then runs at the negative inputs after 16 cycles at -0.6 V, 948
cycles in all. Each input step falls in the middle of phase 2, and the trim code is 32.

Three rows judge the run. The saturation row counts the ones short of the ideal in each 64-cycle
overload. The recovery row gives the cycles after the return to ±0.6 V from which every 128-cycle
window is within 3 counts of ideal, read over the windows that start in the first 64 cycles; a
loop that is still outside the bound at cycle 64 reads 65. The clear row compares the 128-cycle
count after the clear with ideal.

The figures below come from the run of ``make overload`` on commit ebde14d, with the drawn and
extracted core and the other cells as schematics. The ngspice run took 830 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (limit)
     - Positive
     - Negative
     - Unit
   * - overload_saturation, ones short of ideal in each overload (<= 3)
     - 1 and 0
     - 0 and 0
     - counts
   * - Ones in each overload (ideal 64 and 0)
     - 63 and 64
     - 0 and 0
     - ones
   * - overload_recovery (<= 64)
     - 0
     - 0
     - cycles
   * - Ones in the window that starts 64 cycles after the return (ideal 106.67 and 21.33)
     - 107
     - 21
     - ones
   * - overload_clear, count after the clear against ideal (<= 3)
     - 0.67
     - 0.67
     - counts
   * - Largest differential output over the sequence
     - 0.950
     - 0.851
     - V

The bitstream saturates in every overload (the first positive overload holds one low decision in
its 64 cycles), and every 128-cycle window from the return on is within 0.67 counts
of ideal (the quantisation of 2/3 in 128 cycles) in both directions, so the loop does not latch and
needs no clear to recover. The run was made at tt only.
