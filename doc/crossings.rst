Crossings of the ranges
=======================

The sign-off's corners put the supply, temperature and passives of each process at its own end of
the ranges. The crossings put them at the other ends: each block's bench at the cases below, and the
whole modulator at the full input range. They run once, outside CI, by ``make crossings``
(``crossings/run_crossings.py`` with ``crossings/crossings.toml``, which includes
``signoff/modulator.toml`` and adds the two corners with the other passives), and write their
figures to ``build/crossings/figures.csv`` and a folder a case.

Every figure here comes from one run of ``make crossings`` on commit ebde14d, on 2026-12-25,
with the drawn and extracted core and the other cells as schematics (the op-amp with its averaging
common-mode sense, the held start-up deck and vt = vref/33). Calibration ran 2 mismatch samples a
case, start-up ran from both rails with the 2 samples, and the other block benches ran nominal and
with the 2 samples; each cell is the worst of them. Cases that had not finished when these notes
were written are marked below.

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
     - 65.9
     - 64.6
     - 68.9
     - 67.9
     - 66.8
     - 68.8
     - 68.8
     - 65.7
     - 65.7
     - dB
   * - phase_margin (>= 55)
     - 91.9
     - 84.7
     - 89.7
     - 88.7
     - 92.6
     - 96.3
     - 96.3
     - 85.2
     - 85.2
     - deg
   * - cmfb_phase_margin (>= 45)
     - 70.4
     - 61.9
     - 66.0
     - 64.9
     - 71.0
     - 73.9
     - 73.9
     - 61.9
     - 61.9
     - deg
   * - loop bench output common mode (within +-50)
     - -32.7
     - -4.2
     - -1703.6
     - -11.1
     - 3.3
     - -13.1
     - -13.1
     - 6.2
     - 6.2
     - mV
   * - settling (<= 0.1)
     - 0.3046
     - 0.06221
     - 0.00669
     - 0.01033
     - 0.1839
     - 0.0387
     - 0.04063
     - 0.04354
     - 0.04363
     - %
   * - startup (<= 64)
     - 16
     - 14
     - 13
     - 12
     - 18
     - 15
     - 14
     - 14
     - 14
     - cycles
   * - trim_low (<= -25)
     - -28.94
     - -28.89
     - -28.91
     - -28.91
     - -28.93
     - -28.97
     - -28.97
     - -28.89
     - -28.89
     - mV
   * - trim_high (>= 25)
     - 28.13
     - 28.09
     - 28.08
     - 28.08
     - 28.12
     - 28.11
     - 28.11
     - 28.09
     - 28.09
     - mV
   * - trim_mid_step (0.01 to 1)
     - 0.843
     - 0.821
     - 0.825
     - 0.828
     - 0.838
     - 0.856
     - 0.857
     - 0.816
     - 0.816
     - mV
   * - offset_before_trim (+-20)
     - -8.86
     - -9.00
     - -8.79
     - -9.28
     - -8.56
     - -8.79
     - -8.79
     - -8.95
     - -8.95
     - mV
   * - residual_offset (<= 1.5)
     - 0.237
     - 0.114
     - 0.590
     - 0.232
     - 0.338
     - 0.588
     - 0.582
     - 0.163
     - 0.163
     - mV
   * - reset_recovery (<= 0.1)
     - 0.009
     - 0.061
     - 0.012
     - 0.018
     - 0.041
     - 0.014
     - 0.015
     - 0.058
     - 0.077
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

An empty cell is a bench that the case does not run. "Loop bench output common mode" is the largest distance of the outputs' common
mode from vref at the loop bench's operating point in either switch state.

The whole modulator at xin = +-2/3 met every row that it prints at all four of its cases (slow_cold
and fast_hot at their own common mode, slow_cold at 0.6 V and fast_hot at 1.2 V): the ones in each
128-cycle window differ from the ideal count by 0.67 at most (the quantisation of 2/3 in 128
cycles), the frozen model agrees within 1 count, the outputs' common mode stays within 12.6 mV of
vref at slow_cold at either common mode, and the power is 0.249 mW at slow_cold and 0.348 mW at
fast_hot. At fast_hot the common-mode error read 0.59 mV to 0.81 mV, which signoff refused as
lacking a unit prefix; the modulator bench now lists the figure as printed (commit 9cc9cee).

Misses and thin margins
-----------------------

- Settling at ss, 125 C and 1.62 V (ss hot) reads 0.30% and at ff, 125 C, 1.98 V with high
  passives (ff high) 0.18%, against the settling row's 0.1%. The Miller capacitors grew from
  0.53 pF to 1 pF for noise, and at 125 C the slew and the crossover fall with the tail current
  (``doc/design_notes.rst``). Neither corner is one of ``signoff/modulator.toml``; the case stands in
  ``signoff/pending`` as ``crossing_hot_settling``.
- One mismatch sample of the loop bench at ff, -40 C, 1.98 V (ff cold, sample 2) finds a phase-1
  operating point with the outputs' common mode 1.70 V below vref, which no supply can give, and
  its loop gain then never crosses 0 dB; its phase-2 point is 0.4 mV from vref. The nominal run and
  the other sample hold. The spurious point has not been traced; the case stands in
  ``signoff/pending`` as ``crossing_ff_cold_loop_sample``.
- The comparator's mismatch samples make wrong decisions at ±1 mV in every case that runs the
  comparator bench (1 or 2 of 2 samples), so their delays are not read; the nominal runs make
  none. The comparator's offset under mismatch passes 1 mV, which a first-order loop tolerates
  (it acts like an offset of the integrator's output), and the comparator row of the
  specification is judged without mismatch. Listed as ``crossing_comparator_mismatch``.
- The start-up crossings that had missed before now hold: from either rail the operating point is
  reached in 16 cycles at ss hot and 18 at ff high (was: not read), with the summing nodes
  released within 1 mV of their rail. ``startup_ss_hot`` is a row of ``signoff/modulator.toml``.
- The outputs sit within 33 mV of vref at every crossing's nominal operating point (ss hot the
  worst).
- The clock gap is 2.55 ns at ff cold (limit 2 ns), met with the least margin of the crossings.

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
