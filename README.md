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
loads, no layout), simulated by ngspice through `signoff sim signoff/truce.toml BENCH --corner C`. The
lane figures come from the `lane` bench, which runs the whole transistor lane on the long route with
PRBS7 and the long-route preset. Bit counts are simulated bits, so they prove no error rate.

### Lane, long route

| Corner | Errors | Bits compared | Eye height | Eye width | Energy | ngspice CPU | Limit |
|---|---|---|---|---|---|---|---|
| tt (1.8 V, 27 °C) | 0 | 300 | 121.8 mV | 0.87 UI | 12.47 pJ/bit | 379 s | |
| ss (1.71 V, 125 °C, resistors and capacitors high) | 0 | 300 | 131.3 mV | 0.81 UI | 11.80 pJ/bit | 326 s | eye ≥ 60 mV and ≥ 0.40 UI at ss |
| ff (1.89 V, −40 °C, resistors and capacitors low) | 0 | 300 | 112.6 mV | 0.87 UI | 13.20 pJ/bit | 487 s | |

The specification's limits are no errors in at least 127 bits at every corner and at most 45 pJ/bit. Its
eye and PRBS rows call for the extracted output array, which is not drawn yet, so these schematic
figures do not close them. The far-end eye at tt is in `doc/eye_long_tt.png`, and the insertion loss of
both routes in `doc/channel_loss.png`. Eye height is the inner differential eye at the best sampling
phase, and eye width the share of the UI, in steps of 1/100 UI, over which it stays open. Energy is the
mean current into vdd and iref over whole PRBS7 periods, times vdd, over 3 Gb/s.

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
| predrv | delay spread over taps and signs (`predrv`) | 0.60 ps | 0.68 ps | 0.53 ps | ±3 ps |
| predrv | gate crossing, share of vdd (`predrv`) | 0.88 | 0.91 | 0.83 | near the top rail |
| drv_sources | unit cell at trim code 5 (`driver`) | 2.004 mA | 2.006 mA | 2.020 mA | 2 mA |
| drv_array | swing into 50 Ω ends and a 100 Ω far end (`driver`) | 798 mVppd | 865 mVppd | 736 mVppd | 730 to 870 mVppd |
| drv_array | off-side pad capacitance with wire (`driver`) | 133 fF | 138 fF | 128 fF | ≤ 400 fF |
| bias | settling after enable, to 0.5 % (`driver`) | 124 ns | 145 ns | 112 ns | ≤ 200 ns |
| drv_array | worst source / cascode above VDSsat, all current on one side (`r8_headroom`, ss at −40 and 125 °C) | | 62.8 / 56.8 mV | | ≥ 50 mV |
| bias | peak kick on vbn / vbc, twelve cells under PRBS7 (`r9_cell`, ss) | | 0.76 / 0.36 mV | | < 5 mV |
| trim_comp | decision time for 5 mV (`trim_comp`) | 1.38 ns | 2.12 ns | 0.97 ns | ≤ 5 ns |

The `r3_streams`, `r4_streams_short`, `r2_clkdiv`, `r8_headroom` and `r9_cell` decks are the runs that
cover the design review's findings, listed in `doc/design_review.rst`. Their figures are rows of
`signoff/truce.toml`, so CI holds them at every corner they name.

Every deck prints its own ngspice CPU time as `cpu_s`. At tt the stream decks take about 3 minutes
each, and the other block and review decks between 3 s and 2 minutes. The design review lists the CPU
time of each deck (section "Review of the first lane"), and the design failures list the simulator
settings that keep it low with their effect on the figures (section "Block and review decks").

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 and the `signoff` command on PATH, plus the
Debian packages that `.ci/run` installs (cmake, g++, Catch2, FFTW 3, toml++, Eigen 3, gnuplot).
On a fresh machine of that kind, build everything and run the tests with:

```
make all
make test
```

`make test` is the project's test command. It runs the C++ unit tests of the route tool and of the lane
measurement under ctest, and an ngspice test of the even and odd UI measurement of the stream decks.

The lane itself is run through signoff, one bench at one corner:

```
signoff sim signoff/truce.toml lane --corner tt
```

Other targets are `make lane-eye` (the lane at tt and its far-end eye in `doc/eye_long_tt.png`),
`make channel-plot` (`doc/channel_loss.png`), `make tables` (the sizing tables in `tables/`) and
`make signoff` (the whole sign-off, as CI runs it).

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

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, the level files `ser16`, `ffe_streams` and `lane`, and `wire_loads.spice` |
| `benches/` | block and review decks, stand-ins for development, the eye plot |
| `channel/` | the short and long routes as RLGC text |
| `src/channel/` | route library and `truce_route`, which writes a route as a SPICE network |
| `src/lane/` | the `truce_lane` command bench, its measurement and `truce_pwl` |
| `tables/` | gm/ID and inverter-delay tables with their decks |
| `tests/` | unit tests, with the inputs they need in `tests/cases/` |
| `doc/` | design review, design failures and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

The routes are the project's own models, and no compliance with a standard is claimed.

