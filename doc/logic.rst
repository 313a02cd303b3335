Logic benches and flow
======================

The logic benches simulate RTL, which no analog corner bears on. ``signoff sim signoff/truce.toml logic
--corner tt`` runs the Verilator bench, whose 31 cases in ``tests/cases/logic/`` close the trim loop around
a comparator model with offset, noise, offset legs and sub-cycle decision times, and the Icarus reset
bench. The bench reads every unit's search code and quarter from the comparator's own decisions, applies
the placement rule to them and checks the written codes, the PLACEMENT register and that no trim register
holds a code above 10. Five cases cover post2: every tap value written to every cell in both modes
(5 to 7 read back as off), mode changes with cells on post2, moves to and from post2, and presets with
no cell on post2. Both benches end with 0 failures and 0 unknown outputs, in 0.8 s of CPU in a working
tree (``taskset -c 5 signoff sim signoff/truce.toml logic --corner tt``).

Logic flow
----------

``flow/truce_flow.sh`` takes ``truce_top`` from ``rtl/`` through the stock OpenROAD flow (ORFS at
``$FLOW_HOME``) on sky130hd with ckpar at 187.5 MHz, then times the routed logic in OpenSTA with one
corner loaded at a time. It is the ``logic_flow`` bench, which you run through signoff or by hand::

   signoff sim signoff/truce.toml logic_flow --corner tt
   flow/truce_flow.sh

By hand the flow writes into ``build/flow``, and under signoff into the bench's run folder. It uses two
cores unless you set ``NUM_CORES``. The flow settings are in ``flow/config.mk`` and the constraints in
``flow/truce_top.sdc``:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Slow corner
     - ``sky130_fd_sc_hd__ss_100C_1v60``
   * - Fast corner
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
   * - Derate
     - 5 % early and late, on cells and nets
   * - Clock uncertainty
     - 0.1 ns setup, 0.05 ns hold
   * - Input delay
     - 1.0 ns max, 0 min, from the mean clock arrival at the registers
   * - Output delay
     - 2.0 ns max, 0 min, from the ckpar port
   * - Repair margin
     - 0.1 ns setup and hold
   * - Core
     - 30 % utilisation, placement density 0.5, 4 µm between the core and the pins
   * - Cell padding
     - one site on each side, in global and detailed placement
   * - Global routing capacity
     - met1 derated by 90 %, met2 to met5 by 20 %
   * - Antenna repair in global routing
     - diodes only, with a 20 % margin on the ratio

Inputs come from host registers on a tree balanced with the logic's own, so their delays count from the
mean arrival, and the flow repairs timing only after the tree is built (``flow/post_cts.tcl``). Outputs go
to the lane, which captures them on ckpar at the divider, so their delays include the whole tree. The
reset is a false path, because it asserts at once and is released through two flops.

The other settings keep the flow within its CPU budget. Global routing runs without pin access
(``flow/pre_global_route.tcl``), because the repair after it moves and adds cells and the detailed router
computes every access point again. The padding and the derated met1 leave room for the wires that reach
the pins, so the detailed router starts with about 400 violations in place of 1100. Antennas are repaired
with diodes before detailed routing, because one found after it costs a second pass of pin access and
detailed routing. The script runs the tools on jemalloc (``libjemalloc.so.2``, Debian package
``libjemalloc2``) and stops if it is missing, because pin access spends about a third of its CPU in
glibc's malloc and free.

The figures below come from ``NUM_CORES=1 taskset -c 5 signoff sim signoff/truce.toml logic_flow
--corner tt`` in a working tree, with post2 in the logic. The slack figures
come from OpenSTA on the final database with the parasitics that the flow extracts once, with its own
rules, for both corners. The violations are those of the detailed router and of the antenna check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Route violations
     - 0
     - 0
   * - Setup slack, slow corner
     - 0.228 ns
     - ≥ 0
   * - Hold slack, slow corner
     - 0.530 ns
     - ≥ 0
   * - Setup slack, fast corner
     - 2.160 ns
     - ≥ 0
   * - Hold slack, fast corner
     - 0.159 ns
     - ≥ 0

The routed logic has 599 flip-flops, 2009 other logic cells and 78 inverters, 446 repair buffers and
131 clock buffers and inverters, plus 7 antenna diodes and 1276 tap cells, 36 494 µm² in all on a core
of 97 136 µm². The flow took 414 s of CPU and 416 s of wall time. The fourth tap added 36 flip-flops (its
tap bits, the post2 outputs and an on bit beside every cell's tap). Before it, the logic had 563
flip-flops on a core of 91 663 µm², and its flow took 334 s of CPU. Threshold placement added 135 flip-flops to the 428 of
the logic before it, whose flow took 297 s of CPU on two cores (``taskset -c 4,5 signoff sim
signoff/truce.toml logic_flow``).
