# Truce transmitter lane

Truce is a 3.0 GBd NRZ transmitter lane in SKY130 at 1.8 V (±5 %, −40 to 125 °C) for the SerDes ports
of switch and retimer chips. A 32-bit word enters at 93.75 MHz and is serialised at half rate. It leaves
as a differential current-mode signal from a 16 mA segmented current-steering driver (3+5 segmentation)
into 50 Ω near-end terminations, a package or board route and a 100 Ω far end. Registers assign each of
the driver's twelve cells, with a sign, to the pre, main or post tap of a 3-tap FFE. Every block of the
data path is hand-written SPICE on the kit's 1.8 V devices, sized from gm/ID and delay tables that
ngspice makes from the kit models.

```
 d[15:0] @187.5M           E, O @1.5G              pre/main/post @3G
 ───────► ser16 (16:2 tree) ──────► ffe_streams ──────────────► predrv x12 ──► drv_array ──► padp/padn ──► route ──► far end
              ▲ ck750 ck375 ck187     (hr_latch x7,    tap, sign     (switch pairs,    200 fF pads    100 Ω
              │                        mux2_fr x3)     per cell       cascodes, sense   RLGC route     200 fF a side
  ckpar ◄─ clkdiv ◄── ck, ckb 1.5 GHz                                 switches, terms)
                     iref ──► bias ──► drv_sources (units at 90 %, trim legs, fine cells, reference cell)
  cmp_out ◄── trim_comp (300 Ω sense and reference resistors, StrongARM) ◄── sense switch of the unit under trim
```

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas and estimated wire
loads) with the output array taken from its drawn layout as a capacitance extraction, simulated by
ngspice in the `signoff run signoff/truce.toml` of `.ci/run` on a fresh clone with every core busy,
unless a figure names another run. Figures marked "extracted array" are of that kind. The lane figures come from the `lane`
and `lane_short` benches, which run the whole transistor lane with the trim codes and taps that the logic
holds after training on the link model and with the logic's PRBS7 words. Bit counts are simulated bits,
so they prove no error rate. The model column is the far-end eye of the link model for the same bits,
taps and codes, against the schematic's, in % of the schematic's. CPU times were taken with eight runs
sharing eight cores, which about doubles them. The lane deck alone took about 380 s at tt on a less
loaded machine.

### Lane, long route

| Corner | Errors | Bits compared | Eye height | Eye width | Energy | Model against schematic | ngspice CPU, characterisation and lane | Limit |
|---|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 °C), extracted array | 0 | 300 | 171.0 mV | 0.92 UI | 12.81 pJ/bit | 0.3 % | 148 s and 1098 s | |
| ss (1.71 V, 125 °C, resistors and capacitors high), extracted array | 0 | 300 | 158.8 mV | 0.89 UI | 12.08 pJ/bit | 12.4 % | 126 s and 978 s | eye ≥ 60 mV and ≥ 0.40 UI at ss |
| ff (1.89 V, −40 °C, resistors and capacitors low), extracted array | 0 | 300 | 156.3 mV | 0.88 UI | 13.62 pJ/bit | 0.5 % | 201 s and 1394 s | |

With training off (long preset, every unit at code 5, `build/bin/truce_lane --bench lane --taps preset`
in a tt run folder, before the predriver's stream inverters), the schematic's far-end eye was 126.7 mV
and the model's 130.9 mV, 3.3 % apart.

The specification's limits are no errors in at least 127 bits at every corner and at most 45 pJ/bit. Its
eye and PRBS rows call for the extracted output array, which these runs simulate in place of the
array's schematic and wire loads. Before the array was drawn, the same benches on its schematic gave
170.6, 159.2 and 155.5 mV at tt, ss and ff. The far-end eye at ss is in `doc/eye_long_ss.png` and at tt in
`doc/eye_long_tt.png` (`make lane-eye`, drawn from a tt run on the schematic before the array was drawn), and the insertion loss of both routes in `doc/channel_loss.png`.
Eye height is the inner differential eye at the best sampling phase, and eye width the share of the UI,
in steps of 1/100 UI, over which it stays open. Energy is the mean current into vdd and iref over whole
PRBS7 periods, times vdd, over 3 Gb/s.

### Lane, short route

The `lane_short` bench runs the same lane on the short route in short-route mode. Training there keeps to
the cells of the short-route preset (units 0 to 2 and the 1/2 cell) and never uses the pre tap, whose
mux clock the mode gates, so every other cell stays off at its cascode gate and predriver. At each
corner it puts all four cells on main.

| Corner | Errors | Bits compared | Eye height | Eye width | Energy | Model against schematic | ngspice CPU, characterisation and lane | Limit |
|---|---|---|---|---|---|---|---|---|
| tt, extracted array | 0 | 300 | 231.2 mV | 0.94 UI | 6.45 pJ/bit | 2.2 % | 156 s and 1076 s | energy ≤ 30 pJ/bit (20 stretch) |
| ss, extracted array | 0 | 300 | 239.0 mV | 0.89 UI | 6.10 pJ/bit | 1.0 % | 124 s and 933 s | |
| ff, extracted array | 0 | 300 | 219.4 mV | 0.95 UI | 6.88 pJ/bit | 3.9 % | 206 s and 1284 s | |

### Link model

These figures come from the `model` bench: the corner's blocks are characterised on the schematic with
the extracted output array, the
logic is brought up and trained on the link model, and the eyes are the model's. Eye heights at 1e-12 are
estimates that assume 2 mV rms noise and 2 ps rms jitter. The PRBS31 count is 10⁶ bits of the logic's
PRBS31 through the model on the long route with the trained taps, sliced at the best phase with the same
noise and jitter, so it proves no rate below about 1e-6. Every unit trimmed to code 5 at each corner.

| Corner | Long route, preset | Long route, trained | Short route, preset | Short route, trained | PRBS31 errors | Characterisation CPU |
|---|---|---|---|---|---|---|
| tt | 96.8 mV | 134.0 mV | 156.1 mV | 199.8 mV | 0 in 10⁶ | 157 s |
| ss | 109.6 mV | 139.3 mV | 176.1 mV | 214.7 mV | 0 in 10⁶ | 124 s |
| ff | 85.6 mV | 125.1 mV | 138.4 mV | 184.8 mV | 0 in 10⁶ | 221 s |

The specification asks for at least 25 mV on both routes. The training trace at ss is in
`doc/training_ss.png` and the bathtub of the trained long route at ss in `doc/bathtub_long_ss.png`, both
drawn from the ss `model` run of the same sign-off (`make model-plots` redraws them from a run of its own).
On the long route, training moves cells 7 and 8 from pre to main and some of the 1/8 to 1/32 cells to
post. The model bench also prints `trim_failed_units`, the units that the logic's trim loop leaves at a
range limit on the model, which is 0 at every corner.

The training was also run with synthetic block figures on routes that the project writes in
`tests/cases/routes/` (`build/bin/test_model "*training opens*"`, model): a board-dominated route of
14.0 dB with 1.1 dB at DC went from 124.2 to 145.5 mV and a 16.0 dB route from 82.4 to 103.6 mV.

### Blocks

| Block | Figure (bench) | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| clkdiv | duty cycle of cko (`r2_clkdiv`) | 50.13 % | 49.65 % | 49.63 % | 50 ± 1.5 % |
| clkdiv | ck edge of the first ckpar rise after each of four div_rst releases (`r2_clkdiv`) | 4, spread 0 | 4, spread 0 | 4, spread 0 | equal |
| ser16 | ck edge to e and o settled, worst bit (`ser16`) | 326 ps | 484 ps | 230 ps (shortest) | ≤ 560 ps at ss, ≥ 60 ps at ff |
| ser16 + ffe_streams | errors of pre, main and post over 127 bits (`r3_streams`) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 |
| ser16 + ffe_streams | setup / hold of e and o at the latch bank (`r3_streams`) | 469 / 176 ps | 345 / 223 ps | 517 / 127 ps | ≥ 100 ps |
| clkdiv + mux2_fr | even UI less odd UI on main, long / short-route mode (`r3_streams`, `r4_streams_short`) | 0.9 / 2.2 ps | 1.5 / 2.7 ps | 0.7 / 2.0 ps | ≤ 5 ps |
| mux2_fr | output 20–80 % (`ffe_streams`) | 46.5 ps | 56.1 ps | 39.4 ps | ≤ 60 ps at tt |
| predrv | delay spread over taps and signs (`predrv`) | 0.0005 ps | 0.004 ps | 0.0002 ps | ±3 ps |
| predrv | delay spread over the six cell scales (`predrv`) | 1.40 ps | 4.25 ps | 3.86 ps | 5 ps at tt, 8 ps at ss |
| predrv | load on a selected / idle stream pin (`predrv`) | 2.29 / 2.29 fF | 2.28 / 2.31 fF | 2.31 / 2.31 fF | equal |
| predrv | gate crossing, share of vdd (`predrv`) | 0.99 | 0.99 | 0.99 | near the top rail |
| predrv | skew of the 24 switch gates, long preset and twelve cells on main (`l3_gate_skew`) | 2.40 ps | 6.10 ps | | 5 ps at tt, 8 ps at ss |
| drv_sources | unit cell at trim code 5 (`driver`) | 2.004 mA | 2.006 mA | 2.020 mA | 2 mA |
| drv_array | swing into 50 Ω ends and a 100 Ω far end (`driver`) | 798 mVppd | 865 mVppd | 736 mVppd | 730 to 870 mVppd |
| drv_array | off-side pad capacitance with wire (`driver`) | 133 fF | 138 fF | 128 fF | ≤ 400 fF |
| bias | settling after enable, to 0.5 % (`driver`) | 124 ns | 145 ns | 112 ns | ≤ 200 ns |
| drv_array | worst differential return loss at the pad, 10 MHz to 1.5 GHz, at −40 / 125 °C (`return_loss`), schematic with its wire loads | 20.48 / 19.70 dB | 19.35 / 17.63 dB | 17.97 / 18.85 dB | ≥ 12 dB |
| drv_array | the same, extracted array (`return_loss`) | 20.31 / 19.50 dB | 19.20 / 17.50 dB | 17.87 / 18.66 dB | ≥ 12 dB |
| drv_array | worst source / cascode above VDSsat, all current on one side, trim codes 5 and 9 (`r8_headroom`, ss at −40 and 125 °C) | | 59.6 / 75.5 mV | | ≥ 50 mV |
| drv_array | the same, extracted array (`signoff sim signoff/truce.toml r8_headroom --corner ss`, in a working tree) | | 58.8 / 75.6 mV | | ≥ 50 mV |
| bias | peak kick on vbn / vbc, twelve cells under PRBS7, trim codes 5 and 9 (`r9_cell`, ss) | | 3.14 / 3.29 mV | | < 5 mV |
| trim_comp | decision time for 5 mV (`trim_comp`) | 1.38 ns | 2.12 ns | 0.97 ns | ≤ 5 ns |

The `r3_streams`, `r4_streams_short`, `r2_clkdiv`, `r8_headroom`, `r9_cell`, `l3_gate_skew` and `return_loss` decks are the runs that
cover the design review's findings, listed in `doc/design_review.rst`. Their figures are rows of
`signoff/truce.toml`, so CI holds them at every corner they name. The `ser16`, `ffe_streams`, `predrv`,
`driver` and `trim_comp` benches hold no row of the specification, so they stay out of CI and run with
`make block-benches` (configuration `benches/blocks.toml`, the same three corners), about 17 CPU-minutes.

The `return_loss` deck holds the output stage in mission state. The twelve predrivers hold the
long-route preset with the data at 1 on all three streams, every unit is at trim code 5 with trim_en and
the sense bits low, and each pad carries 200 fF of pad and ESD. An ac current with no dc part flows into
padp and out of padn, and the return loss is read from the differential impedance against 100 Ω at 50
points a decade. The return-loss figures in the table come from `signoff sim signoff/truce.toml
return_loss --corner C` on the schematic, which runs both temperature ends of the corner. Each run took
16 to 22 CPU-seconds, about 12 of them for the kit's models, and the worst point was at 1.5 GHz in every
run. The source leaves the common mode open. The held data puts more switches on one pad than on the
other, but a scratch copy of the deck at tt and −40 °C that terminated the common mode in 25 Ω
(mixed-mode Sdd11) read within 0.005 dB of the deck's figure. The deck includes bias, drv_sources and
predrv itself, so a configuration that lists drv_array as its only cell can run it too. A scratch
configuration of that kind read the same figures at tt and ss.

Every deck prints its own ngspice CPU time as `cpu_s`. At tt the stream decks take about 3 minutes
each, and the other block and review decks between 3 s and 2 minutes. The design review lists the CPU
time of each deck (section "Review of the first lane"), and the design failures list the simulator
settings that keep it low with their effect on the figures (section "Block and review decks").

### Crossed corners

The specification's ranges also allow corners that cross the locked ones. `make crossed-corners` runs
the shortest bench of each block once at these crossings, through
`signoff sim benches/crossed/crossed.toml BENCH --corner C`, and prints every figure, the rows it
judges and the CPU time of each run. The configuration holds the project's review rows and the block
budgets of the lane architecture. It lies outside `signoff/`, so CI does not run it. The figures below
come from the schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| ss_rclow_cold, ss_rclow_hot | ss | 1.71 V | −40 °C, 125 °C | low |
| ff_rchigh_cold, ff_rchigh_hot | ff | 1.71 V | −40 °C, 125 °C | high |
| ff_rchigh_hot_hv, ss_hot_hv | ff, ss | 1.89 V | 125 °C | high |

Only bias, drv_array and trim_comp contain kit resistors or capacitors. For the other blocks the
passive crossings are the same decks as the locked ss and ff corners, so they are not run again.
`r8_headroom` is the shortest bench of bias, drv_sources and drv_array, and `driver` is run beside it
because the passive crossings move the swing.

| Block | Bench | Crossing | Figure | Budget | Result |
|---|---|---|---|---|---|
| clkdiv | `r2_clkdiv` | ss_cold | cko / ckbo duty 50.52 / 50.53 %, ckpar on edge 4, phase spread 0 | 50 ± 1.5 %, spread 0 | pass |
| clkdiv | `r2_clkdiv` | ff_hot | cko / ckbo duty 50.41 / 50.41 %, ckpar on edge 4, phase spread 0 | 50 ± 1.5 %, spread 0 | pass |
| clkdiv, ser_mux2 | `ser16` | ss_cold | 32 / 29 errors on e / o in 64 bits each, ck to e and o 371.4 to 440.8 ps, hold of d at ck187 963.6 ps | no errors, 60 to 560 ps | miss |
| clkdiv, ser_mux2 | `ser16` | ff_hot | no errors, ck to e and o 287.1 to 330.0 ps, hold of e and o at cko 157.0 ps | no errors, 60 to 560 ps | pass |
| clkdiv, ser_mux2, hr_latch, mux2_fr | `r3_streams` | ss_cold | 60 / 60 / 60 errors on pre / main / post in 127 bits, bank setup / hold 358.8 / 229.1 ps, mux setup 209.9 ps | no errors, ≥ 100 ps, ≥ 80 ps | miss |
| hr_latch, mux2_fr | `ffe_streams` | ss_cold | mux setup −14.3 ps, 5 complement errors, no stream errors | ≥ 80 ps, 0 | miss |
| hr_latch, mux2_fr | `ffe_streams` | ff_hot | mux setup 13.9 ps (34.5 ps at the locked ff corner), no errors | ≥ 80 ps, stated at ss | miss |
| predrv | `predrv` | ss_cold | delay spread over scales 8.95 ps, over taps 0.03 ps | ≤ 8 ps at ss, ≤ 3 ps | miss |
| predrv | `predrv` | ff_hot | delay spread over scales 5.77 ps, over taps 0.001 ps | ≤ 8 ps at ss (5 ps at tt), ≤ 3 ps | pass |
| drv_array, bias | `r8_headroom` | all six at 1.71 V | worst source 59.6 mV (ss_cold), worst cascode 95.7 mV (ss_rclow_hot) | ≥ 50 mV | pass |
| drv_array | `driver` | ss_rclow_cold | swing 728.2 mVppd | 730 to 870 mVppd | miss |
| drv_array | `driver` | the seven others | swing 752.1 (ff_hot) to 868.3 mVppd (ss_hot_hv) | 730 to 870 mVppd | pass |
| bias | `driver` | all eight | settling of vbc at most 139.6 ns (ss_hot_hv) | ≤ 200 ns | pass |
| trim_comp | `trim_comp` | ss_cold, ff_hot, ss_rclow_hot, ff_rchigh_hot | decision time 1.42 to 1.85 ns, no wrong sign | ≤ 5 ns | pass |

Every row comes from the circuits with a separate inverter on every predriver stream pin, the matched
clock gate of the final muxes and the 2.5 µm cascode in the 1/32 cell, and from the cheaper block
decks. The runs were made with `make crossed-corners`, a few benches and crossings at a time through
`CROSSED_RUNS`.

The `ffe_streams` bench feeds its banks at both limits of the tree delay (60 and 560 ps) and prints
the worse mux setup of the two, which at the locked ss corner comes from the 560 ps bank. The locked
ff figure is from `signoff sim benches/blocks.toml ffe_streams --corner ff`. The predriver's 8 ps
budget is the lane architecture's skew budget at ss, and the architecture states the 80 ps mux setup
at ss too. The crossed configuration applies both at every crossing. The swing cannot be centred by the
termination value, because its two ends (728.2 and 868.3 mVppd) are further apart than the 730 to
870 mVppd window allows.

The `ser16` errors at ss_cold come from the bench, not from the tree. The bench releases div_rst 0.75
of a ck period after a rising edge and launches the words at fixed times that assume ckpar first rises
on the fourth ck edge after the release. At ss_cold ckpar first rises on the sixth edge after such a
release, so the tree takes each word on the ck187 edge two ck periods later and every bit leaves two
ck periods late, with at least 224 ps of setup and hold at each boundary. In the lane the logic
launches d on ckpar, which comes from the same divider stage as ck187. `r3_streams` shares the
release time and reads 60 errors on each stream at ss_cold. Scratch copies of both decks that release
div_rst 0.25 of a period after the edge read none, with the same slacks. Each miss is a row of
`signoff/pending`, and the design failures (section "Crossed corners") give the runs behind these
findings.

The runs took 4 to 226 s of CPU each, about 25 CPU-minutes for the whole sweep. The slowest are
`ser16` (226 s at ss_cold, 217 s at ff_hot) and `r3_streams` (200 s).

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its shared library (libngspice) and the
`signoff` command on PATH, plus the Debian packages that `.ci/run` installs (cmake, g++, Catch2, FFTW 3,
toml++, Eigen 3, gnuplot, Qhull, zlib, curl), and Verilator 5.046 and Icarus Verilog 13 on PATH.
On a fresh machine of that kind, build everything and run the tests with:

```
make all
make test
```

`make test` is the project's test command. It runs under ctest the C++ unit tests of the route tool, of
the lane measurement, of the characterisation, of the link model and of the logic bench, the Verilator
lint of `rtl/`, an ngspice test of the even and odd UI measurement of the stream decks, and the
gate-skew measurement of the `l3_gate_skew` deck on stand-ins with set delays (`tests/l3/run_cases.sh`),
and the return-loss measurement of the `return_loss` deck on known loads (`tests/return_loss/run_cases.sh`).
The link model (`src/model`, described in `doc/model.rst`) estimates the far-end eye at 1e-12, trains
the taps and counts errors over long PRBS31 runs from the block figures of a corner.

The lane itself is run through signoff, one bench at one corner:

```
signoff sim signoff/truce.toml lane --corner tt
```

### Characterisation, model and lane benches

The `model`, `lane` and `lane_short` benches are one program, `build/bin/truce_lane --bench NAME`, which
you run through signoff like any bench (`signoff sim signoff/truce.toml model --corner tt`). Every
run starts from the sources, characterises the corner's blocks, brings the Verilated logic up on the link
model and, for `lane` and `lane_short`, goes on to the whole transistor lane. Two characterisation decks
are written into the run folder around the corner's header and netlist, and read back from their raw
files into the model's block figures.

| Deck | Blocks | Measures |
|---|---|---|
| `currents.sp` | bias, drv_sources, drv_array (extracted), trim_comp, wire loads | dc sweeps of codes 0 to 10: each unit's mission current (long preset, data held at 1) and, with its sense bit set and trim_en on, its current into the sense resistor; the fine cells and the reference cell; both resistors; the differential impedance of the array and terminations from 10 MHz to 20 GHz (ac, data held, pads and load removed) |
| `edges.sp` | clkdiv, mux2_fr, twelve predrivers, bias, drv_sources, six drv_array copies (extracted), trim_comp, wire loads | the rising and falling differential pad voltage of each cell scale (unit, 1/2 to 1/32), alone on main at code 5, into its array's terminations, 200 fF a pad and 100 Ω across the pair, from the ck falling edge at the lane's clock pin that selects the edge |

The edge deck has one final mux whose stream carries the long preset's selections, except that cells 7
and 8 move from pre to main so that every scale is on the stream (ten selected predrivers where the
preset has eight). Only the cell under test of each array copy carries current. Units are not
mismatched at a corner run, so one unit stands for all seven in the edge deck, while the current deck
measures every unit.

The logic is then brought up on the model, with its trim loop closed around the characterised sense
currents and an ideal comparator. The taps are trained on the route, written into the logic's registers
and read back from its outputs. `model` prints the trained eye at 1e-12 on both routes, the preset eyes
beside them, and the errors of 10⁶ bits of the logic's PRBS31 through the model on the long route. `lane`
and `lane_short` drive the transistor lane with the codes and taps that the logic holds and with its
PRBS7 words, which are checked bit for bit against the bench's own PRBS7. They print `model_error_pct`,
the difference between the far-end eye height of the model and of the transistors for the same bits,
taps and codes, in % of the transistors'. `--taps preset` keeps the preset taps for a check of the
model without training.

Other targets are `make lane-eye` (the lane at tt and its far-end eye in `doc/eye_long_tt.png`),
`make model-plots` (the training trace, the bathtub and the far-end eye at ss in `doc/`),
`make block-benches` (the block benches that hold no row, at tt, ss and ff), `make crossed-corners`
(the crossed-corner sweep), `make channel-plot` (`doc/channel_loss.png`), `make tables` (the sizing
tables in `tables/`), `make layout` and `make layout-plot` (the drawn output array and
`doc/drv_array_layout.png`) and `make signoff` (the whole sign-off, as CI runs it).

### Trim bench

The `trim` bench (`build/bin/truce_trim`) runs the logic's trim loop on the transistors, once for each
mismatch sample. One ngspice session, loaded through libngspice, holds the bias, drv_sources (the seven
units with their legs, the fine cells and the reference cell), the output array (extracted in signoff
runs), trim_comp, 200 fF on each pad and 100 Ω across them, all with the sample's mismatch. The
Verilated `truce_trim` is clocked at 187.5 MHz against one transient of that circuit. Its sense,
trim_en, cmp_ck and code outputs drive the circuit through 200 Ω or 1 kΩ, and cmp_done and cmp_out are
read from the transient at every ckpar edge, so every decision is the comparator's own. The bench
applies each code one cycle after the loop writes it, as the register block does, and holds settled low
for 256 cycles after the set of cells that are on changes, as the sequencer does.

The transient pauses at each edge while the drive or the comparator moves. Through the settling and
bias waits the logic runs ahead with the comparator held, and the bench then checks the comparator at
every edge it skipped and stops if it moved. After the loop, operating points give each unit's
current in mission state (every cell on and steered into padn, with the terminations' current checked
against the sum of the cells) at code 5 and at the final codes, and in trim state at the final code and
at codes 0, 5 and 10. `decisions.csv` in the run folder lists every decision with its unit, code, input
and answer.

| Figure | Meaning |
|---|---|
| `error_after_pct` | worst unit against the mean of the seven after trim, from the mission currents, in % of a unit |
| `error_before_pct` | the same at code 5 |
| `failed_cells` | units whose code ended at 0 or 10 |
| `code0` to `code6` | final codes |
| `trim_to_mission0_pct` to `trim_to_mission6_pct` | mission less trim current of each unit at its final code, in % of a unit |
| `trim_to_mission_spread_pct` | largest less smallest of these (row `trim_to_mission_spread`, at most 0.1 %) |
| `cascode_drain_code0_v`, `_code5_v`, `_code10_v` | lowest cascode drain of the seven units in trim at codes 0, 5 and 10 |
| `decisions`, `cpu_s` | comparator decisions and CPU seconds of the run |

The figures below come from `signoff sim signoff/truce.toml trim --corner C --samples 8 -j 2` in a
working tree, on the schematic with the extracted output array and mismatch, two runs sharing two cores.
Each cell gives the range over the eight samples.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| error after trim | 0.171 to 1.093 % | 0.143 to 1.333 % | 0.206 to 1.005 % | ≤ 1.5 % |
| error before trim | 0.171 to 0.612 % | 0.143 to 0.512 % | 0.206 to 0.727 % | printed |
| failed cells | 0 | 0 | 0 | 0 |
| final codes | 4 to 6 | 4 to 6 | 4 to 5 | |
| trim-to-mission difference of a unit | -0.105 to -0.069 % | -0.102 to -0.073 % | -0.095 to -0.058 % | |
| its spread over the units | 0.0165 to 0.0275 % | 0.0146 to 0.0238 % | 0.0188 to 0.0274 % | ≤ 0.1 % |
| lowest cascode drain at codes 0 / 5 / 10 | 0.842 / 0.819 / 0.794 V | 0.682 / 0.647 / 0.607 V | 1.002 / 0.982 / 0.962 V | |
| decisions | 42 to 46 | 42 to 43 | 42 | |
| CPU a sample | 53 to 71 s | 51 to 85 s | 68 to 85 s | |

Note that the error before trim is below the error after it in most samples. Before trim every unit
lies within 0.73 % of the mean of the seven, while the loop leaves each one up to a 2 % step below the
reference cell, and that step sets the error after trim. The planted fault `trim_legs_ten_times_long`
draws the ten legs of unit 5 at L = 5 µm instead of 0.5 µm. In a patched copy (`signoff sim
signoff/truce.toml trim --corner tt,ss,ff --samples 2 -j 2`) the unit ended at code 10 in every run and
the error after trim read 3.208 to 5.008 %, so the fault fails `trim_error_after` at every corner.
A sample takes longer than the CI budget allows (`signoff/pending`, trim-cpu). `build/bin/test_trim`,
part of `make test`, checks the figures on known currents and codes.

## Layout

The output array (`drv_array`) is the one drawn block. `layout/drv_array/drv_array.cpp` places its
devices and draws its wires on the C++ library of gdstk 1.0.2, which is built from its source package
from PyPI. `make layout` downloads that package into `build/gdstk/`, checks its sha256 and builds
`libgdstk.a` (with Debian's `libqhull-dev` and `zlib1g-dev`), then builds and runs the program, which
writes `build/gds/drv_array.gds`. `make all` includes this step, so CI draws the array from source and
signs it off with `signoff run signoff/drv_array.toml`. `make layout-plot` redraws
`doc/drv_array_layout.png` through KLayout's Python module (`$PYTHON_EXE`). The GDS is never committed.

The cells are stacked in one column of 10 µm slots, with the reference cell at the bottom and cells 0 to
11 above it. Each switch pair is drawn as two mirror images about the column's axis, padp's switch to
the left and padn's to the right, so the two pad nets are mirror images of each other. The drains reach
the pads through a binary tree over sixteen slot positions. Every node sits at the mean height of its
slots, and each level has its own met4 track with met3 stubs between tracks, so every drain is the same
length of wire from its pad and the cells switch together. The slots above the root are mirrored, so the
switch rows of both halves face it. Each pad pin is a met5 square at the root. The eight res_high_po
strips (5.73 µm by 2.25 µm) sit beside the root, four a side, with their pad heads joined at the root
and their vdd heads tied to the vdd bus. The vdd, vbc, sns and vss buses run on met3 down the middle
of the column. Every slot has its own substrate tap row and every gate circuit its own n-well tap, and
vss is the only ground.

| Check or figure | Result |
|---|---|
| DRC, KLayout's deck and Magic's full rules | no violation |
| LVS | 117 devices and 64 ports match |
| Area (`drv_array.area_um2`) | 8263.6 µm² |
| Wiring capacitance of the whole array (`drv_array.wiring_fF`) | 534.2 fF |
| Wiring capacitance of padp, and of padn | 63.5 fF each |
| Planted fault `padn_drain_on_padp_side` | caught by LVS |

These results come from the `signoff run signoff/drv_array.toml` of `.ci/run` on a fresh clone
(extracted layout, capacitance only), which also met the array's return-loss row at every corner and
both temperature ends (worst 17.50 dB at ss and 125 °C). The pad-net figures are the sums of the
capacitors on padp and on padn in `build/extracted/drv_array.spice` (`signoff extract
signoff/drv_array.toml drv_array`, in a working tree). They leave out the drain junctions of the
switches, which the device models carry from the drawn areas. The lane architecture budgets 400 fF a
side for drain and wire capacitance. That budget is not checked on its own here. The return-loss rows,
which see the drains, the wiring and the terminations together, are met. Every lane, model and block
run of `signoff/truce.toml` simulates this extraction in place of the array's schematic, and the
array's wire loads are gone from `circuits/wire_loads.spice`.

Magic extracts the strips as `sky130_fd_pr__res_high_po_5p73`, the kit's subcircuit for that exact
width, which calls `sky130_fd_pr__res_high_po` with w = 5.73, so the extracted strips and the
schematic's simulate alike. A one-strip ngspice deck of each at the kit's `ll` section and −40 °C read
168.53 Ω for both.

## Sign-off

`signoff` is a tool this project needs and does not contain. `signoff run signoff/truce.toml` runs every
bench at the typical, slow and fast corners and holds each figure to the Truce Transmitter Lane
Specification. Only its last line `SIGNOFF PASS` is signed off. Until every row is met it ends with
`SIGNOFF OPEN`, and `signoff/pending` lists every row that is not met and every part that is not built,
with its reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 %, one domain |
| iref | in | 100 µA reference current |
| bias_en | in | bias on |
| ck, ckb | in | 1.5 GHz half-rate clock pair, CMOS levels |
| div_rst | in | holds clkdiv while high; released once at power-up before the logic leaves reset |
| rst | in | holds ser16 and the latch bank while high; ckpar keeps running |
| d[15:0] | in | parallel data, launched on the rising edge of ckpar; d0 is sent first |
| ckpar | out | 187.5 MHz clock for the logic |
| short_mode | in | gates the pre mux clock; every latch stays clocked |
| pre[i], main[i], post[i], sign[i] | in | one-hot tap of cell i and its sign (1 inverts); cells 0 to 6 are units, 7 to 11 the fine cells from 1/2 to 1/32 |
| trim[u][9:0] | in | thermometric leg enables of unit u (code 5 has legs 0 to 4 on) |
| sense[u] | in | steers unit u into the sense resistor and holds its switch pair off |
| trim_en, cmp_ck | in | reference cell and comparator on, comparator clock |
| cmp_done, cmp_out | out | comparator decided; 1 when the unit under trim carries more current than the reference |
| padp, padn | out | current-mode output to the pads |

The word order on the wire is fixed for the whole lane. Bit 0 of the 32-bit word is sent first, the
RTL stage sends word[15:0] before word[31:16], and d0 leaves ahead of d1 to d15.

The long-route preset puts cells 0 to 4 and 9 to 11 on main, cells 5 and 6 on post with sign 1 and cells
7 and 8 on pre with sign 1 (pre −3/4 unit, main 5 units and 7/32, post −2 units). The short-route preset
puts cells 0 to 2 on main and cell 7 on post with sign 1, and turns every other cell off.

## Logic

The logic in `rtl/` runs on ckpar alone. After you release div_rst and then the logic reset (asynchronous,
released through two flops), the sequencer turns the bias on, waits for it, trims the seven units, loads
the preset of the mode, waits for the bias again and releases rst. The ckpar edge that lowers rst also
launches bits 0 to 15 of the selected pattern on d. PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1)
start from an all-ones seed, so PRBS7 matches the transistor lane's own sequence from its first bit. A
user word is taken on each cycle with word_take high, so you must hold it on user_word until then.

The bias wait is 256 ckpar cycles (1.37 µs). It follows every change of the set of cells that are on, and
rst stays high for the whole of it. The driver bench at ss
(`signoff sim signoff/truce.toml driver --corner ss`, schematic) settles the bias in 145 ns, and the design
review estimates about 0.4 µs for vbn to recover when source gates return to it.

Each unit starts at code 5. The loop steps up until cmp_out rises and then back one code, or steps down
until it falls, so every unit keeps the highest code at which it reads below the reference. It takes a
majority of three decisions at code 5 and wherever a decision would end the search. Both comparator
outputs pass through two-flop synchronisers, cmp_out is read two cycles after cmp_done is seen high, and
cmp_done must be seen low before cmp_ck rises again. The loop leaves 16 cycles after every code step. A
decision times out after 64 cycles and the whole loop after 16384 cycles. A unit that ends at code 0 or 10
is reported as failed, a unit whose decision timed out is left at code 5, and the loop goes on to the
next unit either way.

| Port | Direction | Function |
|---|---|---|
| ckpar | in | 187.5 MHz clock from clkdiv |
| reset | in | asynchronous logic reset, active high |
| cmp_done, cmp_out | in | comparator outputs |
| reg_address[4:0], reg_write_data[15:0], reg_write | in | register bus, written on the rising edge of ckpar |
| reg_read_data[15:0] | out | register at reg_address, one cycle later |
| user_word[31:0] | in | user data, bit 0 sent first |
| word_take | out | user_word is taken at the end of this cycle |
| rst, short_mode, bias_en, pre, main, post, sign, trim, sense, trim_en, cmp_ck, d | out | the lane's controls and data, as in "Ports" |

### Registers

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0x00 to 0x0B | CELL0 to CELL11 | [1:0] tap (0 off, 1 pre, 2 main, 3 post), [2] sign | long-route preset | read, write |
| 0x0C | MODE | [0] short-route mode | 0 | read, write |
| 0x0D | PATTERN | [1:0] 0 PRBS7, 1 PRBS31, 2 or 3 user word | 0 | read, write |
| 0x0E | TEST | [6:0] sense, [7] trim_en, [8] cmp_ck | 0 | read, write |
| 0x10 to 0x16 | TRIM0 to TRIM6 | [3:0] code of the unit (a write above 10 gives 10) | 5 | read, write for test |
| 0x17 | STATUS | [0] trim done, [1] decision time-out, [2] loop time-out, [3] mission data, [4] cmp_done and [5] cmp_out after their synchronisers, [14:8] failed units | 0 | read |
| 0x18 | TIMEOUTS | [6:0] units with a decision time-out | 0 | read |

A write that turns a cell on or off (a tap to or from off, or a TEST sense or trim_en bit) is applied by
the sequencer. rst rises, the new cells turn on or off a cycle later, and rst falls again after the bias
wait. A change of tap or sign that leaves the same cells on is applied at once. A MODE write raises rst
and loads the preset of the new mode into the CELL registers, while the trim codes are kept. A PATTERN
write restarts the new pattern from its seed at the next word.

The logic benches simulate RTL, which no analog corner bears on. `signoff sim signoff/truce.toml logic
--corner tt` runs the Verilator bench, whose 21 cases in `tests/cases/logic/` close the trim loop around
a comparator model with offset, noise and sub-cycle decision times, and the Icarus reset bench. Both
end with 0 failures and 0 unknown outputs in about 3 s of CPU.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, the level files `ser16`, `ffe_streams` and `lane`, and `wire_loads.spice` |
| `benches/` | block and review decks, stand-ins for development, the eye plot |
| `channel/` | the short and long routes as RLGC text |
| `src/channel/` | route library and `truce_route`, which writes a route as a SPICE network |
| `src/lane/` | the `truce_lane` command bench (model, lane and lane_short), its characterisation decks, its measurement and `truce_pwl` |
| `src/model/` | the link model: route, far-end waveform, statistical eye, training and long runs |
| `rtl/` | the SystemVerilog logic, one module a file |
| `src/logic/` | the Verilated logic as the `truce_logic` library, and the `truce_logic` command bench |
| `tables/` | gm/ID and inverter-delay tables with their decks |
| `layout/` | the layout program of the output array, its make rules and its plot script |
| `tests/` | unit tests, with the inputs they need in `tests/cases/` |
| `doc/` | design review, design failures and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

The routes are the project's own models, and no compliance with a standard is claimed.

