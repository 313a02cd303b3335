Design failures
===============

Each entry is a failure met while the first-cut lane was designed, with its cause and the fix that was
taken. They come from schematic runs through ``signoff sim`` or from scratch ngspice runs of the same
decks.

Output stage
------------

Source finger that stops ngspice
   A 6.25 um source drawn as three 2.08 um fingers at L = 0.5 um stopped ngspice with "Pclm is not
   positive". That finger width falls in a bad bin of the model. The finger counts now avoid it.

Trim legs 25 % weak
   Legs of two 2 um fingers carried about 15 % less current per finger than the 90-finger unit, because
   they sat across a model bin edge, so a leg gave about 30 uA instead of 40 uA. Every source, bias
   replica and leg now uses 4 um fingers.

Switch too small for the headroom
   An 8 um low-threshold switch held the common node at only about 0.3 V at 2 mA (ss, 125 C, gate at
   1.71 V, pad at 1.01 V), well below the 0.5 V the source and cascode need. The unit switch is now 20 um,
   and the far side of the pad still sees about 133 fF with wire.

Fine-cell cascodes too narrow
   Cascodes of 3.75 and 1.875 um on the two smallest cells needed more VGS, which left their sources
   only 40 mV above VDSsat at ss and 125 C. They were widened to 5 and 3.75 um.

Triode device in the cascode bias
   A 2.8 um triode device under the cascode diode left the worst source 47.5 mV above VDSsat at ss and
   -40 C. Narrowing it to 2.4 um gives 62.8 mV at -40 C and 97 mV at 125 C.

Slow bias settling
   With 5.4 pF on vbc the bias took 206 ns to settle at ss, because vbn overshot while vbc lagged. Cutting
   the capacitor to 1.8 pF gives 143 ns and a vbc kick of 1.6 mV.

Predriver
---------

Skew spread over every stage
   The first chain had a weak pass-gate pull-up, a weak PMOS in its second stage and a weak NMOS in its
   last stage. The gp gate then fell 170 ps after gn rose, and a one-UI low pulse shrank to about
   100 ps. The early stages are now balanced and the skew sits in the last two.

Tristate input stage
   A tristate input stage was tried for a constant 2.4 fF load on each stream pin. Two minimum PMOS in
   series and six junctions on the shared node gave 320 ps of delay and over 100 ps between gn rising
   and gp falling. A NAND-gated buffer gave 290 ps. Plain pass gates were kept.

Crossing level set by the pass gates
   While the skew came from the slow pull-up through the pass gates, the gate crossing moved from 0.88
   of vdd at ss to 0.67 at ff. A lower first-stage threshold with the skew moved into the second and
   last stages holds it between 0.84 and 0.92.

Chain sized for the wrong switch
   The chain was first sized for an 8 um switch, with a fitted 5 fF of gate a unit. The array's 20 um
   switch measures 18.9 fF, so the last stage was undersized about two-fold. The chain is now sized for
   8 fF of wire plus 18.9 fF times the cell's scale, from the gate charge measured at the switch's bias.

Bench run too short at ss
   The predriver bench failed 18 measurements at ss, because the slower chain pushed the fourth output
   edge past the 5.3 ns end of the run. The run now ends at 5.6 ns.

Latch bank and final muxes
--------------------------

Latch too slow to capture
   The first latch had a clocked-inverter input, a NOR output with reset and a keeper fed from q. Its
   delay was about 80 ps and the keeper waited on the loaded output, so with the tree at its slow limit
   (560 ps) every stream had 22 errors at tt. The latch is now a transmission-gate latch with a NAND
   input for reset, a keeper driven by its own small inverter and wide PMOS devices.

Final mux edge too slow
   With a p/n ratio of 2.2 the mux output took 70 ps (20 to 80 %) into about 70 fF at tt, over the 60 ps
   budget. An output stage of 12/4 um with p/n near 3 throughout gives 44.9 ps.

Clock gate asymmetry
   The NOR and NAND clock gate of the final mux spread its four clock-to-output edges by 18 ps at tt, a
   duty-cycle error. A NOR with a 7 um pull-up and a 1.75 um pull-down brings that to 2.2 ps at tt. About
   13 ps remains at ss.

Clock divider and tree
----------------------

Tree delay too long
   The first tree delay was 433 to 507 ps at tt, heading past 560 ps at ss. The divide-by-2 was clocked
   from the buffered ck, and its single slave fed a phase splitter and a two-inverter driver. Clocking it
   from the input pins and driving ck750 and ck750b from two slaves, one inverter each, gives 273 to
   312 ps at tt.

Setup at the last tree stage
   Setup of the second stage's outputs at ck750 was 287 ps at tt and heading for about 120 ps at ss,
   because the divide-by-4 was clocked from the buffered ck750b. Clocking it from the divide-by-2 slave
   nodes gives 383 ps at tt and 284 ps at ss.

Duty cycle of a one-inverter clock spine
   A single inverter per phase was 54 ps faster than the two-stage buffer, but its duty-cycle error was
   +8.8 ps at ss and -6 ps at ff because the p/n strength ratio moves with corner and temperature. A
   cross-coupled pair did not help. Two larger inverters per phase hold the error within 2.3 ps.

Hold at the latch bank at ff
   Hold of e and o at cko was 83 ps at ff, because the four edges of e differed by up to 45 ps. Narrower
   NMOS devices in the divide-by-2 slave and the mux select raised the shortest delay without raising the
   longest, giving 121 ps at ff.

Divider phase after reset
   A toggle flip-flop reset only in its slave would let q rise at once when div_rst falls while ck is
   high, so the divided phase would depend on the moment of release. This was found on paper before the
   first run. The master is held low as well, and the ``r2_clkdiv`` deck shows the same first ckpar edge
   for releases at four points of the ck period.

Trim comparator
---------------

cmp_done ahead of cmp_out
   cmp_done rose 15 to 60 ps before cmp_out had settled, because the done path was faster than the SR
   latch. Two inverters of 0.5 um channel length in the done path delay it by about 0.2 ns.

Bench measurements
   The comparator bench first measured the resistors at the last time point of a short transient, which
   failed as out of interval, and read the off current in a window where the floating tail node was
   still charging (445 nA). The resistors are now measured at 4.5 ns of a 5 ns run, and the off current
   is taken from the operating point (1.6 nA at tt).

Routes
------

Periodic loss lumps
   Loss lumped at even spacing between lossless line pieces formed a periodic structure with stopbands of
   up to 13 dB wherever the spacing reached half a wavelength below 6 GHz. The route network is now a
   cascade of matched bridged-T sections fitted to S21 with the delay taken out, followed by one lossless
   line.

Delay taken out at the wrong frequency
   Taking the delay out at the dielectric model's 1 THz limit left about 130 ps of linear phase in band,
   and no fit came within 0.23 rad. The removed delay is now found by a golden-section search for each
   section and pole count.

Ripple from the route's own mismatch
   About 0.08 dB of ripple near 10 MHz on the long route comes from the route's own impedance and cannot be
   represented by a matched network. The fit tolerance is 0.015 rather than 0.01, which had needed 522
   elements.

Route drew current to ground
   The fitted route put each bridged-T shunt arm from the line to ground, so each side drew about 6 mA
   per volt at DC. The driver's pads then sat at 1.07 V instead of about 1.4 V and the terminations
   carried about 13 mA extra. Each pair of shunt arms is now one arm of twice the impedance across the
   pair, which is exact for the differential mode, and a test requires under 1 nA drawn from the route
   at 1 V of common mode.

Plot colour
   gnuplot 6 did not know the colour name "firebrick" and wrote an empty PNG. The plot uses "dark-red".

Lane bench
----------

Lane run too slow
   The first transistor lane deck took 16 CPU seconds for each ns simulated, about 38 minutes for 300
   bits. Device evaluation of about 2,900 transistors took 76 % of the time, made worse by the default
   sparse solver and a 5 ps step. KLU, a 10 ps maximum step and device bypass bring it to 4 to 5.6 s a
   ns. Over a 26 ns check, bypass moved the far end by less than 0.5 mV. After the route fix the tt run
   still took 600 s of CPU, at the 10-minute budget, and 700 s at ff. A 20 ps step cap and a relative
   tolerance of 2e-3 bring tt to about 380 s, and moved the tt eye by under 0.5 mV.

Word launch near the ckpar edge
   The bench first assumed that ckpar rises on the first ck edge after div_rst falls. It rises on the
   fourth, so word launches fell within about 0.7 ns of a ckpar edge. The bench checks the launch
   margin against the simulated ckpar and fails below 2 ns, which caught this. The edge number is now 4.

False operating point at ff
   At ff the lane's operating point came out of gmin stepping with the bias enable inverter at 0.79 V and
   vbn at 9 mV. The bias then charged its 16 pF of source gates from iref over about 70 ns, the first
   40 bits had almost no swing, and the lane read 19 errors. The bias alone finds the right operating
   point. The lane deck now skips gmin stepping, so ngspice falls back to its transient operating point,
   which starts the bias.

Sizing tables
-------------

Control-language names
   The ngspice control language does not expand ``$$type`` as an indirect variable and inserted the
   process number instead, so the tables came out empty. Instances are named ``x<type>_<length>`` so one
   loop serves every type. ``foreach`` also turned tokens such as ``015`` into ``15``, so lengths are
   written ``l015``.

Model output file
   BSIM4 writes ``bsim4v5.out`` into the working folder. The decks run in ``build/tables`` and only the
   CSVs are copied back.

Characterisation
----------------

Edge deck too slow
   The first edge deck gave each of the six cell scales its own final mux, twelve predrivers and output
   stage, about 5,000 transistors, and ran at a relative tolerance of 1e-4. It took 155 to 230 s of CPU at
   tt against a budget of about 90 s for the whole characterisation. One mux and one set of twelve
   predrivers now feed the six cells under test, one bias and one source block feed the six arrays, and
   the run is 3.7 ns long at a tolerance of 1e-3. The edge deck takes about 60 s at tt. The finest cell's
   response (±1.6 mV) stayed clean at 1e-3, and the unit's edge moved by about 4 ps.

Stream too slow for the edge check at ss
   The edge deck checks that the main stream moves after the selecting ck edge and not with the data.
   It first allowed half a ck period from the edge at the lane's clock pin, and at ss the stream crossed
   later than that, so the model bench stopped. The stream may now take three quarters of a
   period, must not move in the half period before the edge, and the rise and fall lie three ck periods
   apart.

Operating points one at a time
   The current deck first solved 88 operating points, each from scratch, which took 45 s of CPU at tt.
   The trim legs now follow a code source, so dc sweeps step the codes and each point starts from the
   last one's solution. The deck takes 16 s.

Link model
----------

Voltage grid too small for the ISI
   The statistical eye splits each shifted probability between two voltage bins, so the span of every
   distribution can grow by one bin a cursor. With about 120 cursors on the long route it ran past the
   8-bin margin of the grid, and the eye stopped with an error. The grid now keeps one bin a cursor
   each side.
Logic
-----

Enum choices in conditional expressions
   Icarus 13 refused ``state <= cond ? A : B`` on enum-typed registers and asked for a cast, while
   Verilator took it. Those assignments are now written as ``if`` and ``else``.

Random start hid the reset
   With Verilator's registers started at random, the reset synchroniser could already hold ones, so
   reset gave its output no rising edge and no asynchronous reset reached the other flops before the
   first ckpar edge. The bench monitor then read trim legs that were not thermometric. Silicon resets on
   the level, so the Verilated lane now starts every register at zero and asserts reset from low.
   The Icarus reset bench starts from unknown values and still reads every output known.

Writes lost in reset release
   The first bench wrote the mode and pattern registers on the first ckpar edge after reset fell, while
   the two synchroniser flops still held the logic in reset, so every short-route and PRBS31 case came
   up in long-route PRBS7. The bench now waits three cycles after releasing reset.

Bus inputs left at random
   The Verilated model's inputs start at random values, so reg_write stayed high with a random address
   until the first bus access and overwrote six trim codes with 7. Every input is now driven from the
   start.

Pattern switch inside a word
   A first pattern select switched the word mux on the cycle of the register write, while the
   generators restarted one cycle later. A word taken on that cycle came from the old PRBS31 state, not
   the seed. The mux now follows the registered select, so the first word after the switch starts at
   bit 0.
