# gethra_mt__hdr_7

Header switch Q1: `pfet_01v8_hvt` fingers from the true rail VDD (source, met2) to the virtual rail VDDV (drain, met1), gates on the sleep track SL, body the n-well VPB. SL = 1 turns it off (Gethra specification, section 1.4). The cell ties the row's GNDV rail to GND itself, so a header-only row needs no other GNDV tie; it has no GNDV port (slice template, [switch]).

Size 4.14 x 2.72 um (9 sites of `unithd`), area 11.2608 um^2.

| pin | use | direction | layer |
|---|---|---|---|
| VDDV | power | inout | metal1 |
| VDD | power | inout | metal2 |
| GND | ground | inout | metal2 |
| SL | signal | input | metal1 |
| VPB | power | inout | nwell |

## Switch

| device | fingers | W per finger (um) | total W (um) | L (um) |
|---|---|---|---|---|
| `pfet_01v8_hvt` | 5 | 1.4 | 7 | 0.25 |

Switch width per cell area: 0.622 um per um^2 (7 um over 11.2608 um^2). Sizes from the slice template (gethra/tech/template.toml [switch.header]).

Gate length (slice template, [switch.header]): L = 0.25 um, not the minimum 0.15 um: a schematic study (tt, 1 um fingers; Gethra specification, section 4.3.2) found `pfet_01v8_hvt` at L 0.25 um leaking about 45 times less per um than at 0.15 um for about 1.5 times the on-resistance (Ron x W 6265 against 4295 ohm um at |Vds| 50 mV). A sleeping row's current is set by the header's gate length, not its width: asleep, VDDV settles where the header's drain-to-body leakage balances the logic's. At ss a header of L 0.15 gave 1.8-3.1e-4 of the unswitched row's leakage before the logic's own pMOS junctions were counted (an extracted INV about doubles it), against the 3e-4 that values.toml [switch] allows; L 0.25 gave 0.7-1.4e-4 (tool facts, "Switches").

## Stated DC test

Gethra specification, section 7.3 (cells with no logic): `make pexsim` and CI run it on the extracted cell at the CI corners (gethra/signoff/switchdc.py). Awake, SL = 0 and VDDV held 50 mV from VDD: the switch passes at least the stated current. Asleep, SL = 1 and VDDV at the other rail's level: it leaks at most the stated current. The limits are the measured on-resistance x W plus 10 % and the measured off-current per um times 1.5, per um of width (gethra/signoff/pexsim.toml [switch_dc], which names the run they come from).

| corner | least on-current (uA) | greatest on-resistance (ohm) | greatest off-current (pA) |
|---|---|---|---|
| tt | 51.47 | 971.4 | 0.49 |
| ss | 35.35 | 1414 | 5.32 |

## Figures

From `make lib` (tt, ss) and `make corners` (ff, sf, fs): `python3 -m gethra.charz lib` on the extracted netlist, the switch cells in an ngspice session of their own per corner. Each state is a DC operating point with VDDV held by a source (gethra/charz.toml [switches]): on, SL = 0 and VDDV at VDD's level; off, SL = 1 and VDDV collapsed to the other rail's level (|Vds| = VDD, the most the switch leaks into a sleeping row). Ron: SL = 0 and VDDV held 50 mV from VDD. Leakage below 2e-06 nW is written as 0 (the operating point's round-off). SL capacitance: the mean of the charge that SL draws as it rises and gives back as it falls, at the input slew of the compare point (values.toml [characterisation]), over VDD, with the rails held at the on levels. The runs:

- tt: `views/lib/gethra_mt__tt.lib` and `docs/switch_bench/switch_bench__tt.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 829a68fa0410.
- ss: `views/lib/gethra_mt__ss.lib` and `docs/switch_bench/switch_bench__ss.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 05159714cacb.
- ff: `views/lib/gethra_mt__ff.lib` and `docs/switch_bench/switch_bench__ff.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 e6b38e302885.
- sf: `views/lib/gethra_mt__sf.lib` and `docs/switch_bench/switch_bench__sf.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 79652a6efec3.
- fs: `views/lib/gethra_mt__fs.lib` and `docs/switch_bench/switch_bench__fs.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 3605149b1acf.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| on-resistance Ron, switch on, Vds of 50 mV (ohm) | 880.7 | 1282 | 658.5 | 959.5 | 804.8 |
| Ron x W (ohm um) | 6165 | 8973 | 4609 | 6717 | 5633 |
| off-current Ioff, switch off, Vds of VDD (pA) | 0.3091 | 3.534 | 1.214 | 0.3089 | 0.3109 |
| Ioff per um of W (pA/um) | 0.04416 | 0.5048 | 0.1734 | 0.04413 | 0.04442 |
| leakage, switch on: SL = 0, rail at its true rail (nW) | 0 | 0 | 0 | 0 | 0 |
| leakage, switch off: SL = 1, rail collapsed (nW) | 0.0005565 | 0.005654 | 0.002368 | 0.0005562 | 0.0005597 |
| cell_leakage_power, mean of the two (nW) | 0.0002782 | 0.002827 | 0.001184 | 0.0002781 | 0.0002799 |
| SL capacitance (pF) | 0.0119 | 0.01219 | 0.01195 | 0.01157 | 0.0123 |

## Sleep leakage of the switch cells

Every header and footer with its switch off, from the same runs (the footer, `nfet_01v8` with no high-threshold nMOS in the kit, beside the header; Gethra specification, section 1.2):

| cell | switch | W (um) | off leakage tt (nW) | off leakage ss (nW) | off leakage ff (nW) | off leakage sf (nW) | off leakage fs (nW) | Ioff per um tt (pA/um) | Ioff per um ss (pA/um) | Ioff per um ff (pA/um) | Ioff per um sf (pA/um) | Ioff per um fs (pA/um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gethra_mt__hdr_7 | header | 7 | 0.0005565 | 0.005654 | 0.002368 | 0.0005562 | 0.0005597 | 0.04416 | 0.5048 | 0.1734 | 0.04413 | 0.04442 |
| gethra_mt__hdr_14 | header | 14 | 0.001111 | 0.005456 | 0.004736 | 0.00111 | 0.001117 | 0.04405 | 0.2436 | 0.1734 | 0.04403 | 0.04431 |
| gethra_mt__ftr_5 | footer | 5 | 0.005584 | 0.0475 | 0.009358 | 0.01726 | 0.004931 | 0.1698 | 5.594 | 0.007288 | 1.467 | 0.02217 |
| gethra_mt__ftr_10 | footer | 10 | 0.007111 | 0.08966 | 0.009429 | 0.03046 | 0.005129 | 0.1697 | 5.432 | 0.00729 | 1.467 | 0.02209 |

## In a switched row

From the switched-row benches (Gethra specification, section 6.3.1; gethra/rowbench.py): a row of 8 INV slices with this cell at a row end, against the same row between rail ties. Speed penalty: the chain's delay over the unswitched row's, less one, at the input edge whose switched delay is the slower. Sleep fraction: the sleeping row's current over the unswitched row's leakage; the sleep-current reduction is its inverse. Every configuration of gethra/rowbench.toml [configs] with this cell at a row end, at every corner whose bench file `docs/power_gating/rowbench__<corner>.json` is committed; more in `docs/power_gating.md`.

| configuration | row ends | corner | speed penalty (%) | sleep fraction | sleep-current reduction | run |
|---|---|---|---|---|---|---|
| header | hdr_7 + hdr_14 | tt | 2.45 (fall) | 4.896e-05 | 2.043e+04 | tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| header | hdr_7 + hdr_14 | ss | 2.85 (fall) | 2.875e-04 | 3478 | ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| header | hdr_7 + hdr_14 | ff | 2.08 (fall) | 2.143e-05 | 4.667e+04 | ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| header | hdr_7 + hdr_14 | sf | 2.83 (rise) | 1.780e-03 | 561.8 | sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| header | hdr_7 + hdr_14 | fs | 2.49 (fall) | 1.991e-07 | 5.023e+06 | fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC |
| hdr_7 | hdr_7 + hdr_7 | tt | 3.64 (fall) | 3.675e-05 | 2.721e+04 | tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| hdr_7 | hdr_7 + hdr_7 | ss | 4.24 (fall) | 2.912e-04 | 3434 | ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| hdr_7 | hdr_7 + hdr_7 | ff | 3.62 (rise) | 2.018e-05 | 4.955e+04 | ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| hdr_7 | hdr_7 + hdr_7 | sf | 4.21 (rise) | 1.307e-03 | 765.1 | sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| hdr_7 | hdr_7 + hdr_7 | fs | 3.71 (fall) | 1.849e-07 | 5.409e+06 | fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC |

