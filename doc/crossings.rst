Crossings of the ranges
=======================

The sign-off's corners put the supply, temperature and passives of each process at its own end of
the ranges. The crossings put them at the other ends: each block's bench at the cases below, the
settling bench at 125 C on each process at both supply ends, and the whole modulator at the full
input range. They run once, outside CI, by ``make crossings`` (``crossings/run_crossings.py`` with
``crossings/crossings.toml``, which includes ``signoff/modulator.toml`` and adds the two corners
with the other passives), and write their figures to ``build/crossings/figures.csv`` and a folder a
case; ``python3 crossings/run_crossings.py --gather`` gathers the figures again from the folders
without running a case. Either exits 1 when a case that it was asked for has no figures, or a run's
log is missing or lacks one of the figures that its bench prints (``tests/test_crossings.py``).

Every figure here comes from one run of ``make crossings`` on commit 6ba246e, on 2026-12-25 (37
minutes on 8 cores), with the drawn and extracted core and the other cells as schematics: the
op-amp with its 80 uA tail and switched-capacitor common-mode sense. Its figures were gathered once
more with the loop's and the settling transient's printed figures of every mismatch sample
(``--gather`` on commit f816933, which added them). Calibration ran 2 mismatch samples a case, start-up ran from
both rails, and the other block benches ran nominal and with the 2 samples; each cell is the worst
of them. The settling bench of each case also ran the ``settling_ss_hot`` row's run, at 125 C with
the case's other settings, and its cells include it. Every case completed.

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
   * - settling_tt_hot_1.62, settling_tt_hot_1.98
     - tt, temp = 125, vdd = 1.62 and 1.98
     - the settling bench only
   * - settling_ss_hot_1.62, settling_ss_hot_1.98
     - slow_cold, temp = 125, vdd = 1.62 and 1.98
     - the settling bench only, high passives
   * - settling_ff_hot_1.62, settling_ff_hot_1.98
     - fast_hot, vdd = 1.62 and 1.98
     - the settling bench only, low passives
   * - modulator_*
     - slow_cold and fast_hot at their own common mode, slow_cold at 0.6 V and fast_hot at 1.2 V
     - the whole modulator at xin = +2/3 and -2/3 (+-0.6 V differential)

Block benches
-------------

"ss hot" is ss_hot_low_supply, "ff hot" ff_hot_low_supply, "ff cold" ff_cold_high_supply, "ss
low" ss_low_passives, "ff high" ff_high_passives, "sc 0.6" and "sc 0.9" the slow_cold common-mode
cases, "fh 0.9" and "fh 1.2" the fast_hot ones. A limit in brackets is the row's; the crossover's
10 MHz is the architecture's aim, and the common-mode node's 200 mV is the bench guard's.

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
     - 66.03
     - 64.79
     - 69.26
     - 68.48
     - 66.99
     - 69.25
     - 69.25
     - 66.15
     - 66.15
     - dB
   * - phase_margin (>= 55)
     - 74.5
     - 62.9
     - 68.4
     - 70.8
     - 73.1
     - 83.8
     - 83.8
     - 62.6
     - 62.6
     - deg
   * - cmfb_phase_margin (>= 45)
     - 76.3
     - 68.4
     - 69.1
     - 68.5
     - 75.7
     - 77.8
     - 77.8
     - 67.6
     - 67.6
     - deg
   * - loop crossover in phase 2 (architecture: 10)
     - 10.63
     - 10.82
     - 14.95
     - 16.09
     - 9.75
     - 14.44
     - 14.44
     - 10.93
     - 10.93
     - MHz
   * - loop bench common-mode node from vref, both phases (guard: +-200)
     - -5.4
     - 19.7
     - 22.7
     - 14.3
     - 19.7
     - 9.7
     - 9.7
     - 26.4
     - 26.4
     - mV
   * - settling (<= 0.1)
     - 0.0062
     - 0.0005
     - 0.0026
     - 0.0004
     - 0.0004
     - 0.0023
     - 0.0024
     - 0.0004
     - 0.0004
     - %
   * - settling transient outputs' common mode from vref (within +-50)
     - -13.7
     - 21.9
     - 18.6
     - 11.6
     - 15.1
     - -6.4
     - -6.3
     - 23.4
     - 23.7
     - mV
   * - startup (<= 64)
     - 15
     - 14
     - 14
     - 13
     - 18
     - 15
     - 14
     - 15
     - 14
     - cycles
   * - trim_low (<= -25)
     - -28.56
     - -28.51
     - -28.49
     - -28.48
     - -28.56
     - -28.54
     - -28.55
     - -28.50
     - -28.50
     - mV
   * - trim_high (>= 25)
     - 27.71
     - 27.71
     - 27.67
     - 27.67
     - 27.73
     - 27.72
     - 27.71
     - 27.70
     - 27.70
     - mV
   * - trim_mid_step (0.01 to 1)
     - 0.853
     - 0.821
     - 0.824
     - 0.826
     - 0.851
     - 0.851
     - 0.849
     - 0.822
     - 0.821
     - mV
   * - offset_before_trim (+-20)
     - -13.77
     - -14.52
     - -14.60
     - -14.58
     - -13.65
     - -13.81
     - -13.80
     - -14.46
     - -14.46
     - mV
   * - residual_offset (<= 1.5)
     - 0.337
     - 0.233
     - 0.288
     - 0.301
     - 0.222
     - 0.383
     - 0.368
     - 0.158
     - 0.155
     - mV
   * - reset_recovery (<= 0.1)
     - 0.0165
     - 0.0025
     - 0.0008
     - 0.0070
     - 0.0009
     - 0.0238
     - 0.0045
     - 0.0018
     - 0.0016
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
   * - comparator offset, measured
     - 7.94
     - 8.43
     - 7.78
     - 7.18
     - 8.94
     -
     -
     -
     -
     - mV
   * - comparator_errors about the offset (0)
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
   * - comparator_delay about the offset (1 to 200)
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

An empty cell is a bench that the case does not run. The loop bench's common-mode node is the
distance of vcms from vref at the operating point of each ``.ac`` that gives a row, in either
switch state; the settling transient's common mode is the largest distance of the outputs' average
from vref at the three settled instants that the bench reads, after the up step, before the down
step and after it (``out_cm_mv`` of ``benches/settling.sp``). The
comparator's delays and decisions are read about each run's own measured offset, at that offset
±1 mV and ±0.4 V.

Settling at 125 C
-----------------

The settling bench at 125 C on each process at both supply ends, nominal and 2 mismatch samples,
each cell the worst of the three:

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Case
     - settling (<= 0.1 %)
     - reset_recovery (<= 0.1 %)
     - outputs' common mode from vref (within ±50 mV)
   * - settling_tt_hot_1.62
     - 0.0004
     - 0.0032
     - 7.9
   * - settling_tt_hot_1.98
     - 0.0003
     - 0.0018
     - 15.1
   * - settling_ss_hot_1.62
     - 0.0062
     - 0.0165
     - -13.7
   * - settling_ss_hot_1.98
     - 0.0007
     - 0.0041
     - 8.5
   * - settling_ff_hot_1.62
     - 0.0005
     - 0.0025
     - 21.9
   * - settling_ff_hot_1.98
     - 0.0004
     - 0.0004
     - 23.3

The worst is ss, 125 C, 1.62 V, mismatch sample 1, at 0.0062%, sixteen times inside the row; before
the first stage took 80 uA it read 0.30% there (commit ebde14d), and 0.18% at ff, 125 C, 1.98 V
with high passives, which now reads 0.0004%.

Whole modulator
---------------

The whole modulator at xin = ±2/3 met every row that it prints at all four of its cases
(slow_cold and fast_hot at their own common mode, slow_cold at 0.6 V and fast_hot at 1.2 V): the
ones in each 128-cycle window differ from the ideal count by 0.67 at most (the quantisation of 2/3
in 128 cycles), the frozen model agrees within 1 count, the outputs' common mode stays within
3.4 mV of vref at slow_cold and 19.4 mV at fast_hot at either common mode, and the power is
0.358 mW at slow_cold and 0.490 mW at fast_hot.

Misses and thin margins
-----------------------

- No row missed at any crossing, and the outputs' common mode stays within 27 mV of vref in every
  transient and at every loop operating point, mismatch samples included (the loop bench's node
  at fast_hot, sample 2, 26.4 mV).
- The loop's crossover in phase 2 is 9.75 MHz at ff high for mismatch sample 2 (10.06 MHz
  nominal), under the architecture's 10 MHz aim; the settling error there is 0.0004%, and every
  other crossing crosses over at 10.6 MHz or more.
- The clock gap is 2.55 ns at ff cold (limit 2 ns), the thinnest margin of the crossings; the
  loop gain is 64.79 dB at ff hot (limit 60 dB).
- The loop bench's phase-1 operating point at ff, -40 C, 1.98 V holds for every sample. ``make
  loop-samples`` on commit 6ba246e ran the loop bench there over 30 mismatch samples (loop gain
  69.20 dB to 69.32 dB, phase margin 67.8 deg or more, vcms from 14.2 mV below to 30.7 mV above
  vref), and the loop rows over 30 samples at slow_cold (loop gain 69.15 dB or more, phase margin
  83.1 deg or more, vcms within 30.0 mV of vref) and at fast_hot (65.97 dB or more, 62.2 deg or
  more, crossover in phase 2 10.93 MHz or more, vcms within 33.3 mV). Before the common-mode sense
  was switched-capacitor, sample 2 at ff cold had found a point with the outputs 1.70 V below vref
  (commit ebde14d).
- The comparator's 2 mismatch samples decide right about their own offsets (up to 8.9 mV) in every
  case; the 30-sample run at tt is in the datasheet (Comparator offset).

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

The figures below come from the run of ``make overload`` on commit 835b54b, with the drawn and
extracted core and the other cells as schematics. The ngspice run took 709 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (limit)
     - Positive
     - Negative
     - Unit
   * - overload_saturation, ones short of ideal in each overload (<= 3)
     - 0 and 0
     - 0 and 0
     - counts
   * - Ones in each overload (ideal 64 and 0)
     - 64 and 64
     - 0 and 0
     - ones
   * - overload_recovery (<= 64)
     - 0
     - 0
     - cycles
   * - Ones in the window that starts 64 cycles after the return (ideal 106.67 and 21.33)
     - 107
     - 22
     - ones
   * - overload_clear, count after the clear against ideal (<= 3)
     - 0.67
     - 0.67
     - counts
   * - Largest differential output over the sequence
     - 1.035
     - 0.872
     - V

The bitstream saturates in every overload, and every 128-cycle window from the return on is within
0.67 counts of ideal (the quantisation of 2/3 in 128 cycles) in both directions, so the loop does
not latch and needs no clear to recover. The op-amp's common-mode node was within 9.48 mV of vref
at every instant that the bench reads (``cm_node_mv``). The run was made at tt only.
