Characterisation, model and lane benches
========================================

The ``model``, ``lane`` and ``lane_short`` benches are one program, ``build/bin/truce_lane --bench
NAME``, which you run through signoff like any bench (``signoff sim signoff/truce.toml model --corner
tt``). Every run starts from the sources, characterises the corner's blocks and brings the Verilated
logic up on the link model. ``model`` stops there with the current deck alone and prints
``trim_failed_units``. ``lane`` and ``lane_short`` write both characterisation decks, train on the model
and go on to the whole transistor lane. The decks are written into the run folder around the corner's
header and netlist, and read back from their raw files into the model's block figures.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Measures
   * - ``currents.sp``
     - bias, drv_sources, drv_array (extracted), trim_comp, wire loads
     - dc sweeps of codes 0 to 10: each unit's mission current (long preset, data held at 1) and, with its sense bit set and trim_en on, its current into the sense resistor; the fine cells and the reference cell; a sweep of the reference cell alone with its 10 µA and then its 20 µA offset leg on, each of which must add within 25 % of its design current; both resistors; the differential impedance of the array and terminations from 10 MHz to 20 GHz (ac, data held, pads and load removed)
   * - ``edges_power_up.sp``
     - the lane's output stage, as in ``power_up.sp`` below
     - the stage powered up from zero at the mode's preset and reset codes, whose final voltages start the edge deck
   * - ``edges.sp``
     - clkdiv, three mux2_fr, twelve predrivers on the mode's preset, the lane's output stage (bias, drv_sources, drv_array extracted, trim_comp), wire loads
     - the differential pad voltage into the array's terminations, 200 fF a pad and 100 Ω across the pair, under a pattern of 26 bits at code 5

The edge deck measures a unit's edge with the array at its mission operating point. Every cell of the
mode's preset (the long-route preset for ``lane``, the short-route preset for ``lane_short``) switches
with its own stream, so the pads, the common nodes and the switches move as they move in the lane. The
pattern holds a rise and a fall after two equal bits, and a rise and a fall a UI after a change of the
other direction. The bench takes each of the four responses from the ck edge that selects it, less the
earlier edge where one precedes it, and solves the preset's sum of pre, main, post and post2 cells for a unit's
edge. Fine cells take the unit's edge scaled by their current. An edge a UI after a change gets its own
response because the whole driver then swings between the ends of its range, and its pads move 9 to 28 ps
earlier than after two equal bits (section "Edges at the mission operating point"). The bench checks that
the main stream follows each selecting ck edge and moves nowhere else, that nothing moves in the UI after
a selecting edge, and that the four responses share one step within 5 %. The edge deck starts from the
voltages of ``edges_power_up.sp`` with ``uic``, because at ff and −40 °C in short-route mode its own
operating point came out with the bias off.

The logic is then brought up on the model, with its trim loop closed around the characterised sense
currents and an ideal comparator. The taps are trained on the route, written into the logic's registers
and read back from its outputs. Each lane bench prints the trained eye at 1e-12 on its route
(``eye_1e12_long_mv``, ``eye_1e12_short_mv``) and the preset eye beside it (``preset_eye_1e12_long_mv``,
``preset_eye_1e12_short_mv``), and ``lane`` prints ``prbs31_bits`` and ``prbs31_errors`` for 10⁶ bits of
the logic's PRBS31 through the model on the long route. The training trace (``training_long.csv``,
``training_short.csv``) and the bathtub of the trained taps (``bathtub_long.csv``, ``bathtub_short.csv``)
are written into the run folder. ``lane`` and ``lane_short`` then drive the transistor lane with the
codes and taps that the logic holds and with its PRBS7 words, which are checked bit for bit against the
bench's own PRBS7. They print ``model_error_pct``, the difference between the far-end eye height of the
model and of the transistors for the same bits, taps and codes, in % of the transistors'. ``--taps
preset`` keeps the preset taps for a check of the model without training.

Before the transistor lane runs, ``lane`` and ``lane_short`` bring the lane's output stage up from zero in
a deck of its own, ``power_up.sp``. It holds the bias, drv_sources, drv_array (extracted) and trim_comp
with their wire loads under the lane's own instance and net names, and the pads, route and far end of
the lane deck. The static controls carry the run's codes and taps, and each switch gate is held as the
predrivers hold it while rst is high, so the pads stand at the level the lane keeps until its data
arrive. vdd ramps from zero in 10 ns through 0.1 Ω, and iref in 10 ns through 1 MΩ. The bench prints
``bias_settle_ns``, the time from the start of the ramps until vbn and vbc stay within 0.5 % of their
final values, and fails if either has not settled by 300 ns of the 400 ns deck. The lane deck then
starts from the final voltages of every node it shares with that deck (``.ic`` and ``uic``), so it seeks no
DC operating point.

With ``--start zero`` the lane deck instead ramps vdd and iref from zero itself, with no start voltages,
and every event of the run moves later by whole ckpar periods past the bias's settling time. Because that
adds about 150 ns to a 73 ns run, it is used only by ``make lane-extra-corners``, which runs
``lane_short`` at ss, 1.71 V and −40 °C, ``lane`` and ``lane_short`` at ff, 1.71 V and 125 °C, and
``lane_zero`` (the long route with ``--start zero``) at both, from the configuration
``benches/extra/extra.toml``. Each run has its own target and folder under ``build/extra/``, so ``make -k
-j 2 lane-extra-corners`` runs two at a time and goes on past a failed run.

``lane`` also checks the tree, the latch bank and the final muxes inside the lane, on the same waveforms
and with the real predriver loads. The deck saves e, o, the bank clock, the eight latch outputs at the muxes
and the four streams with their complements. A word is taken on the first ckpar rising edge after its
launch, and bit 0 of that word leaves main 23 UI after the bank clock edge that raised ckpar (pre one UI
earlier, post one UI and post2 two UIs later). The bits are compared at mid-UI, from the bits that feed the first compared
far-end bit to the end of the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors_pre``, ``errors_main``, ``errors_post``, ``errors_post2``
     - stream or complement on the wrong side of half the supply, against the sent bits one UI early, on time, one UI late and two UIs late
   * - ``stream_bits``
     - fewest bits compared on any of the four streams
   * - ``setup_slack_bank_ps``, ``hold_slack_bank_ps``
     - worst time from an e or o crossing to the next bank clock rising edge, and from the one before
   * - ``setup_slack_mux_ps``, ``hold_slack_mux_ps``
     - worst time from a latch output crossing to the end of its select window, and from its start (em, ol, el and ohl move while the bank clock is low, os, es, oh and elh while it is high)

Crossings count from two ck periods after rst falls. The even and odd UI figure stays in the stream decks,
because the lane's trapezoidal rule and device bypass misread it.

Lane and model runs
-------------------

The lane, lane_short and model benches of the CI run (``signoff run signoff/truce.toml`` in ``.ci/run`` on
a fresh clone of commit 986c32b, limited to two cores with ``taskset -c 0,1``) took the following ngspice
CPU times. Each lane run characterises its corner (the edge deck with its own power-up deck), brings the
logic up and trains it on the model, runs the power-up deck and then the transistor lane, which compares
one PRBS7 period. The ``model`` bench runs
only the current deck and the logic's bring-up.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss, 125 °C
     - ss, −40 °C
     - ff
   * - ``lane``, characterisation, power-up deck and lane
     - 77, 5 and 245 s
     - 61, 4 and 260 s
     - 61, 4 and 303 s
     - 87, 4 and 353 s
   * - ``lane_short``, the same
     - 73, 4 and 291 s
     - 54, 4 and 256 s
     -
     - 88, 4 and 371 s
   * - ``model``, current deck and bring-up
     - 30 s
     - 13 s
     -
     - 32 s

These runs took 314 to 463 CPU-seconds with their bench's own CPU, against 279 to 443 s in the CI run of
commit 11fe186, before the edge deck ran the whole output stage. A shorter run before the compared bits
saved 6 % of the lane deck's iterations and was dropped, because it moved the eye at ff by 10 mV (design
failures, section "Lane run before the compared bits").

signoff runs the ``lane`` bench at ss twice at 125 °C, once for the rows of the corner and once for the
eye rows, which name both ends of the temperature range. The two runs gave the same figures and cost
314 and 330 s, so eight lane runs took 49 CPU-minutes in all.

The ``lane_short`` bench runs the same lane on the short route in short-route mode. Training there keeps to
the cells of the short-route preset (units 0 to 2 and the 1/2 cell) and never uses the pre tap, whose
mux clock the mode gates, so every other cell stays off at its cascode gate and predriver. At each
corner it puts all four cells on main. In the model runs of the same CI run every unit trimmed to code 5
at each corner, after threshold placement.

With training off (long preset, every unit at code 5, ``build/bin/truce_lane --bench lane --taps preset``
in a tt run folder, before the predriver's stream inverters), the schematic's far-end eye was 126.7 mV
and the model's 130.9 mV, 3.3 % apart.

The specification's eye and PRBS rows call for the extracted output array, which these runs simulate in
place of the array's schematic and wire loads. In an earlier CI run on a fresh clone, before the array
was drawn, the same benches on its schematic gave 170.6, 159.2 and 155.5 mV of far-end eye at tt, ss and
ff. The far-end eye at ss (300 bits in the CI run of commit 1a00343, extracted array) is in
``doc/eye_long_ss.png`` and at tt in ``doc/eye_long_tt.png`` (``make
lane-eye``, drawn from a tt run on the schematic before the array was drawn), and the insertion loss of
both routes in ``doc/channel_loss.png``.

The training trace at ss is in ``doc/training_ss.png`` and the bathtub of the trained long route at ss in
``doc/bathtub_long_ss.png``, both drawn from the ss ``model`` run of the CI run on a fresh clone of
commit 1a00343 (``make model-plots`` redraws them from an ss ``lane`` run of its own). In the ss ``lane``
run at 125 °C of the CI run of commit 986c32b, training put cells 0 to 4, 8 and 10 on main, cells 5, 6, 7
and 11 on post with a negative sign and cell 9 on pre with a negative sign (pre −1/8, main 5 5/16, post
−2 17/32 units).

The training was also run with synthetic block figures on routes that the project writes in
``tests/cases/routes/`` (``build/bin/test_model "*training opens*"``, model): a board-dominated route of
14.0 dB with 1.1 dB at DC went from 124.2 to 145.5 mV and a 16.0 dB route from 82.4 to 103.6 mV.

Edges at the mission operating point
------------------------------------

The model's edges now come from the output stage switching on the mode's preset (described at the top
of this page). The runs below are ``taskset -c 5,6,7 signoff sim
signoff/truce.toml BENCH --corner C --at temp=T --out build/runs/BENCH_C_T_6`` in a working tree, on the
schematic with the extracted output array, three runs at a time on three cores. Each figure is given
as the CI run of commit 11fe186, whose edges came from each cell alone in its own copy of the array,
then this run. Eye and width are the transistors', the model's agreement is its PRBS7 eye against
theirs, and the eye at 1e-12 is the model's estimate with 2 mV rms noise and 2 ps rms jitter. Every run
compared 127 bits with no errors, and every other row the bench prints was met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Eye
     - Width
     - Model against transistors
     - Eye at 1e-12 (model)
     - Trained taps now, units
   * - ``lane``
     - tt
     - 173.1, 160.4 mV
     - 0.92, 0.89 UI
     - 0.4, 3.4 %
     - 134.0, 129.5 mV
     - pre −1/8, main 5 9/16, post −2 9/32
   * - ``lane``
     - ss, 125 °C
     - 158.5, 158.0 mV
     - 0.89, 0.94 UI
     - 14.2, 3.8 %
     - 139.3, 127.6 mV
     - pre −1/32, main 5 5/16, post −2 5/8
   * - ``lane``
     - ss, −40 °C
     - 139.2, 143.8 mV
     - 0.88, 0.93 UI
     - 16.8, 2.3 %
     - 123.3, 110.4 mV
     - pre −1/4, main 5 7/32, post −2 1/2
   * - ``lane``
     - ff
     - 156.1, 154.9 mV
     - 0.88, 0.88 UI
     - 2.0, 1.2 %
     - 125.1, 122.4 mV
     - pre −1/32, main 5 11/16, post −2 1/4
   * - ``lane_short``
     - tt
     - 232.3, 232.3 mV
     - 0.95, 0.95 UI
     - 1.7, 3.1 %
     - 199.8, 196.1 mV
     - main 3 1/2
   * - ``lane_short``
     - ss
     - 239.0, 239.0 mV
     - 0.89, 0.89 UI
     - 1.9, 2.9 %
     - 214.7, 203.0 mV
     - main 3 1/2
   * - ``lane_short``
     - ff
     - 219.1, 219.1 mV
     - 0.96, 0.96 UI
     - 2.9, 3.8 %
     - 184.8, 181.9 mV
     - main 3 1/2

On the long route the model reads 1.2 to 3.8 % above the transistors and on the short route 2.9 to
3.8 % below them. Training now puts more current on post at ss (CI: pre −3/16, main 5 17/32, post −2 1/4 at
125 °C, and pre −1/4, main 5 1/2, post −2 7/32 at −40 °C), which widens the slow eyes. At tt it moves
3/32 of a unit from main, 1/16 to pre and 1/32 to post (CI: pre −1/16, main 5 21/32, post −2 1/4), and
at ff 1/16 from main to post. The short route keeps its four cells on main at every corner. The model's
eyes at 1e-12 fall by 2.7 to 12.9 mV, because an edge after a change comes 9 to 28 ps earlier than one
after two equal bits, and the worst patterns mix both.

Note that the logic's PRBS7 words start from bit 114 of the sequence at tt and at ss and 125 °C and
from bit 98 at ss and −40 °C, the other way round from the CI run, because training wrote other taps.
The compared period is then another rotation of PRBS7, whose lowest bits differ. The transistor eyes
therefore moved with the rotation as well as with the taps, and the two were not run apart.

The edge deck and its power-up deck took 43.2, 35.9 and 46.1 CPU-seconds at tt, ss and 125 °C and ff,
against 40.3, 35.5 and 46.6 s for the former deck on the same corners' netlists. Both were run side by
side on one core each from the decks of the runs above, with one lane run sharing the cores.
