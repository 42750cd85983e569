# Power gating: switched rows, the paper's sweep, spread and mismatch

Written by `python3 -m gethra.pgreport` from the committed bench files in `docs/power_gating/` (no simulation; gethra/pgreport.toml). Gethra specification, sections 6.1, 6.2, 6.3 and 6.3.1; limits in values.toml [switch]. `make gating` runs the benches at the CI corners and the mismatch samples, `make corners` the benches at the other corners. The runs:

- tt: `docs/power_gating/rowbench__tt.json`, from the run of `python3 -m gethra.rowbench --corner tt`: commit cc264c62d002, 2026-12-17 18:24 UTC, ngspice-45, Magic 8.3.629, inputs sha256 30f18e1c8b7b.
- ss: `docs/power_gating/rowbench__ss.json`, from the run of `python3 -m gethra.rowbench --corner ss`: commit cc264c62d002, 2026-12-17 18:24 UTC, ngspice-45, Magic 8.3.629, inputs sha256 65425bdd9332.
- ff: not run (no `docs/power_gating/rowbench__ff.json`; `make corners` runs it).
- sf: not run (no `docs/power_gating/rowbench__sf.json`; `make corners` runs it).
- fs: not run (no `docs/power_gating/rowbench__fs.json`; `make corners` runs it).
- mismatch (tt_mm): `docs/power_gating/mismatch__tt_mm.json`, from the run of `python3 -m gethra.mismatch`: commit 15ea5f685bcc, 2026-12-17 18:15 UTC.

## The configurations

Each a row of 8 INV slices with tap slices (rowbench.toml [row]) and its row-end cells, built from the Magic extractions with parasitic capacitance at the corner's style (gethra/rowbench.toml [configs]):

| configuration | row ends | switched rail | from | role (rowbench.toml [roles]) |
|---|---|---|---|---|
| header | hdr_7 + hdr_14 | VDDV | block `gethra_spine` | gated |
| footer | ftr_5 + ftr_10 | GNDV | block `gethra_spine_ftr` | — |
| hdr_7 | hdr_7 + hdr_7 | VDDV | like `gethra_spine`, other row ends | — |
| hdr_14 | hdr_14 + hdr_14 | VDDV | like `gethra_spine`, other row ends | — |
| ftr_5 | ftr_5 + ftr_5 | GNDV | like `gethra_spine_ftr`, other row ends | — |
| ftr_10 | ftr_10 + ftr_10 | GNDV | like `gethra_spine_ftr`, other row ends | — |
| unswitched | railtie_1 + railtie_1 | none (rail ties) | block `gethra_spine_tie` | unswitched |

The limits of values.toml [switch] apply to the gated configuration, the one the routed block uses (`gethra_spine`; section 6.3.1). Header only and footer only are built; the row with both is not, because (slice template, gethra/tech/template.toml [switch]): "A row that holds both a header and a footer (the "both" configuration of section 6.3.1) needs switch cells without these ties; none is drawn yet."

## Every configuration side by side

Figures of gethra/rowbench.py (section 6.3.1). Chain: the delay from the first input to the last output of the INV chain, per input edge, and its penalty against the unswitched row; the judged penalty is at the edge whose switched delay is the slower. Ring: the period of a ring of 9 INV slices. Together: the latest of 8 outputs whose inputs switch at once, and Veff. Sleep: the current from VDD at the end of the sleep (rowbench.toml [sleep] sleep_s of the corner; read only once both sleeping rails are within values.toml rail_settle_fraction 0.05 of their final voltage), over the unswitched row's DC leakage; the settled rail and from when it stayed within that fraction; the overshoot of the rail beyond its true rail at SL's rising edge; the wake-up time from SL's fall until VDDV - GNDV reaches wake_fraction 0.95 of VDD, and the peak current from VDD after it. "—": the unswitched row, the reference, has no such figure.

### tt (models tt, 25 C, VDD 1.80 V)

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC.

| figure | header (hdr_7 + hdr_14) | footer (ftr_5 + ftr_10) | hdr_7 (hdr_7 + hdr_7) | hdr_14 (hdr_14 + hdr_14) | ftr_5 (ftr_5 + ftr_5) | ftr_10 (ftr_10 + ftr_10) | unswitched (railtie_1 + railtie_1) |
|---|---|---|---|---|---|---|---|
| chain delay, input rising (ps) | 534.2 | 522.6 | 541.0 | 530.7 | 523.8 | 521.9 | 520.2 |
| chain delay, input falling (ps) | 535.1 | 525.1 | 541.3 | 531.9 | 526.5 | 524.4 | 522.3 |
| chain speed penalty, input rising (%) | 2.71 | 0.46 | 4.01 | 2.03 | 0.70 | 0.34 | — |
| chain speed penalty, input falling (%) | 2.45 | 0.54 | 3.64 | 1.84 | 0.80 | 0.40 | — |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | 2.45 (fall) | 0.54 (fall) | 3.64 (fall) | 1.84 (fall) | 0.80 (fall) | 0.40 (fall) | — |
| ring period (ps) | 1222.1 | 1197.0 | 1237.8 | 1214.3 | 1200.0 | 1195.5 | 1191.1 |
| ring frequency (GHz) | 0.8183 | 0.8355 | 0.8079 | 0.8235 | 0.8334 | 0.8365 | 0.8396 |
| ring frequency drop (%) | 2.53 | 0.49 | 3.77 | 1.91 | 0.74 | 0.37 | — |
| together delay, inputs rising, latest output (ps) | 49.1 | 53.1 | 49.6 | 48.8 | 55.9 | 51.7 | 47.5 |
| together delay, inputs falling, latest output (ps) | 98.1 | 70.6 | 114.7 | 90.4 | 70.9 | 70.5 | 70.0 |
| together delay penalty, the slower edge (%) | 40.10 | 0.87 | 63.81 | 29.05 | 1.22 | 0.68 | — |
| Veff: the least VDDV - GNDV while switching (V) | 1.5287 | 1.6848 | 1.4319 | 1.5857 | 1.6334 | 1.7120 | 1.8000 |
| Veff drop: 1 - Veff / VDD (%) | 15.07 | 6.40 | 20.45 | 11.91 | 9.25 | 4.89 | — |
| awake leakage of the row, DC (nA) | 11.87 | 11.87 | 11.87 | 11.87 | 11.87 | 11.87 | 11.87 |
| sleep current at the read (pA) | 0.5813 | 6.712 | 0.4364 | 0.6757 | 6.009 | 7.405 | 1.187e+04 |
| sleep fraction: sleep current / the unswitched row's leakage | 4.896e-05 | 5.652e-04 | 3.675e-05 | 5.691e-05 | 5.060e-04 | 6.236e-04 | — |
| sleep-current reduction: 1 / sleep fraction | 2.043e+04 | 1769 | 2.721e+04 | 1.757e+04 | 1976 | 1603 | — |
| settled sleeping rail, extrapolated final voltage (V) | 0.0728 | 1.6227 | 0.0594 | 0.0891 | 1.6365 | 1.6130 | — |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | 40 | 5 | 30 | 50 | 5 | 2 | — |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | 330.0 | 57.7 | 275.2 | 368.8 | 106.0 | 100.5 | — |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | 107.5 | 270.9 | 126.8 | 97.1 | 235.7 | 359.2 | — |
| peak inrush current from VDD after SL falls (mA) | 1.231 | 0.193 | 0.829 | 1.648 | 0.2084 | 0.1842 | — |
| area fraction: switch cells / the row's logic slices | 1 | 1.375 | 0.75 | 1.25 | 1.083 | 1.667 | — |

Footer beside header (section 1.2) at tt: sleep fraction 5.652e-04 against 4.896e-05, 11.5 times the header's; sleep current 6.712 pA against 0.5813 pA.

### ss (models ss, 100 C, VDD 1.60 V)

Runs: ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC.

| figure | header (hdr_7 + hdr_14) | footer (ftr_5 + ftr_10) | hdr_7 (hdr_7 + hdr_7) | hdr_14 (hdr_14 + hdr_14) | ftr_5 (ftr_5 + ftr_5) | ftr_10 (ftr_10 + ftr_10) | unswitched (railtie_1 + railtie_1) |
|---|---|---|---|---|---|---|---|
| chain delay, input rising (ps) | 841.3 | 822.4 | 853.1 | 835.3 | 825.2 | 821.0 | 816.9 |
| chain delay, input falling (ps) | 845.3 | 827.8 | 856.7 | 839.6 | 830.7 | 826.3 | 821.9 |
| chain speed penalty, input rising (%) | 2.99 | 0.67 | 4.43 | 2.25 | 1.01 | 0.50 | — |
| chain speed penalty, input falling (%) | 2.85 | 0.72 | 4.24 | 2.15 | 1.07 | 0.54 | — |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | 2.85 (fall) | 0.72 (fall) | 4.24 (fall) | 2.15 (fall) | 1.07 (fall) | 0.54 (fall) | — |
| ring period (ps) | 1934.2 | 1891.0 | 1962.7 | 1920.1 | 1897.7 | 1887.6 | 1877.8 |
| ring frequency (GHz) | 0.517 | 0.5288 | 0.5095 | 0.5208 | 0.5269 | 0.5298 | 0.5326 |
| ring frequency drop (%) | 2.92 | 0.70 | 4.33 | 2.20 | 1.05 | 0.52 | — |
| together delay, inputs rising, latest output (ps) | 80.8 | 88.8 | 81.6 | 80.4 | 93.9 | 86.2 | 78.5 |
| together delay, inputs falling, latest output (ps) | 146.4 | 103.0 | 171.8 | 134.4 | 103.3 | 102.8 | 102.2 |
| together delay penalty, the slower edge (%) | 43.26 | 0.77 | 68.13 | 31.57 | 1.05 | 0.61 | — |
| Veff: the least VDDV - GNDV while switching (V) | 1.3608 | 1.4929 | 1.2775 | 1.4102 | 1.4470 | 1.5177 | 1.6000 |
| Veff drop: 1 - Veff / VDD (%) | 14.95 | 6.69 | 20.16 | 11.86 | 9.56 | 5.15 | — |
| awake leakage of the row, DC (nA) | 39.42 | 39.44 | 39.42 | 39.43 | 39.44 | 39.44 | 39.44 |
| sleep current at the read (pA) | 11.34 | 92.86 | 11.48 | 11.2 | 71.69 | 113.8 | 3.944e+04 |
| sleep fraction: sleep current / the unswitched row's leakage | 2.875e-04 | 2.354e-03 | 2.912e-04 | 2.840e-04 | 1.818e-03 | 2.885e-03 | — |
| sleep-current reduction: 1 / sleep fraction | 3478 | 424.7 | 3435 | 3522 | 550.1 | 346.6 | — |
| settled sleeping rail, extrapolated final voltage (V) | 0.0648 | 1.3600 | 0.0655 | 0.0641 | 1.3730 | 1.3502 | — |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | 10 | 0.1 | 5 | 10 | 0.1 | 0.1 | — |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | 304.3 | 54.8 | 250.8 | 342.1 | 93.3 | 82.1 | — |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | 158.5 | 473.5 | 190.2 | 141.6 | 411.4 | 630.9 | — |
| peak inrush current from VDD after SL falls (mA) | 0.9342 | 0.1119 | 0.6307 | 1.236 | 0.12 | 0.105 | — |
| area fraction: switch cells / the row's logic slices | 1 | 1.375 | 0.75 | 1.25 | 1.083 | 1.667 | — |

Footer beside header (section 1.2) at ss: sleep fraction 2.354e-03 against 2.875e-04, 8.19 times the header's; sleep current 92.86 pA against 11.34 pA.

## The gated configuration against the limits

The gated configuration `header` against the three limits of values.toml [switch] at once, at each corner that gives them (section 6.3.1): each figure, its limit and the ratio of the two. The limit that binds is the one with the greatest ratio, as the bench file's verdict names it (gethra.rowbench.judge).

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC.

| corner | chain speed penalty (values.toml [switch] speed_penalty_max) | sleep fraction (values.toml [switch] sleep_fraction_max) | area fraction (values.toml [switch] switch_area_fraction_max) | binds | verdict |
|---|---|---|---|---|---|
| tt | 0.0245 against 0.05: 0.49 of it | 4.896e-05 against 0.0001: 0.49 of it | 1 against 0.3: 3.33 of it | area_fraction | FAIL: area_fraction 1 above values.toml [switch] switch_area_fraction_max 0.3 |
| ss | 0.02854 against 0.05: 0.571 of it | 0.0002875 against 0.0003: 0.958 of it | 1 against 0.3: 3.33 of it | area_fraction | FAIL: area_fraction 1 above values.toml [switch] switch_area_fraction_max 0.3 |

- tt: binds: area_fraction (3.33 of its limit).
- ss: binds: area_fraction (3.33 of its limit).

## Wake-up and inrush per switch size

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC.

| configuration | row ends | switch W, both ends (um) | wake-up tt (ps) | wake-up ss (ps) | peak inrush tt (mA) | peak inrush ss (mA) |
|---|---|---|---|---|---|---|
| header | hdr_7 + hdr_14 | 21 | 107.5 | 158.5 | 1.231 | 0.9342 |
| footer | ftr_5 + ftr_10 | 15 | 270.9 | 473.5 | 0.193 | 0.1119 |
| hdr_7 | hdr_7 + hdr_7 | 14 | 126.8 | 190.2 | 0.829 | 0.6307 |
| hdr_14 | hdr_14 + hdr_14 | 28 | 97.1 | 141.6 | 1.648 | 1.236 |
| ftr_5 | ftr_5 + ftr_5 | 10 | 235.7 | 411.4 | 0.2084 | 0.12 |
| ftr_10 | ftr_10 + ftr_10 | 20 | 359.2 | 630.9 | 0.1842 | 0.105 |

## The worst corner of each figure, and why

Over the corners run (tt, ss; not run: ff, sf, fs). The worst is the greatest or the least value, as each row of gethra/pgreport.toml says. Why: what sets the figure (gethra/pgreport.toml [causes]), and where the simulated on-currents that would set it are least (or greatest): where that is the figure's worst corner, the on-currents agree with it.

### The devices' on-currents

On-current per um of width of each device type of the benches at the corner's VDD and temperature (|Vgs| = |Vds| = VDD, W = 1 um; gethra.rowbench.device_lines), from the same runs:

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC.

| device | tt (uA/um) | ss (uA/um) |
|---|---|---|
| nfet_01v8 L 0.15 | 476.9 | 281.9 (0.59x tt) |
| nfet_01v8_lvt L 0.15 | 544.6 | 333.2 (0.61x tt) |
| pfet_01v8_hvt L 0.15 | 133.7 | 85.2 (0.64x tt) |
| pfet_01v8_hvt L 0.25 | 79.2 | 46.1 (0.58x tt) |
| pfet_01v8_lvt L 0.35 | 161.9 | 102.9 (0.64x tt) |

- sf: not run; the kit names it fast nMOS, slow pMOS.
- fs: not run; the kit names it slow nMOS, fast pMOS.

### Worst corners

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC.

| figure | configuration | worst corner | at each corner | why |
|---|---|---|---|---|
| chain delay, input rising (ps) | header | ss (greatest) | tt 534.2, ss 841.3 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain delay, input rising (ps) | footer | ss (greatest) | tt 522.6, ss 822.4 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain delay, input falling (ps) | header | ss (greatest) | tt 535.1, ss 845.3 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain delay, input falling (ps) | footer | ss (greatest) | tt 525.1, ss 827.8 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain speed penalty, input rising (%) | header | ss (greatest) | tt 2.71, ss 2.99 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| chain speed penalty, input rising (%) | footer | ss (greatest) | tt 0.46, ss 0.67 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| chain speed penalty, input falling (%) | header | ss (greatest) | tt 2.45, ss 2.85 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| chain speed penalty, input falling (%) | footer | ss (greatest) | tt 0.54, ss 0.72 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | header | ss (greatest) | tt 2.45, ss 2.85 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | footer | ss (greatest) | tt 0.54, ss 0.72 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| ring period (ps) | header | ss (greatest) | tt 1222.1, ss 1934.2 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring period (ps) | footer | ss (greatest) | tt 1197.0, ss 1891.0 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring frequency (GHz) | header | ss (least) | tt 0.8183, ss 0.517 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring frequency (GHz) | footer | ss (least) | tt 0.8355, ss 0.5288 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring frequency drop (%) | header | ss (greatest) | tt 2.53, ss 2.92 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| ring frequency drop (%) | footer | ss (greatest) | tt 0.49, ss 0.70 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| together delay, inputs rising, latest output (ps) | header | ss (greatest) | tt 49.1, ss 80.8 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay, inputs rising, latest output (ps) | footer | ss (greatest) | tt 53.1, ss 88.8 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay, inputs falling, latest output (ps) | header | ss (greatest) | tt 98.1, ss 146.4 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay, inputs falling, latest output (ps) | footer | ss (greatest) | tt 70.6, ss 103.0 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay penalty, the slower edge (%) | header | ss (greatest) | tt 40.10, ss 43.26 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| together delay penalty, the slower edge (%) | footer | tt (greatest) | tt 0.87, ss 0.77 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which does not agree: the on-currents alone do not explain it. |
| Veff: the least VDDV - GNDV while switching (V) | header | ss (least) | tt 1.5287, ss 1.3608 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| Veff: the least VDDV - GNDV while switching (V) | footer | ss (least) | tt 1.6848, ss 1.4929 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| Veff drop: 1 - Veff / VDD (%) | header | tt (greatest) | tt 15.07, ss 14.95 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which does not agree: the on-currents alone do not explain it. |
| Veff drop: 1 - Veff / VDD (%) | footer | ss (greatest) | tt 6.40, ss 6.69 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| awake leakage of the row, DC (nA) | header | ss (greatest) | tt 11.87, ss 39.42 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| awake leakage of the row, DC (nA) | footer | ss (greatest) | tt 11.87, ss 39.44 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| sleep current at the read (pA) | header | ss (greatest) | tt 0.5813, ss 11.34 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| sleep current at the read (pA) | footer | ss (greatest) | tt 6.712, ss 92.86 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| sleep fraction: sleep current / the unswitched row's leakage | header | ss (greatest) | tt 4.896e-05, ss 2.875e-04 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| sleep fraction: sleep current / the unswitched row's leakage | footer | ss (greatest) | tt 5.652e-04, ss 2.354e-03 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| sleep-current reduction: 1 / sleep fraction | header | ss (least) | tt 2.043e+04, ss 3478 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| sleep-current reduction: 1 / sleep fraction | footer | ss (least) | tt 1769, ss 424.7 | off-state leakage, which the on-currents do not measure; it grows with temperature; ss runs at 100 C and 1.60 V. |
| settled sleeping rail, extrapolated final voltage (V) | header | none judged | tt 0.0728, ss 0.0648 | where the switch's leakage balances the logic's on the sleeping rail; neither a higher nor a lower rail is worse by itself. |
| settled sleeping rail, extrapolated final voltage (V) | footer | none judged | tt 1.6227, ss 1.3600 | where the switch's leakage balances the logic's on the sleeping rail; neither a higher nor a lower rail is worse by itself. |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | header | tt (greatest) | tt 40, ss 10 | the leakage currents that move the sleeping rail to its final voltage: the smaller they are (the cooler the corner), the later it settles; the on-currents do not measure them; tt runs at 25 C and 1.80 V. |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | footer | tt (greatest) | tt 5, ss 0.1 | the leakage currents that move the sleeping rail to its final voltage: the smaller they are (the cooler the corner), the later it settles; the on-currents do not measure them; tt runs at 25 C and 1.80 V. |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | header | tt (greatest) | tt 330.0, ss 304.3 | SL's edge coupled through the switch's gate capacitance into the rail that is being cut off; tt runs at 25 C and 1.80 V. |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | footer | tt (greatest) | tt 57.7, ss 54.8 | SL's edge coupled through the switch's gate capacitance into the rail that is being cut off; tt runs at 25 C and 1.80 V. |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | header | ss (greatest) | tt 107.5, ss 158.5 | the switch's drive, which recharges the sleeping rail; pfet_01v8_hvt L 0.25 is least at ss (46.1 uA/um), which agrees. |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | footer | ss (greatest) | tt 270.9, ss 473.5 | the switch's drive, which recharges the sleeping rail; nfet_01v8 L 0.15 is least at ss (281.9 uA/um), which agrees. |
| peak inrush current from VDD after SL falls (mA) | header | tt (greatest) | tt 1.231, ss 0.9342 | the switch's drive, which sets the current that recharges the sleeping rail; pfet_01v8_hvt L 0.25 is greatest at tt (79.2 uA/um), which agrees. |
| peak inrush current from VDD after SL falls (mA) | footer | tt (greatest) | tt 0.193, ss 0.1119 | the switch's drive, which sets the current that recharges the sleeping rail; nfet_01v8 L 0.15 is greatest at tt (476.9 uA/um), which agrees. |
| area fraction: switch cells / the row's logic slices | header | the same at every corner | tt 1, ss 1 | the cells' widths, the same at every corner. |
| area fraction: switch cells / the row's logic slices | footer | the same at every corner | tt 1.375, ss 1.375 | the cells' widths, the same at every corner. |

## The paper's sweep

Section 6.1: the together bench's delay and Veff against WH/WL and against CV/CO (Novel Ultra Low Power Multi-threshold CMOS Technology, section III.A), on extracted slices, over values.toml [switch] sweep_wh_over_wl and sweep_cv_over_co, each with the other at values.toml [reference_figures]. How the paper's quantities map onto the slices, quoted from gethra/gatesweep.toml:

```text
How the paper's quantities map onto the slices (the together bench of gethra/rowbench.py: values.toml
[switch] row_slices INV slices whose inputs switch at once, the paper's worst case of one gate):
  WL  the summed gate width of the logic devices that the switch feeds: the devices of the extracted
      INV slice with a terminal on the switched rail (the pFETs on VDDV for a header), times
      row_slices;
  WH  the summed gate width of the switch devices of the row's two end cells: their devices with a
      terminal on the switched rail, each one's W (and its junction areas and perimeters) scaled by
      one factor so that WH / WL takes each swept value;
  CO  the load of the row's outputs: row_slices x (values.toml compare_load_pf + the INV's input
      capacitance of the corner's Liberty file, the next stage that loads each output);
  CV  a capacitor added between the row's VDDV and GNDV nodes (the virtual supply), CV / CO as swept;
      the rail's own capacitance (its wiring, the source junctions of the logic) is there at every
      point, CV / CO = 0 included, as the paper counts it inside CV.
Delay: the together bench's delay at its slower input edge against the unswitched row's at the same
edge (degradation = ratio - 1); Veff: the least VDDV - GNDV after either input edge.
```

The `header` row at each CI corner: WL, the drawn switch width of its end cells, and CO (CV at each point is CV/CO times CO):

| corner | WL (um) | WH of the drawn end cells (um) | drawn WH / WL | CO (pF) |
|---|---|---|---|---|
| tt | 7.76 | 21 | 2.71 | 0.05768 |
| ss | 7.76 | 21 | 2.71 | 0.05837 |

### Against WH/WL (`header` row)

![delay degradation and Veff drop against WH/WL](power_gating/sweep_header_wh_over_wl.png)

Plot and table: tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC. Degradation at the slower input edge (rise or fall, in brackets) against the unswitched row at that edge.

| WH / WL | WH tt (um) | degradation tt (%) | Veff tt (V) | Veff drop tt (%) | WH ss (um) | degradation ss (%) | Veff ss (V) | Veff drop ss (%) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 3.88 | 19.84 (fall) | 1.4851 | 17.49 | 3.88 | 21.74 (fall) | 1.3214 | 17.41 |
| 1 | 7.76 | 18.18 (fall) | 1.5337 | 14.80 | 7.76 | 19.92 (fall) | 1.3642 | 14.74 |
| 2 | 15.52 | 15.47 (fall) | 1.5938 | 11.46 | 15.52 | 17.03 (fall) | 1.4173 | 11.42 |
| 5 | 38.8 | 10.74 (fall) | 1.6760 | 6.89 | 38.8 | 11.82 (fall) | 1.4895 | 6.91 |
| 10 | 77.6 | 6.99 (fall) | 1.7257 | 4.13 | 77.6 | 7.75 (fall) | 1.5331 | 4.18 |
| 20 | 155.2 | 4.15 (fall) | 1.7589 | 2.29 | 155.2 | 4.54 (fall) | 1.5628 | 2.33 |

Beside it, for comparison only (values.toml [reference_figures]; not limits): paper (Novel Ultra Low Power Multi-threshold CMOS Technology, section III.A), WH/WL 5, CV/CO 5: delay within 15 %, Veff within 10 % of VDD.

### Against CV/CO (`header` row)

![delay degradation and Veff drop against CV/CO](power_gating/sweep_header_cv_over_co.png)

Plot and table: tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC. Degradation at the slower input edge (rise or fall, in brackets) against the unswitched row at that edge.

| CV / CO | CV tt (pF) | degradation tt (%) | Veff tt (V) | Veff drop tt (%) | CV ss (pF) | degradation ss (%) | Veff ss (V) | Veff drop ss (%) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 20.55 (fall) | 1.6378 | 9.01 | 0 | 22.47 (fall) | 1.4557 | 9.02 |
| 1 | 0.05768 | 18.02 (fall) | 1.6465 | 8.53 | 0.05837 | 19.71 (fall) | 1.4631 | 8.55 |
| 2 | 0.1154 | 15.62 (fall) | 1.6548 | 8.07 | 0.1167 | 17.16 (fall) | 1.4704 | 8.10 |
| 5 | 0.2884 | 10.74 (fall) | 1.6760 | 6.89 | 0.2918 | 11.82 (fall) | 1.4895 | 6.91 |
| 10 | 0.5768 | 6.79 (fall) | 1.7009 | 5.50 | 0.5837 | 7.54 (fall) | 1.5116 | 5.53 |
| 20 | 1.154 | 3.94 (fall) | 1.7293 | 3.93 | 1.167 | 4.31 (fall) | 1.5368 | 3.95 |

Beside it, for comparison only (values.toml [reference_figures]; not limits): paper (Novel Ultra Low Power Multi-threshold CMOS Technology, section III.A), WH/WL 5, CV/CO 5: delay within 15 %, Veff within 10 % of VDD.

## Process spread and mismatch

### Process spread

Section 6.2. The gated configuration `header` at the five corners of values.toml (a corner not run says so):

| corner | chain speed penalty (%) | sleep fraction | run |
|---|---|---|---|
| tt | 2.45 | 4.896e-05 | tt: `python3 -m gethra.rowbench --corner tt`, commit cc264c62d002, 2026-12-17 18:24 UTC |
| ss | 2.85 | 2.875e-04 | ss: `python3 -m gethra.rowbench --corner ss`, commit cc264c62d002, 2026-12-17 18:24 UTC |
| ff | not run | not run | — |
| sf | not run | not run | — |
| fs | not run | not run | — |

- chain speed penalty (%): from 2.45 (tt) to 2.85 (ss) over the 2 corners run.
- sleep fraction: from 4.896e-05 (tt) to 2.875e-04 (ss) over the 2 corners run.

### Mismatch

The gated configuration `header` over 50 mismatch samples at models tt_mm, seed 20261217, at the tt corner's temperature, VDD and extraction: `docs/power_gating/mismatch__tt_mm.json`, from the run of `python3 -m gethra.mismatch`, commit 15ea5f685bcc, 2026-12-17 18:15 UTC. How it was run (the file's account): one ngspice session: two nominal runs (MC_MM_SWITCH=0), the first asleep from awake rails, its rail voltage at the read the .ic of every later run; then sample k (from 0) by `setseed 20261217 + k` and `mc_source`; every sleep bench with SL high from t = 0.

| figure | nominal | least | greatest | mean | median | std | worst sample | limit at tt (values.toml [switch]) | samples outside the limit, by number |
|---|---|---|---|---|---|---|---|---|---|
| penalty | 0.02552 | 0.009591 | 0.06683 | 0.02828 | 0.02745 | 0.01145 | sample 24: 0.06683 | 0.05 (speed_penalty_max) | 24, 46 |
| sleep_fraction | 4.833e-05 | 2.28e-05 | 6.966e-05 | 4.606e-05 | 4.552e-05 | 9.581e-06 | sample 45: 6.966e-05 | 0.0001 (sleep_fraction_max) | none |

Samples are numbered from 0 (sample k ran `setseed <seed + k>`); a sample outside a limit is listed, never dropped.

