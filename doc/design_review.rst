Design review
=============

The lane plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. Each finding below names the case that failed, how much it costs, the fix
taken into the plan and the test or run that now covers it. A test marked *not built yet* is listed in
``signoff/pending`` until it exists. Results are from the schematic runs named in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The trim loop kept the first code past the crossing, so units that started above the reference
       ended below it and the others above it. Two units 0.1 step either side of the reference end
       3.6 % apart.
     - misses the trim row
     - Every unit keeps the highest code at which cmp_out still reads below the reference.
     - Logic bench cases ``r1_either_side`` and ``r1_noise_offset`` (both end below the reference).
       The trim rows at 8 samples and three corners are *not built yet* (trim bench).
   * - R2
     - A shared reset stopped clkdiv, so ckpar, the logic's only clock, stopped with rst and the
       sequencer could never release it.
     - blocks the lane
     - clkdiv has its own div_rst, released first. rst holds only ser16 and the latch bank.
     - ``r2_clkdiv`` deck at tt, ss and ff (results below), and logic bench case ``r2_divider`` with a
       divider model that stops ckpar while div_rst is high.
   * - R3
     - E and O changed together and were sampled on opposite clock edges. Their delay spans more than
       half a period over corners, so bit pairs leave swapped at some corner.
     - blocks the lane
     - The bank captures E and O on the same rising edge of ck. The tree delay is bounded at ss and ff
       and every boundary states its capturing edge.
     - ``r3_streams`` deck at tt, ss and ff: pre, main and post against the sent bits shifted by
       -1, 0 and +1 UI, with setup and hold slack at each boundary.
   * - R4
     - Short-route mode gated latches that main and post also use, so main's odd slots froze.
     - blocks short-route mode
     - Only the pre mux clock and the pre cells are gated. Every latch stays clocked.
     - ``r4_streams_short`` deck at tt, ss and ff, and the ``lane_short`` bench (PRBS7 on the short
       route in short-route mode) at tt, ss and ff.
   * - R5
     - The first long-route preset summed to 1/32 unit of low-frequency level, about 2 mV of eye.
     - degrades margin
     - Preset of pre -3/4 unit, main 5 units with the 1/8 to 1/32 cells, post -2 units.
     - Logic bench case ``r5_presets`` checks the reset values of both presets. The ``model`` bench
       prints the eye at 1e-12 of each preset, and the lane with training off
       (``truce_lane --bench lane --taps preset``) compares the model with the transistors on it.
   * - R6
     - Codes that end at 0 or 10 fail, so only 4 steps each way are usable, and the budget left out
       the sense and reference resistor pair.
     - degrades trim margin
     - Range budgeted by root sum of squares at ff against 4 steps, resistor pair sigma at most 0.5 %.
     - Logic bench cases ``r6_cross_1_2``, ``r6_cross_9_10`` (pass), ``r6_cross_0_1``, ``r6_end_at_0``
       and ``r6_end_at_10`` (reported as failed). The trim bench with every final code is *not built
       yet*.
   * - R7
     - The comparator gave only a latch level, so a comparator that never fires leaves an old answer
       and the time-out has nothing to wait for.
     - blocks the error path
     - trim_comp has cmp_done and the loop times out on it.
     - ``trim_comp`` block bench prints cmp_done timing. Logic bench case ``r7_done_never_rises``
       reports the time-out of every unit and still reaches mission data.
   * - R8
     - Headroom used nominal resistors. At ss with hot resistors the pad falls to about 1.01 V, and a
       plain diode stack leaves the cascode in triode.
     - misses return loss or margin
     - Low-threshold switches within 400 fF a side and a low-voltage cascode bias, checked at ss at
       both temperature ends.
     - ``r8_headroom`` DC deck at ss, -40 and 125 C (results below). Return loss at both temperatures
       is *not built yet*.
   * - R9
     - A gate crossing at 60 % of vdd pulls the common node down at every transition and kicks vbc.
     - degrades margin
     - The last predriver stage rises fast and falls late, so both switches conduct at the crossing.
     - ``r9_cell`` deck at ss under PRBS7 with the lowest common-node voltage and the kick on vbn and
       vbc.
   * - R10
     - A unit at code 10 pulls the sense node low, so units are trimmed at another drain voltage than
       they run at.
     - degrades trim margin
     - Sense switch drop at most 0.07 V at code 10 at ss, or a stack saturated down to that voltage.
     - Trim bench with the cascode drain at codes 0, 5 and 10. *Not built yet*.
   * - R11
     - A unit under trim was off, because only its taps turned it on, and switching source gates back
       onto vbn took about 0.4 us while rst was released at once.
     - blocks trim
     - A unit is on while a tap or its sense bit is set. Cells turn off at the cascode gate, so source
       gates stay on vbn, and rst waits for the bias after every change of the enabled set.
     - Logic bench cases ``r11_bias_hold`` and the mode cases, whose monitor holds rst high for
       256 cycles after every change of the enabled set. The enable-step deck is *not built yet*.

Results of the review decks
---------------------------

Each deck was run on the schematic with ``signoff sim signoff/truce.toml DECK --corner C``. Its figures
are rows of ``signoff/truce.toml``, so every sign-off run repeats them.

.. list-table::
   :header-rows: 1
   :widths: 8 40 14 14 14

   * - Finding
     - Figure
     - tt
     - ss
     - ff
   * - R2
     - ckpar rising edges while rst is high (21.3 ns window), ck edge of the first ckpar rise after each
       of four div_rst releases
     - 4, edge 4 each time
     - 4, edge 4 each time
     - 4, edge 4 each time
   * - R3
     - errors of pre, main and post over 127 bits against the sent bits shifted by -1, 0 and +1 UI
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - R3
     - setup / hold of e and o at the latch bank
     - 466 / 180 ps
     - 343 / 227 ps
     - 514 / 129 ps
   * - R3
     - setup / hold of the latch outputs at the final muxes
     - 244 / 60 ps
     - 204 / 78 ps
     - 264 / 45 ps
   * - R4
     - errors of main and post in short-route mode, pre mux output moving while gated
     - 0 / 0, 0
     - 0 / 0, 0
     - 0 / 0, 0
   * - R8
     - worst source / cascode / switch above VDSsat, all current on one side, at -40 and 125 C
     -
     - 62.8 / 247 / 235 mV at -40 C, 97.3 / 56.8 / 79.7 mV at 125 C
     -
   * - R9
     - lowest common node, peak kick on vbn / vbc, twelve cells under PRBS7
     -
     - 589 mV, 0.82 / 0.49 mV
     -

In trim, the sense switch drops about 0.32 V at code 10, far more than 0.07 V. The R8 deck shows that the
source and cascode stay saturated at that drain voltage (59 and 374 mV above VDSsat at -40 C, 90 and
159 mV at 125 C), which is the other option of R10. The trim-to-mission current difference across units
waits for the trim bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The trim loop acts on cmp_done while only cmp_out is synchronised. A slow decision that ends
       near a ckpar edge lets the loop read the previous code's answer, step past the crossing and come
       back, leaving one unit about 2 % off the mean.
     - misses the trim row
     - Synchronise cmp_done as well, sample the synchronised cmp_out at least two cycles after
       cmp_done is seen high, and require cmp_done low before the next comparison starts.
     - Logic bench cases ``s1_decision_early``, ``s1_decision_middle`` and ``s1_decision_late``, whose
       comparator model decides early, midway and late in a ckpar cycle, with a monitor on every
       handshake.
   * - S2
     - The order of the 32-bit word on the wire was never fixed between the logic, the tree and the
       user, so two self-consistent benches could pass while the halves of every word are swapped.
     - corrupts user data
     - One order for the whole lane: word bit 0 is sent first, word[15:0] before word[31:16], and d0
       before d15. ser16 and the lane bench follow it.
     - Logic bench case ``s2_word_order`` checks the order of user words on d. The ``lane`` and
       ``lane_short`` benches drive the transistor lane with d recorded from the Verilated logic, send
       d0 first, compare in that order, and fail unless the logic's words follow the bench's own
       PRBS7 bit for bit.
