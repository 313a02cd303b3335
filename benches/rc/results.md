# Headroom on the rc extraction of the output array

`benches/rc/rc.toml` runs the `r8_headroom` deck at ss (1.71 V, resistors and capacitors high) at
−40 °C and 125 °C, with the drawn array taken as an rc extraction (Magic's wire and via resistance
with the capacitance of the sign-off extraction). Bias and drv_sources stay schematic. The sign-off
runs keep the capacitance extraction. You run it with `make r8-headroom-rc`, which is
`signoff sim benches/rc/rc.toml r8_headroom --corner ss --out build/rc/r8_headroom`. It ends with a
non-zero status while a row of the configuration is missed.

Every margin is VDS − VDSsat, all current on padn, worst of trim codes 5 and 9, and the pad is padn at
code 9.

| Figure | rc, first drawn array | rc, redrawn array | Capacitance extraction, redrawn array |
|---|---|---|---|
| Worst source | 38.7 mV (cell 9, −40 °C) | 40.4 mV (cell 9, −40 °C) | 58.8 mV (units, −40 °C) |
| Worst unit source | 48.5 mV (−40 °C) | 52.6 mV (−40 °C) | 58.8 mV (−40 °C) |
| Worst cascode | 36.3 mV (cell 4, 125 °C) | 59.2 mV (cell 11, 125 °C) | 75.6 mV (cell 11, 125 °C) |
| Unit cascodes at 125 °C | 36.3 to 61.7 mV | 116.4 to 122.2 mV | 134.9 mV |
| Worst switch | 0.1 mV (cell 6, 125 °C) | 61.2 mV (125 °C) | 55.8 mV (125 °C) |
| padn at 125 °C | 859.6 mV | 970.5 mV | 976.8 mV |
| padn at −40 °C | 899.7 mV | 1011.9 mV | 1016.8 mV |
| ngspice CPU at −40 / 125 °C | 30.4 / 16.9 s | 22.6 / 24.2 s | 2.8 / 2.6 s |

The first column comes from the same command on a working tree with the layout of commit fd1a263, the
second from `make r8-headroom-rc` on the redrawn array, and the third from `signoff sim
signoff/truce.toml r8_headroom --corner ss --out build/r8c/final`. The two rc runs took 57 and 67
CPU-seconds with their extractions. Cell 3 reads its cascode 5.6 mV lower and its switch 4.1 mV higher
than the other units, with the same source margin, because the node that the extraction names com3
lies at another place on that net than in the other cells.

The source row (50 mV) is still missed on this extraction, by cells 8 and 9, as it was before the
redraw. Three effects that lie in the devices, not in the wiring, make the rc figures lower:

- Magic takes each transistor's source and drain at one point of its diffusion, so the current of a
  whole finger crosses the diffusion along the finger at 120 Ω per square. The source of cell 9 (one
  7.5 µm finger, 0.275 mA) reads 92 Ω from its src pin in the extracted network, about 25 mV, where
  its 22 contacts give about 8 Ω.
- The diffusion contacts (185 Ω each for licon on n diffusion in the extraction rules of the kit's
  Magic technology file) are missing from the device models. A unit switch drain has 29 of them,
  6.4 Ω or 14 mV at 2.2 mA, and the switch of the 1/32 cell has one, 185 Ω or 12.7 mV at 69 µA.
- The poly and contacts of each termination head appear as wire, 0.4 to 2.8 Ω from the vdd pin to a
  strip's terminal, while the kit's model of res_high_po already holds the head resistance.
