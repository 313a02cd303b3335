Block and review decks
======================

The block benches give the figures below, against the block budgets of the lane architecture.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure (bench)
     - tt
     - ss
     - ff
     - Budget
   * - clkdiv
     - duty cycle of cko (``r2_clkdiv``)
     - 50.04 %
     - 49.53 %
     - 49.55 %
     - 50 ± 1.5 %
   * - ser16
     - ck edge to e and o settled, worst bit (``ser16``)
     - 326.1 ps
     - 482.7 ps
     - 230 ps (shortest), before the fourth tap
     - ≤ 560 ps at ss, ≥ 60 ps at ff
   * - mux2_fr
     - output 20–80 % (``ffe_streams``)
     - 57.5 ps
     - 70.2 ps
     - 39.4 ps, before the fourth tap
     - ≤ 60 ps at tt
   * - predrv
     - delay spread over taps and signs (``predrv``)
     - 0.004 ps
     - 0.026 ps
     - 0.0002 ps, before the fourth tap
     - ±3 ps
   * - predrv
     - delay spread over the six cell scales (``predrv``)
     - 1.43 ps
     - 4.58 ps
     - 3.86 ps, before the fourth tap
     - 5 ps at tt, 8 ps at ss
   * - predrv
     - load on a selected / idle stream pin (``predrv``)
     - 3.04 / 3.04 fF
     - not rerun
     - 2.31 / 2.31 fF, before the fourth tap
     - equal
   * - predrv
     - gate crossing, share of vdd (``predrv``)
     - 0.99
     - 0.996
     - 0.99
     - near the top rail
   * - drv_sources
     - unit cell at trim code 5 (``driver``)
     - 2.004 mA
     - 2.006 mA
     - 2.020 mA
     - 2 mA
   * - drv_array
     - swing into 50 Ω ends and a 100 Ω far end (``driver``)
     - 798 mVppd
     - 865 mVppd
     - 736 mVppd
     - 730 to 870 mVppd
   * - drv_array
     - off-side pad capacitance with wire (``driver``)
     - 133 fF
     - 138 fF
     - 128 fF
     - ≤ 400 fF
   * - bias
     - settling after enable, to 0.5 % (``driver``)
     - 124 ns
     - 145 ns
     - 112 ns
     - ≤ 200 ns
   * - drv_array
     - worst differential return loss at the pad, 10 MHz to 1.5 GHz, at −40 / 125 °C (``return_loss``), schematic with its wire loads
     - 20.48 / 19.70 dB
     - 19.35 / 17.63 dB
     - 17.97 / 18.85 dB
     - ≥ 12 dB
   * - drv_array
     - worst source / cascode above VDSsat, all current on one side, trim codes 5 and 9 (``r8_headroom``, ss at −40 and 125 °C)
     -
     - 59.6 / 75.5 mV
     -
     - ≥ 50 mV
   * - drv_array
     - the same, extracted array (``signoff sim signoff/truce.toml r8_headroom --corner ss``, in a working tree)
     -
     - 58.8 / 75.6 mV
     -
     - ≥ 50 mV
   * - trim_comp
     - decision time for 5 mV (``trim_comp``)
     - 1.38 ns
     - 2.12 ns
     - 0.97 ns
     - ≤ 5 ns

The clkdiv, ser16, mux2_fr and predrv figures at tt and ss come from ``signoff sim benches/blocks.toml
BENCH --corner C`` (``r2_clkdiv`` from ``signoff/truce.toml``) on the schematic with the fourth tap in
place, and the ff figures of those rows that say so from the same benches before it. The mux2_fr edge
rose from 46.5 to 57.5 ps at tt because the stream load in the deck is now the predriver's own pin
inverter (0.8/1.6 µm, 3.0 fF a pin), where minimum inverters had stood in. The other block figures were
recorded on the schematic with the array's wire loads, before the output array was drawn, except in the
rows that name their run. The figures that the review decks hold as rows are in
the results tables of the README.

The ``r4_streams_short``, ``r2_clkdiv``, ``r8_headroom``, ``r9_cell``, ``r11_enable_step``,
``l3_gate_skew`` and ``return_loss`` decks, with the stream figures that the ``lane`` bench reads inside
the lane, are the runs that cover the design review's findings, listed in ``doc/design_review.rst``.
Their figures are rows of ``signoff/truce.toml``, so CI holds them at every corner they name. The stream
deck ``r3_streams`` left CI once the lane printed its errors and slacks. It still runs on gear with
``make r3-streams`` (configuration ``benches/blocks.toml``, tt, ss and ff), which also holds its even and
odd UI row in long-route mode. The ``ser16``, ``ffe_streams``, ``predrv``, ``driver`` and ``trim_comp``
benches hold no row of the specification, so they stay out of CI and run with ``make block-benches`` (the
same configuration and corners), about 17 CPU-minutes.

The ``return_loss`` deck holds the output stage in mission state. The twelve predrivers hold the
long-route preset with the data at 1 on all three streams, every unit is at trim code 5 with trim_en and
the sense bits low, and each pad carries 200 fF of pad and ESD. An ac current with no dc part flows into
padp and out of padn, and the return loss is read from the differential impedance against 100 Ω at 50
points a decade. The return-loss figures in the table come from ``signoff sim signoff/truce.toml
return_loss --corner C`` on the schematic, which runs both temperature ends of the corner. Each run took
16 to 22 CPU-seconds, about 12 of them for the kit's models, and the worst point was at 1.5 GHz in every
run. The source leaves the common mode open. The held data puts more switches on one pad than on the
other, but a scratch copy of the deck at tt and −40 °C that terminated the common mode in 25 Ω
(mixed-mode Sdd11) read within 0.005 dB of the deck's figure. The deck includes bias, drv_sources and
predrv itself, so a configuration that lists drv_array as its only cell can run it too. A scratch
configuration of that kind read the same figures at tt and ss.

Every deck and bench prints its own CPU time as ``cpu_s``, and ``.ci/run`` lists them all after the
sign-off. In the CI run of commit 11fe186 on two cores the review decks took 10.0 CPU-minutes together,
``r4_streams_short`` 66 to 91 s a corner and ``r9_cell`` 136 s, and the others 2 to 42 s a run. The design
failures list the simulator settings that keep them low with their effect on the figures (section
"Block and review decks").
