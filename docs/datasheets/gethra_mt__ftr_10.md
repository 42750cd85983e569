# gethra_mt__ftr_10

Footer switch Q2: `nfet_01v8` fingers from the virtual rail GNDV (drain, met1) to the true rail GND (source, met2), body the substrate VNB. Their gates take SLB, the complement of SL, made in the cell by an inverter on the true rails (`pfet_01v8_hvt` 0.42/0.15 um and `nfet_01v8` 0.42/0.15 um); SL = 1 turns it off (Gethra specification, section 1.4). The cell ties the row's VDDV rail to VDD itself; it has no VDDV port (slice template, [switch]).

Size 9.20 x 2.72 um (20 sites of `unithd`), area 25.0240 um^2.

| pin | use | direction | layer |
|---|---|---|---|
| GNDV | ground | inout | metal1 |
| VDD | power | inout | metal2 |
| GND | ground | inout | metal2 |
| SL | signal | input | metal1 |
| VPB | power | inout | nwell |
| VNB | ground | inout | pwell |

## Switch

| device | fingers | W per finger (um) | total W (um) | L (um) |
|---|---|---|---|---|
| `nfet_01v8` | 16 | 0.625 | 10 | 0.15 |

Switch width per cell area: 0.400 um per um^2 (10 um over 25.0240 um^2). Sizes from the slice template (gethra/tech/template.toml [switch.footer]).

Gate length (slice template, [switch.footer]): L = 0.15 um, the least of `nfet_01v8` (section 2.2): the study of section 4.3.2 found `nfet_01v8` at 0.15 um leaking less per um of on-conductance than the header at either length at tt, though not at ss, and its on-resistance per um about a fifth of the header's (Ron x W 840 ohm um at |Vds| 50 mV, tt; tool facts, "Switches"). There is no high-threshold nMOS in SKY130 (section 1.2): its sleep leakage is given beside the header's below.

## Stated DC test

Gethra specification, section 7.3 (cells with no logic): `make pexsim` and CI run it on the extracted cell at the CI corners (gethra/signoff/switchdc.py). Awake, SL = 0 and GNDV held 50 mV from GND: the switch passes at least the stated current. Asleep, SL = 1 and GNDV at the other rail's level: it leaks at most the stated current. The limits are the measured on-resistance x W plus 10 % and the measured off-current per um times 1.5, per um of width (gethra/signoff/pexsim.toml [switch_dc], which names the run they come from).

| corner | least on-current (uA) | greatest on-resistance (ohm) | greatest off-current (pA) |
|---|---|---|---|
| tt | 471.7 | 106 | 2.6 |
| ss | 287.4 | 174 | 84 |

## Figures

From `make lib` (tt, ss) and `make corners` (ff, sf, fs): `python3 -m gethra.charz lib` on the extracted netlist, the switch cells in an ngspice session of their own per corner. Each state is a DC operating point with GNDV held by a source (gethra/charz.toml [switches]): on, SL = 0 and GNDV at GND's level; off, SL = 1 and GNDV collapsed to the other rail's level (|Vds| = VDD, the most the switch leaks into a sleeping row). Ron: SL = 0 and GNDV held 50 mV from GND. Leakage below 2e-06 nW is written as 0 (the operating point's round-off). SL capacitance: the mean of the charge that SL draws as it rises and gives back as it falls, at the input slew of the compare point (values.toml [characterisation]), over VDD, with the rails held at the on levels. The runs:

- tt: `views/lib/gethra_mt__tt.lib` and `docs/switch_bench/switch_bench__tt.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 829a68fa0410.
- ss: `views/lib/gethra_mt__ss.lib` and `docs/switch_bench/switch_bench__ss.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 05159714cacb.
- ff: `views/lib/gethra_mt__ff.lib` and `docs/switch_bench/switch_bench__ff.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 e6b38e302885.
- sf: `views/lib/gethra_mt__sf.lib` and `docs/switch_bench/switch_bench__sf.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 79652a6efec3.
- fs: `views/lib/gethra_mt__fs.lib` and `docs/switch_bench/switch_bench__fs.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 3605149b1acf.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| on-resistance Ron, switch on, Vds of 50 mV (ohm) | 95.65 | 157.3 | 62.71 | 88.34 | 104.4 |
| Ron x W (ohm um) | 956.5 | 1573 | 627.1 | 883.4 | 1044 |
| off-current Ioff, switch off, Vds of VDD (pA) | 1.697 | 54.32 | 0.0729 | 14.67 | 0.2209 |
| Ioff per um of W (pA/um) | 0.1697 | 5.432 | 0.00729 | 1.467 | 0.02209 |
| leakage, switch on: SL = 0, rail at its true rail (nW) | 5.843e-05 | 0.00169 | 6.353e-06 | 0.001178 | 6.536e-06 |
| leakage, switch off: SL = 1, rail collapsed (nW) | 0.007111 | 0.08966 | 0.009429 | 0.03046 | 0.005129 |
| cell_leakage_power, mean of the two (nW) | 0.003585 | 0.04568 | 0.004718 | 0.01582 | 0.002568 |
| SL capacitance (pF) | 0.00381 | 0.004794 | 0.003542 | 0.003801 | 0.003826 |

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
| footer | ftr_5 + ftr_10 | tt | 0.54 (fall) | 5.652e-04 | 1769 | tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| footer | ftr_5 + ftr_10 | ss | 0.72 (fall) | 2.354e-03 | 424.7 | ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| footer | ftr_5 + ftr_10 | ff | 0.40 (fall) | 2.744e-03 | 364.5 | ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| footer | ftr_5 + ftr_10 | sf | 0.39 (fall) | 1.491e-01 | 6.706 | sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| footer | ftr_5 + ftr_10 | fs | 0.71 (fall) | 8.762e-06 | 1.141e+05 | fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC |
| ftr_10 | ftr_10 + ftr_10 | tt | 0.40 (fall) | 6.237e-04 | 1603 | tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| ftr_10 | ftr_10 + ftr_10 | ss | 0.54 (fall) | 2.885e-03 | 346.6 | ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| ftr_10 | ftr_10 + ftr_10 | ff | 0.30 (fall) | 2.753e-03 | 363.3 | ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| ftr_10 | ftr_10 + ftr_10 | sf | 0.30 (fall) | 1.789e-01 | 5.591 | sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| ftr_10 | ftr_10 + ftr_10 | fs | 0.53 (fall) | 8.901e-06 | 1.124e+05 | fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC |

