Layout
======

The output array (``drv_array``) is the one drawn block. ``layout/drv_array/drv_array.cpp`` places its
devices and draws its wires on the C++ library of gdstk 1.0.2, which is built from its source package
from PyPI. ``make layout`` downloads that package into ``build/gdstk/``, checks its sha256 and builds
``libgdstk.a`` (with Debian's ``libqhull-dev`` and ``zlib1g-dev``), then builds and runs the program, which
writes ``build/gds/drv_array.gds``. ``make all`` includes this step, so CI draws the array from source and
signs it off with ``signoff run signoff/drv_array.toml``. ``make layout-plot`` redraws
``doc/drv_array_layout.png`` through KLayout's Python module (``$PYTHON_EXE``). The GDS is never committed.

The cells are stacked in one column of 10 µm slots, with the reference cell at the bottom. Each switch
pair is drawn as two mirror images about the column's axis, padp's switch to the left and padn's to the
right, so the two pad nets are mirror images of each other. The drains reach the pads through a binary
tree on met4 over sixteen slot positions. Every node sits at the mean height of its slots and each level
has its own track, so every drain is the same length of wire from its pad and the cells switch together.
The slots above the root are mirrored, so the switch rows of both halves face it. The units and fine
cells are spread over the slots so that the two branches of every node carry nearly the same current
(slots 2 to 13 hold cells 0, 1, 2, 10, 3, 11, 4, 9, 7, 8, 5 and 6). Each pad pin is a met5 square over
the root. The eight res_high_po strips (5.73 µm by 2.25 µm) sit beside the root, four a side. The vdd,
vbc, sns and vss buses of the gate circuits run on met5 down the middle of the column, clear of the
drain plates. Every slot has its own substrate tap row and every gate circuit its own n-well tap, and
vss is the only ground.

Wiring for the currents
-----------------------

The sign-off extraction holds no wire resistance, so the drawing keeps it small. Every strip of a
switch, sense switch or cascode has rows of mcon and via1 cuts along its whole length. A switch drain
goes on through rows of via2 and via3 cuts to a met4 drain plate, which runs outwards into the pad tree.
The switch sources are fed along their length from a common plate on met3, which rises from via2 rows
on the cascode drains. The cascode sources leave both ends to met2 bars, and via2 and via3 arrays take
them up to a met4 strap that carries the src pin. Each termination head has via arrays up to met4, the
pad heads to a pad strap that runs to the root and the vdd heads to vdd straps of their own, one above
and one below each side's strips, each with its own vdd pin. The four straps and the vdd bus of the
gate circuits are separate pieces, so the level above must connect every vdd pin (the configurations
name vdd in ``joined``).

The layout program prints a table of current, limit and drop for every wire and cut group of a current
path, writes it to ``build/gds/drv_array_currents.txt``, and gives the largest and smallest drop of each
kind of path. It writes no GDS and exits non-zero if any entry is over its limit, if a drop from the
vdd pins to a termination or from a switch drain to its pad pin exceeds 10 mV, or if the units' drain
drops lie more than 2 mV apart. Each cell is drawn for 1.1 times its nominal current (a unit's 2.2 mA
at trim code 10), and each side's terminations, pad strap and pad pin for the 17.5 mA of all twelve
cells, which they carry when the far end is open. The limits are the DCCURRENTDENSITY figures of the
technology LEF of sky130_fd_sc_hd (given at 90 °C) times 0.282, which Black's equation with a current
exponent of 2 and an activation energy of 0.9 eV gives for the same lifetime at 125 °C. Sheet and cut
resistances come from the same LEF. Strips stacked on several layers share their current as their
conductances. The LEF gives no limit for li and licon, so the table starts at mcon, and the diffusion
contacts count as part of the devices. ``build/bin/test_current_table`` (part of ``make test``) checks the
table on straps and cut groups worked by hand and on a missing via.

.. list-table::
   :header-rows: 1

   * - Path
     - Largest drop
     - Smallest drop
     - Limit
   * - vdd pin to termination
     - 1.31 mV
     - 1.31 mV
     - 10 mV
   * - termination to pad pin
     - 2.76 mV
     - 2.47 mV
     -
   * - unit drain to pad pin
     - 7.05 mV
     - 6.45 mV
     - 10 mV, within 2 mV of each other
   * - fine-cell drain to pad pin
     - 5.87 mV
     - 4.99 mV
     - 10 mV
   * - sense drain to sns pin, in trim
     - 4.54 mV
     - 2.08 mV
     -
   * - cascode to switch source
     - 1.64 mV
     - 1.02 mV
     -
   * - cascode to sense source, in trim
     - 1.16 mV
     - 1.16 mV
     -
   * - source pin to cascode
     - 1.39 mV
     - 0.16 mV
     -

The entry nearest its limit is the via1 row of the drain of cell 8, at 0.96 of it. These drops come
from the table, at the design currents, and leave out li and the diffusion contacts.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, KLayout's deck and Magic's full rules
     - no violation
   * - LVS
     - 117 devices and 64 ports match
   * - Area (``drv_array.area_um2``)
     - 11996.8 µm²
   * - Wiring capacitance of the whole array (``drv_array.wiring_fF``)
     - 1001.3 fF
   * - Wiring capacitance of padp, and of padn
     - 137.6 fF each
   * - Off-side pad capacitance with the drains at 1.5 GHz, tt (``driver``)
     - 209.8 fF
   * - Worst return loss at the pad (``return_loss_array``)
     - 16.43 dB at ss and 125 °C
   * - Planted fault ``padn_drain_on_padp_side``
     - caught by LVS

These results come from ``taskset -c 1 signoff run signoff/drv_array.toml`` in a working tree (extracted
layout, capacitance only, 110 CPU-seconds), which met the array's return-loss row at every corner and
both temperature ends (18.76 and 18.00 dB at tt, 17.86 and 16.43 dB at ss, 16.99 and 17.46 dB at ff,
at −40 and 125 °C). On the first drawn array the CI run of commit 11fe186 read 17.50 dB at worst (ss and
125 °C) and its extraction 63.5 fF on each pad net. ``signoff sim benches/blocks.toml driver --corner tt``
read the off-side pad capacitance 136.2 fF on that layout and 209.8 fF on this one (15 and 19
CPU-seconds). The wider pad tree and the drain plates add that capacitance, most of it to the com nets
beside the drains. The pad-net figures are the sums of the
capacitors on padp and on padn in ``build/extracted/drv_array.spice`` (``signoff extract
signoff/drv_array.toml drv_array``). The lane architecture budgets 400 fF a side for drain and wire
capacitance. Every lane, model and block run of ``signoff/truce.toml`` simulates this extraction in place
of the array's schematic, and the array's wire loads are gone from ``circuits/wire_loads.spice``.

The review decks that see the array were run again on the redrawn one in a working tree, one at a time
on one core, with ``signoff sim signoff/truce.toml BENCH --corner C`` (extracted array, capacitance
only). Every row they hold is met.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Figures
     - CPU
   * - ``return_loss``
     - tt
     - 18.76 and 18.00 dB at −40 and 125 °C
     - 27 s
   * - ``r8_headroom``
     - ss
     - source 58.77 mV at −40 °C, cascode 75.58 mV at 125 °C
     - 11 s
   * - ``r9_cell``
     - ss
     - kick of 2.94 mV on vbn and 3.41 mV on vbc
     - 260 s
   * - ``l3_gate_skew``
     - tt, ss
     - 2.22 and 5.90 ps
     - 36 and 34 s
   * - ``r11_enable_step``
     - ss
     - 10 and 11 cycles from trim, 9 and 10 from the short-route preset, at −40 and 125 °C
     - 117 s

On the first drawn array the CI run of commit 11fe186 read 20.31 and 19.50 dB, the same headroom,
kicks of 2.95 and 3.09 mV, 2.32 and 6.12 ps and the same cycles.

Headroom on the rc extraction
-----------------------------

``make r8-headroom-rc`` runs the ``r8_headroom`` deck at ss at both temperature ends with the array as an
rc extraction, through ``benches/rc/rc.toml``, which CI does not run. The figures below are the worst of
trim codes 5 and 9, with all current on padn. ``benches/rc/results.md`` gives the runs and the unit
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawn array, rc
     - Redrawn array, rc
     - Redrawn array, capacitance extraction
   * - Worst source above VDSsat
     - 38.7 mV
     - 40.4 mV
     - 58.8 mV
   * - Worst cascode above VDSsat
     - 36.3 mV
     - 59.2 mV
     - 75.6 mV
   * - Worst switch above VDSsat
     - 0.1 mV
     - 61.2 mV
     - 55.8 mV
   * - padn at 125 °C, code 9
     - 859.6 mV
     - 970.5 mV
     - 976.8 mV

The capacitance column is ``signoff sim signoff/truce.toml r8_headroom --corner ss``, which gives the
same figures on both layouts, since wiring capacitance does not move an operating point. The source
row is still missed on the rc extraction, by the fine cells 8 and 9 at −40 °C, as it was before
(``signoff/pending``, rc-source-margin). Magic's extraction takes each finger's source at one point of
its diffusion and adds the diffusion contacts, which the device models leave out, so the rc figures
are lower than the wiring alone makes them.

Magic extracts the strips as ``sky130_fd_pr__res_high_po_5p73``, the kit's subcircuit for that exact
width, which calls ``sky130_fd_pr__res_high_po`` with w = 5.73, so the extracted strips and the
schematic's simulate alike. A one-strip ngspice deck of each at the kit's ``ll`` section and −40 °C read
168.53 Ω for both.
