Crossed corners
===============

The specification's ranges allow corners that cross the locked ones. ``make crossed-corners`` runs
the shortest bench of each block once at these crossings, through
``signoff sim benches/crossed/crossed.toml BENCH --corner C``, and prints every figure, the rows it
judges and the CPU time of each run. The configuration holds the project's review rows and the block
budgets of the lane architecture. It lies outside ``signoff/``, so CI does not run it. The figures below
come from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - ff_hot
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - ss_rclow_cold, ss_rclow_hot
     - ss
     - 1.71 V
     - −40 °C, 125 °C
     - low
   * - ff_rchigh_cold, ff_rchigh_hot
     - ff
     - 1.71 V
     - −40 °C, 125 °C
     - high
   * - ff_rchigh_hot_hv, ss_hot_hv
     - ff, ss
     - 1.89 V
     - 125 °C
     - high

Only bias, drv_array and trim_comp contain kit resistors or capacitors. For the other blocks the
passive crossings are the same decks as the locked ss and ff corners, so they are not run again.
``r8_headroom`` is the shortest bench of bias, drv_sources and drv_array, and ``driver`` is run beside it
because the passive crossings move the swing.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Figure
     - Budget
     - Result
   * - clkdiv
     - ``r2_clkdiv``
     - ss_cold
     - cko / ckbo duty 50.52 / 50.53 %, ckpar on edge 4, phase spread 0
     - 50 ± 1.5 %, spread 0
     - pass
   * - clkdiv
     - ``r2_clkdiv``
     - ff_hot
     - cko / ckbo duty 50.41 / 50.41 %, ckpar on edge 4, phase spread 0
     - 50 ± 1.5 %, spread 0
     - pass
   * - clkdiv, ser_mux2
     - ``ser16``
     - ss_cold
     - 32 / 29 errors on e / o in 64 bits each, ck to e and o 371.4 to 440.8 ps, hold of d at ck187 963.6 ps
     - no errors, 60 to 560 ps
     - miss
   * - clkdiv, ser_mux2
     - ``ser16``
     - ff_hot
     - no errors, ck to e and o 287.1 to 330.0 ps, hold of e and o at cko 157.0 ps
     - no errors, 60 to 560 ps
     - pass
   * - clkdiv, ser_mux2, hr_latch, mux2_fr
     - ``r3_streams``
     - ss_cold
     - 60 / 60 / 60 errors on pre / main / post in 127 bits, bank setup / hold 358.8 / 229.1 ps, mux setup 209.9 ps
     - no errors, ≥ 100 ps, ≥ 80 ps
     - miss
   * - hr_latch, mux2_fr
     - ``ffe_streams``
     - ss_cold
     - mux setup −14.3 ps, 5 complement errors, no stream errors
     - ≥ 80 ps, 0
     - miss
   * - hr_latch, mux2_fr
     - ``ffe_streams``
     - ff_hot
     - mux setup 13.9 ps (34.5 ps at the locked ff corner), no errors
     - ≥ 80 ps, stated at ss
     - miss
   * - predrv
     - ``predrv``
     - ss_cold
     - delay spread over scales 8.95 ps, over taps 0.03 ps
     - ≤ 8 ps at ss, ≤ 3 ps
     - miss
   * - predrv
     - ``predrv``
     - ff_hot
     - delay spread over scales 5.77 ps, over taps 0.001 ps
     - ≤ 8 ps at ss (5 ps at tt), ≤ 3 ps
     - pass
   * - drv_array, bias
     - ``r8_headroom``
     - all six at 1.71 V
     - worst source 59.6 mV (ss_cold), worst cascode 95.7 mV (ss_rclow_hot)
     - ≥ 50 mV
     - pass
   * - drv_array
     - ``driver``
     - ss_rclow_cold
     - swing 728.2 mVppd
     - 730 to 870 mVppd
     - miss
   * - drv_array
     - ``driver``
     - the seven others
     - swing 752.1 (ff_hot) to 868.3 mVppd (ss_hot_hv)
     - 730 to 870 mVppd
     - pass
   * - bias
     - ``driver``
     - all eight
     - settling of vbc at most 139.6 ns (ss_hot_hv)
     - ≤ 200 ns
     - pass
   * - trim_comp
     - ``trim_comp``
     - ss_cold, ff_hot, ss_rclow_hot, ff_rchigh_hot
     - decision time 1.42 to 1.85 ns, no wrong sign
     - ≤ 5 ns
     - pass

Every row comes from the circuits with a separate inverter on every predriver stream pin, the matched
clock gate of the final muxes and the 2.5 µm cascode in the 1/32 cell, and from the cheaper block
decks. The runs were made with ``make crossed-corners``, a few benches and crossings at a time through
``CROSSED_RUNS``.

The ``ffe_streams`` bench feeds its banks at both limits of the tree delay (60 and 560 ps) and prints
the worse mux setup of the two, which at the locked ss corner comes from the 560 ps bank. The locked
ff figure is from ``signoff sim benches/blocks.toml ffe_streams --corner ff``. The predriver's 8 ps
budget is the lane architecture's skew budget at ss, and the architecture states the 80 ps mux setup
at ss too. The crossed configuration applies both at every crossing. The swing cannot be centred by the
termination value, because its two ends (728.2 and 868.3 mVppd) are further apart than the 730 to
870 mVppd window allows.

The ``ser16`` errors at ss_cold come from the bench, not from the tree. The bench releases div_rst 0.75
of a ck period after a rising edge and launches the words at fixed times that assume ckpar first rises
on the fourth ck edge after the release. At ss_cold ckpar first rises on the sixth edge after such a
release, so the tree takes each word on the ck187 edge two ck periods later and every bit leaves two
ck periods late, with at least 224 ps of setup and hold at each boundary. In the lane the logic
launches d on ckpar, which comes from the same divider stage as ck187. ``r3_streams`` shares the
release time and reads 60 errors on each stream at ss_cold. Scratch copies of both decks that release
div_rst 0.25 of a period after the edge read none, with the same slacks. Each miss is a row of
``signoff/pending``, and the design failures (section "Crossed corners") give the runs behind these
findings.

The runs took 4 to 226 s of CPU each, about 25 CPU-minutes for the whole sweep. The slowest are
``ser16`` (226 s at ss_cold, 217 s at ff_hot) and ``r3_streams`` (200 s).

Lane at the extra corners
-------------------------

The specification's supply and temperature ranges cross the locked corners. ``make lane-extra-corners``
runs the lane benches at three crossings from the configuration ``benches/extra/extra.toml``, which CI
does not run, and ``lane_zero`` powers the whole long-route lane up from zero (vdd and iref ramping in
the lane deck itself, with no start voltages) instead of starting it from the power-up deck. The figures
below come from that target in a working tree with the lane code of commit 11fe186, on the schematic with
the extracted output array, and every run compared 127 bits with no errors. The model column is the model
against the transistors.

.. list-table::
   :header-rows: 1

   * - Run
     - Crossing
     - Eye
     - Width
     - Energy
     - Model
     - Bias settling
     - CPU
   * - ``lane_short``
     - ss, 1.71 V, −40 °C, R and C high
     - 225.1 mV
     - 0.93 UI
     - 5.94 pJ/bit
     - 2.3 %
     - 138.2 ns
     - 405 s
   * - ``lane``
     - ff, 1.71 V, 125 °C, R and C low
     - 157.1 mV
     - 0.88 UI
     - 12.14 pJ/bit
     - 1.9 %
     - 132.7 ns
     - 426 s
   * - ``lane_short``
     - ff, 1.71 V, 125 °C, R and C low
     - 221.8 mV
     - 0.95 UI
     - 6.16 pJ/bit
     - 2.5 %
     - 128.4 ns
     - 403 s
   * - ``lane``
     - ss, 1.71 V, −40 °C, R and C low
     - 121.4 mV
     - 0.86 UI
     - 11.82 pJ/bit
     - 15.3 %
     - 138.9 ns
     - 374 s
   * - ``lane_zero``
     - ss, 1.71 V, −40 °C, R and C high
     - 137.9 mV
     - 0.87 UI
     - 11.85 pJ/bit
     - 17.9 %
     - 144.7 ns
     - 1043 s
   * - ``lane_zero``
     - ff, 1.71 V, 125 °C, R and C low
     - 157.0 mV
     - 0.88 UI
     - 12.15 pJ/bit
     - 1.9 %
     - 132.7 ns
     - 922 s

The lane at ss, −40 °C with low resistors gives the smallest eye of every run, at the crossing where the
``driver`` bench reads the smallest swing (728.2 mVppd), and the model reads it 15.3 % high there. Started
from the power-up deck, the lane at ss and −40 °C with high resistors read 139.2 mV and 0.88 UI in the CI
run, 1.3 mV more eye than powered up from zero. The run from zero waits only until
vbn and vbc are within 0.5 % of their final values, and 0.5 % of vbn is about 4 % of the source current
at the sources' gm/ID, so its bias is likely still short of its final current when the window opens.
The stream figures inside the lane at ff, 1.71 V and 125 °C were 0 errors on each stream, bank setup and
hold of 467.9 and 164.2 ps, and mux setup of 242.3 ps.
