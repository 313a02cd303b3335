Trim
====

The sequencer trims the seven units one after another with the trim loop of the logic.

Trim loop
---------

Each unit starts at code 5. The loop steps up until cmp_out rises and then back one code, or steps down
until it falls, so every unit keeps the highest code at which it reads below the reference. It takes a
majority of three decisions at code 5 and wherever a decision would end the search. Both comparator
outputs pass through two-flop synchronisers, cmp_out is read two cycles after cmp_done is seen high, and
cmp_done must be seen low before cmp_ck rises again. The loop leaves 16 cycles after every code step. A
decision times out after 64 cycles and the whole loop after 16384 cycles. A unit whose search ends at
code 0 or 10 is reported as failed, a unit whose decision timed out is left at code 5, and the loop goes
on to the next unit either way.

The units match far more closely than a 2 % step, so the loop also places the threshold. Each unit whose
search ended at codes 1 to 9 takes two more decisions at its code plus one, against the reference cell
raised by its offset legs: first by 1 % (ref_offset = 2), then by 1.5 % (3) if the unit still read above
it or by 0.5 % (1) if not. The two answers give the quarter of the step in which the unit lies above the
reference, and the unit's search code is written back. ref_offset is 0 outside these decisions. Once the
last unit is done, the loop compares the four thresholds, the reference raised by 0, 0.5, 1 and 1.5 %. A
threshold k quarters up moves a unit one code up when the unit's quarter is below k. The loop keeps the
threshold with the smallest spread of codes (largest less smallest) over the placed units, then the
fewest placed units away from their most common code, then the lowest threshold, and writes those codes.
A unit that ended its search at 0 or 10, or timed out, takes no placement decision, counts in no spread
and keeps its code. A placed unit written at code 10 is reported as failed too, and no code above 10 is
ever written. The PLACEMENT register reads back the kept threshold and every unit's quarter. The
thresholds are compared one pair of units a cycle, in about 60 cycles each, to keep the logic within its
clock period at the slow corner. At the trim bench's timing the loop took at most 3319 ckpar edges and 72
decisions a die in the ``trim_loop`` run (section "Trim loop over many dice"), against 2404 edges for 42
decisions without placement.

Trim bench
----------

The ``trim`` bench (``build/bin/truce_trim``) runs the logic's trim loop, threshold placement included, on
the transistors, once for each mismatch sample. One ngspice session, loaded through libngspice, first
holds the whole circuit: the bias, drv_sources (the seven units with their legs, the fine cells and the
reference cell with its offset legs), the output array (extracted in signoff runs), trim_comp, 200 fF on
each pad and 100 Ω across them, all with the sample's mismatch. The characterisation's current deck is
written by the same code, so both decks hold the same network.

The offset legs are made of the unit's own 4 µm fingers at L = 0.5 µm, each behind an enable switch like
a trim leg: one finger for the 20 µA leg and two in series for the 10 µA leg. The characterisation's
current deck reads them at 8.95 and 19.08 µA at tt, 8.62 and 18.78 µA at ss and 9.47 and 19.94 µA at ff
(``signoff sim signoff/truce.toml model --corner C``, extracted array), and the trim bench at 0.22 to 0.25
and 0.49 to 0.54 of a step. A finger over a double finger would have given 12.3 µA at tt, further from a
quarter of the 41 µA leg.

Each unit's part of the loop runs on a circuit of its own, the same netlist without the other six units'
legs and without the array's other cells, which carry no current while that unit is under trim. The kit
draws mismatch in netlist order, so a shorter netlist would draw another sample. The bench therefore reads
every device's drawn mismatch from the whole circuit (the delvto of each transistor, both sections of
each resistor, the MIM capacitor) and sets it on the same device of the unit's circuit. When the loop
steers a unit into the sense resistor, that unit's circuit is loaded with the loop's controls of that
moment and starts from its operating point at that ckpar edge. An iteration there costs 2.4 to 2.9 times
less than on the whole circuit, and in trim state its currents agree with the whole circuit's within
3e-10.

The Verilated ``truce_trim`` is clocked at 187.5 MHz against the transient. Its sense, trim_en, cmp_ck,
ref_offset and code outputs drive the circuit through 200 Ω or 1 kΩ, one source for each leg, and cmp_done
and cmp_out are read from the transient at every ckpar edge, so every decision is the comparator's own.
The bench applies each code one cycle after the loop writes it, as the register block does, and holds
settled low for 256 cycles after the set of cells that are on changes, as the sequencer does.

The transient pauses at each edge while the drive or the comparator moves. Those pauses wait on a node
that follows time, so they set no breakpoint, and a control that changes at such a pause changes at the
first time point past the edge. Through the settling and bias waits the logic runs ahead with the
comparator held, and the bench then checks the comparator at every edge it skipped and stops if it
moved. The pause that ends a run ahead and the 5 ps step after every edge of cmp_ck stop on time itself.
If cmp_done has not risen by the ckpar edge after cmp_ck rose, the bench goes on in steps of at most
20 ps until it does. At its idle step, gear integration can hold a balanced latch at mid-rail for good,
where a real one is tipped by its noise. The loop runs at reltol = 1e-3 and the operating points at
reltol = 1e-4.

After a unit's last decision, its own circuit gives its trim-state current, cascode drain and reference
less sense voltage at codes 0, 5 and 10 and at the two codes the placement can leave it at, and the last
unit's circuit gives the reference voltage with each offset leg on. The whole circuit gives each unit's
current in mission state (every cell on and steered into padn, with the terminations' current checked
against the sum of the cells) at code 5 and at the final codes. ``decisions.csv`` in the run folder lists
every search decision with its unit, code, input and answer, and ``placement.csv`` every placement
decision with its offset legs as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``error_after_pct``
     - worst unit against the mean of the seven after trim, from the mission currents, in % of a unit
   * - ``error_before_pct``
     - the same at code 5
   * - ``failed_cells``
     - units whose code ended at 0 or 10
   * - ``code0`` to ``code6``
     - final codes
   * - ``search_code0`` to ``search_code6``
     - codes at which the search left each unit, before placement
   * - ``quarter0`` to ``quarter6``
     - quarter of a step in which each unit lies above the reference, from its two placement decisions
   * - ``threshold_quarters``
     - the threshold that the loop kept, in quarters of a step above the reference
   * - ``trim_to_mission0_pct`` to ``trim_to_mission6_pct``
     - mission less trim current of each unit at its final code, in % of a unit
   * - ``trim_to_mission_spread_pct``
     - largest less smallest of these (row ``trim_to_mission_spread``, at most 0.1 %)
   * - ``cascode_drain_code0_v``, ``_code5_v``, ``_code10_v``
     - lowest cascode drain of the seven units in trim at codes 0, 5 and 10
   * - ``position0_code`` to ``position6_code``
     - code at which each unit's sense voltage meets the reference's, from its trim-state operating points
   * - ``step_mv``
     - one leg at the sense resistor, mean of the seven units
   * - ``offset0_steps``, ``offset1_steps``
     - drop of the reference voltage with the 10 µA and the 20 µA offset leg on, in steps
   * - ``comparator_threshold_mv``
     - reference less sense voltage midway between the highest input read as 0 and the lowest read as 1
   * - ``decisions``, ``cpu_s``
     - comparator decisions and CPU seconds of the run

The positions, the step, the offset legs and the comparator threshold are printed for the trim loop over
many dice (below), whose plant takes its spread from the trim bench's samples.

The figures below come from ``taskset -c 3,4 signoff sim signoff/truce.toml trim --corner C -j 2 --out
build/sim-trim-final-C`` in a working tree, on the schematic with the extracted output array and mismatch,
two samples at a time on two cores while other work ran on the machine's other cores.
Each cell gives the range over the eight samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - error after trim
     - 0.153 to 0.616 %
     - 0.128 to 0.516 %
     - 0.207 to 0.739 %
     - ≤ 1.5 %
   * - error before trim
     - 0.178 to 0.616 %
     - 0.149 to 0.516 %
     - 0.207 to 0.739 %
     - printed
   * - failed cells
     - 0
     - 0
     - 0
     - 0
   * - codes where the search ended
     - 4 to 6
     - 4 to 6
     - 4 to 6
     -
   * - final codes
     - 5 to 6
     - 5 to 6
     - 5 to 6
     -
   * - threshold kept, in quarters of a step
     - 0 to 2
     - 0 to 2
     - 0 to 2
     -
   * - trim-to-mission difference of a unit
     - −0.116 to −0.064 %
     - −0.116 to −0.067 %
     - −0.101 to −0.054 %
     -
   * - its spread over the units
     - 0.0181 to 0.0373 %
     - 0.0173 to 0.0293 %
     - 0.0181 to 0.0360 %
     - ≤ 0.1 %
   * - lowest cascode drain at codes 0 / 5 / 10
     - 0.843 / 0.820 / 0.796 V
     - 0.683 / 0.649 / 0.610 V
     - 1.003 / 0.983 / 0.962 V
     -
   * - step at the sense resistor
     - 10.87 to 11.48 mV
     - 12.99 to 13.58 mV
     - 9.32 to 9.91 mV
     -
   * - offset legs, in steps
     - 0.224 to 0.241, 0.492 to 0.528
     - 0.220 to 0.234, 0.491 to 0.522
     - 0.227 to 0.247, 0.494 to 0.537
     -
   * - comparator threshold
     - −2.82 to 3.54 mV
     - −1.23 to 4.47 mV
     - −4.50 to 2.65 mV
     -
   * - decisions
     - 56 to 58
     - 56 to 57
     - 56 to 57
     -
   * - Newton iterations of the transients
     - 28 819 to 30 571
     - 25 902 to 27 463
     - 29 048 to 33 469
     -
   * - CPU a sample
     - 18.8 to 23.7 s
     - 17.7 to 21.7 s
     - 25.5 to 32.4 s
     -

The same 24 samples run on the whole circuit alone (``--out build/sim-trim-place-C``, the bench before
its loop circuits) gave the same final codes and the same errors after trim in every sample. The error
at the codes where the search ended, before placement, read 0.564 to 1.440 % at tt, 0.361 to 1.453 %
at ss and 0.207 to 1.341 % at ff, so the single threshold would have left the error after trim above the
error before it in most samples. With placement the error after trim is at most the error before it. The
CPU time of the same sample moves by up to a factor of 1.7 with the load of the machine, while its
iteration count does not.

The planted fault ``trim_legs_ten_times_long`` draws the ten legs of unit 5 at L = 5 µm instead of 0.5 µm.
In a patched copy of the bench before threshold placement (``signoff sim signoff/truce.toml trim --corner
tt,ss,ff --samples 2 -j 2``) the unit ended at code 10 in every run and the error after trim read 3.208 to
5.008 %, so the fault fails ``trim_error_after`` at every corner. The sign-off catches it on the cheaper
``model`` bench, whose current deck and bring-up leave the unit at code 10, so ``model_trim_failed_units``
reads 1 at tt, ss and ff (the faults of the CI run on a fresh clone of commit bbbc3c3). A sample takes
longer than the CI budget of 25 s allows at ff, and at times at the other corners
(``signoff/pending``, trim-cpu). ``build/bin/test_trim``,
part of ``make test``, checks the figures on known currents and codes and the loop circuit on a small
netlist.

Trim loop over many dice
------------------------

Eight samples a corner say little about how often the trim row is missed, so the ``trim_loop`` bench
(``build/bin/truce_trim_loop``) runs the Verilated ``truce_trim`` over 30 000 dice on a plant, at the trim
bench's timing (codes applied a cycle after they are written, the 256-cycle bias wait after every change
of the sensed unit, the comparator's answer at the next ckpar edge). Each die is drawn from the figures
in ``tests/cases/trim_loop/trim_c48d56c.txt``, which ``truce_trim_loop --derive`` wrote from the
``decisions.csv`` and ``command.log`` of the trim bench's 24 samples at commit c48d56c (``signoff sim
signoff/truce.toml trim --corner C -j 2`` at tt, ss and ff, schematic blocks with the extracted array).
The reference less sense voltage that a unit reads at its two decided codes of the search gives its step
and the code at which it meets the reference, and the voltages that the comparator read as 0 and as 1 in
the search bracket its threshold. The offset legs are the ``offset0_steps`` and ``offset1_steps`` that each
sample prints.

.. list-table::
   :header-rows: 1

   * - Figure of the plant
     - tt
     - ss
     - ff
   * - Step at the sense resistor
     - 11.16 mV
     - 13.25 mV
     - 9.65 mV
   * - Mean position of the seven less code 5, mean and sigma
     - 0.48, 0.45 step
     - 0.41, 0.40 step
     - 0.41, 0.48 step
   * - Comparator threshold, mean and sigma
     - 0.26, 2.16 mV
     - 0.74, 2.89 mV
     - −1.64, 2.25 mV
   * - 10 µA offset leg, mean and sigma
     - 0.231, 0.006 step
     - 0.226, 0.005 step
     - 0.236, 0.007 step
   * - 20 µA offset leg, mean and sigma
     - 0.508, 0.016 step
     - 0.505, 0.013 step
     - 0.514, 0.019 step
   * - A unit against the mean of its seven, sigma (pooled)
     - 0.160 step (0.32 %)
     -
     -
   * - A unit's step against the mean step, sigma (pooled)
     - 2.3 %
     -
     -

A third of the dice take each corner's figures. Units, legs, common shift, threshold and the two offset
legs are Gaussian, from fixed seeds named in the program. A die's offset legs are drawn in steps, each on
its own, and scaled by the mean of the die's seven legs, as the trim bench measures them.
No deck of the project prints the comparator's input-referred noise, so every decision takes 1 mV rms,
as the design review's loop model did. The worst error of a die is taken against the mean of its seven
units, as the trim row takes it, with the units' currents at the search's codes and at the placed codes.

The figures below come from ``taskset -c 2 signoff sim signoff/truce.toml trim_loop --out
build/sim-trim-loop`` in a working tree, which took 10.2 s of CPU. They are model figures, the RTL's
decisions on a plant, not transistor runs.

.. list-table::
   :header-rows: 1

   * - Dice
     - Over 1.5 %, search's codes
     - Over 1.5 %, placed
     - 99th percentile, search's codes
     - 99th percentile, placed
   * - tt, 10 000
     - 1.90 %
     - 0 %
     - 1.558 %
     - 1.059 %
   * - ss, 10 000
     - 1.22 %
     - 0 %
     - 1.517 %
     - 0.976 %
   * - ff, 10 000
     - 2.62 %
     - 0.04 %
     - 1.592 %
     - 1.099 %
   * - All 30 000
     - 1.91 %
     - 0.0133 % (4 dice)
     - 1.560 %
     - 1.045 %

At code 5, before any trim, the 99th percentile is 0.959 %. No die left a unit at a range limit or timed
out. With both offset legs set to a nominal quarter and half of a step in a scratch copy of the
statistics (``taskset -c 2 build/bin/truce_trim_loop --statistics FILE``), the same dice gave the same
share over 1.5 % and a 99th percentile of 1.039 % after placement. The row ``trim_loop_share_over`` holds
the share over 1.5 % after placement to 0.1 %, and ``trim_loop_error_p99`` prints the 99th percentile.
``build/bin/test_trim_loop``, part of ``make test``, checks the derivation on two runs with known positions
and offset legs, a die's offset legs and their spread over 4000 dice, and the share and percentile on
known values. It refuses missing, garbled or negative offset legs and other missing or garbled runs and
statistics.
