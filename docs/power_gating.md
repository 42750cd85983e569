# Power gating: switched rows, the paper's sweep, spread and mismatch

Written by `python3 -m gethra.pgreport` from the committed bench files in `docs/power_gating/` (no simulation; gethra/pgreport.toml). Gethra specification, sections 6.1, 6.2, 6.3 and 6.3.1; limits in values.toml [switch]. `make gating` runs the benches at the CI corners and the mismatch samples, `make corners` the benches at the other corners. The runs:

- tt: `docs/power_gating/rowbench__tt.json`, from the run of `python3 -m gethra.rowbench --corner tt`: commit e096f5642b55, 2026-12-17 21:14 UTC, ngspice-45, Magic 8.3.629, inputs sha256 68bd2a8fc0a4.
- ss: `docs/power_gating/rowbench__ss.json`, from the run of `python3 -m gethra.rowbench --corner ss`: commit e096f5642b55, 2026-12-17 21:14 UTC, ngspice-45, Magic 8.3.629, inputs sha256 95ff93b62f7c.
- ff: `docs/power_gating/rowbench__ff.json`, from the run of `python3 -m gethra.rowbench --corner ff`: commit e096f5642b55, 2026-12-17 21:14 UTC, ngspice-45, Magic 8.3.629, inputs sha256 cc4b47758e65.
- sf: `docs/power_gating/rowbench__sf.json`, from the run of `python3 -m gethra.rowbench --corner sf`: commit e096f5642b55, 2026-12-17 21:14 UTC, ngspice-45, Magic 8.3.629, inputs sha256 693957a8a1a1.
- fs: `docs/power_gating/rowbench__fs.json`, from the run of `python3 -m gethra.rowbench --corner fs`: commit e096f5642b55, 2026-12-17 21:16 UTC, ngspice-45, Magic 8.3.629, inputs sha256 2ff2661c4709.
- mismatch (tt_mm): `docs/power_gating/mismatch__tt_mm.json`, from the run of `python3 -m gethra.mismatch`: commit e096f5642b55, 2026-12-17 21:14 UTC.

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

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC.

| figure | header (hdr_7 + hdr_14) | footer (ftr_5 + ftr_10) | hdr_7 (hdr_7 + hdr_7) | hdr_14 (hdr_14 + hdr_14) | ftr_5 (ftr_5 + ftr_5) | ftr_10 (ftr_10 + ftr_10) | unswitched (railtie_1 + railtie_1) |
|---|---|---|---|---|---|---|---|
| chain delay, input rising (ps) | 534.2 | 522.6 | 541.0 | 530.7 | 523.8 | 521.9 | 520.2 |
| chain delay, input falling (ps) | 535.1 | 525.1 | 541.3 | 531.9 | 526.5 | 524.4 | 522.3 |
| chain speed penalty, input rising (%) | 2.71 | 0.46 | 4.01 | 2.03 | 0.70 | 0.34 | — |
| chain speed penalty, input falling (%) | 2.45 | 0.54 | 3.64 | 1.85 | 0.80 | 0.40 | — |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | 2.45 (fall) | 0.54 (fall) | 3.64 (fall) | 1.85 (fall) | 0.80 (fall) | 0.40 (fall) | — |
| ring period (ps) | 1222.1 | 1197.0 | 1237.8 | 1214.3 | 1200.0 | 1195.5 | 1191.1 |
| ring frequency (GHz) | 0.8183 | 0.8355 | 0.8079 | 0.8235 | 0.8334 | 0.8365 | 0.8396 |
| ring frequency drop (%) | 2.53 | 0.49 | 3.77 | 1.91 | 0.74 | 0.37 | — |
| together delay, inputs rising, latest output (ps) | 49.1 | 53.1 | 49.6 | 48.8 | 55.9 | 51.7 | 47.5 |
| together delay, inputs falling, latest output (ps) | 98.1 | 70.6 | 114.7 | 90.4 | 70.9 | 70.5 | 70.0 |
| together delay penalty, inputs rising (%) | 3.28 | 11.78 | 4.33 | 2.63 | 17.72 | 8.83 | — |
| together delay penalty, inputs falling (%) | 40.10 | 0.87 | 63.81 | 29.05 | 1.22 | 0.68 | — |
| together delay penalty at the edge whose switched delay is the slower (%) | 40.10 | 0.87 | 63.81 | 29.05 | 1.22 | 0.68 | — |
| Veff: the least VDDV - GNDV while switching (V) | 1.5287 | 1.6848 | 1.4319 | 1.5857 | 1.6334 | 1.7120 | 1.8000 |
| Veff drop: 1 - Veff / VDD (%) | 15.07 | 6.40 | 20.45 | 11.91 | 9.25 | 4.89 | — |
| awake leakage of the row, DC (nA) | 11.87 | 11.87 | 11.87 | 11.87 | 11.87 | 11.87 | 11.87 |
| sleep current at the read (pA) | 0.5813 | 6.712 | 0.4364 | 0.6757 | 6.009 | 7.405 | 1.187e+04 |
| sleep fraction: sleep current / the unswitched row's leakage | 4.896e-05 | 5.652e-04 | 3.675e-05 | 5.691e-05 | 5.060e-04 | 6.237e-04 | — |
| sleep-current reduction: 1 / sleep fraction | 2.043e+04 | 1769 | 2.721e+04 | 1.757e+04 | 1976 | 1603 | — |
| settled sleeping rail, extrapolated final voltage (V) | 0.0728 | 1.6227 | 0.0594 | 0.0891 | 1.6365 | 1.6130 | — |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | 40 | 5 | 30 | 50 | 5 | 2 | — |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | 330.0 | 57.7 | 275.2 | 368.8 | 106.0 | 100.5 | — |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | 107.5 | 270.9 | 126.8 | 97.1 | 235.7 | 359.2 | — |
| peak inrush current from VDD after SL falls (mA) | 1.231 | 0.193 | 0.829 | 1.648 | 0.2084 | 0.1842 | — |
| area fraction: switch cells / the row's logic slices | 1 | 1.375 | 0.75 | 1.25 | 1.083 | 1.667 | — |

Footer beside header (section 1.2) at tt: sleep fraction 5.652e-04 against 4.896e-05, 11.5 times the header's; sleep current 6.712 pA against 0.5813 pA.

### ss (models ss, 100 C, VDD 1.60 V)

Runs: ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC.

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
| together delay penalty, inputs rising (%) | 3.03 | 13.13 | 3.98 | 2.44 | 19.74 | 9.85 | — |
| together delay penalty, inputs falling (%) | 43.26 | 0.77 | 68.13 | 31.57 | 1.05 | 0.61 | — |
| together delay penalty at the edge whose switched delay is the slower (%) | 43.26 | 0.77 | 68.13 | 31.57 | 1.05 | 0.61 | — |
| Veff: the least VDDV - GNDV while switching (V) | 1.3608 | 1.4929 | 1.2775 | 1.4102 | 1.4470 | 1.5177 | 1.6000 |
| Veff drop: 1 - Veff / VDD (%) | 14.95 | 6.69 | 20.16 | 11.86 | 9.56 | 5.15 | — |
| awake leakage of the row, DC (nA) | 39.42 | 39.44 | 39.42 | 39.43 | 39.44 | 39.44 | 39.44 |
| sleep current at the read (pA) | 11.34 | 92.86 | 11.48 | 11.2 | 71.69 | 113.8 | 3.944e+04 |
| sleep fraction: sleep current / the unswitched row's leakage | 2.875e-04 | 2.354e-03 | 2.912e-04 | 2.840e-04 | 1.818e-03 | 2.885e-03 | — |
| sleep-current reduction: 1 / sleep fraction | 3478 | 424.7 | 3434 | 3521 | 550.1 | 346.6 | — |
| settled sleeping rail, extrapolated final voltage (V) | 0.0648 | 1.3600 | 0.0655 | 0.0641 | 1.3730 | 1.3502 | — |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | 10 | 0.1 | 5 | 10 | 0.1 | 0.1 | — |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | 304.3 | 54.8 | 250.8 | 342.1 | 93.3 | 82.1 | — |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | 158.5 | 473.5 | 190.2 | 141.6 | 411.4 | 630.9 | — |
| peak inrush current from VDD after SL falls (mA) | 0.9342 | 0.1119 | 0.6307 | 1.236 | 0.12 | 0.105 | — |
| area fraction: switch cells / the row's logic slices | 1 | 1.375 | 0.75 | 1.25 | 1.083 | 1.667 | — |

Footer beside header (section 1.2) at ss: sleep fraction 2.354e-03 against 2.875e-04, 8.19 times the header's; sleep current 92.86 pA against 11.34 pA.

### ff (models ff, -40 C, VDD 1.95 V)

Runs: ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC.

| figure | header (hdr_7 + hdr_14) | footer (ftr_5 + ftr_10) | hdr_7 (hdr_7 + hdr_7) | hdr_14 (hdr_14 + hdr_14) | ftr_5 (ftr_5 + ftr_5) | ftr_10 (ftr_10 + ftr_10) | unswitched (railtie_1 + railtie_1) |
|---|---|---|---|---|---|---|---|
| chain delay, input rising (ps) | 371.7 | 364.0 | 376.0 | 369.5 | 364.6 | 363.7 | 362.9 |
| chain delay, input falling (ps) | 372.1 | 365.9 | 375.8 | 370.2 | 366.7 | 365.6 | 364.5 |
| chain speed penalty, input rising (%) | 2.43 | 0.31 | 3.62 | 1.84 | 0.47 | 0.23 | — |
| chain speed penalty, input falling (%) | 2.08 | 0.40 | 3.09 | 1.56 | 0.60 | 0.30 | — |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | 2.08 (fall) | 0.40 (fall) | 3.62 (rise) | 1.56 (fall) | 0.60 (fall) | 0.30 (fall) | — |
| ring period (ps) | 847.2 | 831.5 | 856.6 | 842.5 | 833.0 | 830.8 | 828.7 |
| ring frequency (GHz) | 1.18 | 1.203 | 1.167 | 1.187 | 1.201 | 1.204 | 1.207 |
| ring frequency drop (%) | 2.18 | 0.34 | 3.25 | 1.64 | 0.51 | 0.25 | — |
| together delay, inputs rising, latest output (ps) | 33.2 | 35.5 | 33.6 | 32.9 | 37.2 | 34.6 | 32.0 |
| together delay, inputs falling, latest output (ps) | 70.9 | 52.3 | 82.8 | 65.5 | 52.5 | 52.2 | 51.9 |
| together delay penalty, inputs rising (%) | 3.51 | 10.70 | 4.72 | 2.81 | 16.11 | 8.01 | — |
| together delay penalty, inputs falling (%) | 36.74 | 0.80 | 59.57 | 26.37 | 1.15 | 0.62 | — |
| together delay penalty at the edge whose switched delay is the slower (%) | 36.74 | 0.80 | 59.57 | 26.37 | 1.15 | 0.62 | — |
| Veff: the least VDDV - GNDV while switching (V) | 1.6461 | 1.8347 | 1.5353 | 1.7109 | 1.7814 | 1.8622 | 1.9500 |
| Veff drop: 1 - Veff / VDD (%) | 15.58 | 5.91 | 21.27 | 12.26 | 8.64 | 4.50 | — |
| awake leakage of the row, DC (nA) | 3.517 | 3.517 | 3.517 | 3.517 | 3.517 | 3.517 | 3.517 |
| sleep current at the read (pA) | 0.07537 | 9.651 | 0.07098 | 0.07565 | 9.619 | 9.682 | 3517 |
| sleep fraction: sleep current / the unswitched row's leakage | 2.143e-05 | 2.744e-03 | 2.018e-05 | 2.151e-05 | 2.735e-03 | 2.753e-03 | — |
| sleep-current reduction: 1 / sleep fraction | 4.667e+04 | 364.5 | 4.955e+04 | 4.649e+04 | 365.7 | 363.3 | — |
| settled sleeping rail, extrapolated final voltage (V) | 0.5816 | 1.7937 | 0.5402 | 0.6145 | 1.8038 | 1.7866 | — |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | 600 | 100 | 600 | 600 | 100 | 100 | — |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | 338.2 | 90.8 | 284.5 | 376.8 | 138.0 | 165.5 | — |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | 77.1 | 185.1 | 89.3 | 70.8 | 162.3 | 248.6 | — |
| peak inrush current from VDD after SL falls (mA) | 1.71 | 0.2754 | 1.21 | 2.209 | 0.2985 | 0.2651 | — |
| area fraction: switch cells / the row's logic slices | 1 | 1.375 | 0.75 | 1.25 | 1.083 | 1.667 | — |

Footer beside header (section 1.2) at ff: sleep fraction 2.744e-03 against 2.143e-05, 128 times the header's; sleep current 9.651 pA against 0.07537 pA.

### sf (models sf, 25 C, VDD 1.80 V)

Runs: sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC.

| figure | header (hdr_7 + hdr_14) | footer (ftr_5 + ftr_10) | hdr_7 (hdr_7 + hdr_7) | hdr_14 (hdr_14 + hdr_14) | ftr_5 (ftr_5 + ftr_5) | ftr_10 (ftr_10 + ftr_10) | unswitched (railtie_1 + railtie_1) |
|---|---|---|---|---|---|---|---|
| chain delay, input rising (ps) | 570.9 | 556.9 | 578.6 | 567.0 | 557.7 | 556.4 | 555.2 |
| chain delay, input falling (ps) | 568.4 | 557.0 | 575.0 | 565.1 | 558.1 | 556.5 | 554.8 |
| chain speed penalty, input rising (%) | 2.83 | 0.30 | 4.21 | 2.14 | 0.46 | 0.22 | — |
| chain speed penalty, input falling (%) | 2.45 | 0.39 | 3.63 | 1.84 | 0.59 | 0.30 | — |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | 2.83 (rise) | 0.39 (fall) | 4.21 (rise) | 2.14 (rise) | 0.59 (fall) | 0.30 (fall) | — |
| ring period (ps) | 1298.3 | 1269.0 | 1315.3 | 1289.8 | 1271.2 | 1267.9 | 1264.8 |
| ring frequency (GHz) | 0.7702 | 0.788 | 0.7603 | 0.7753 | 0.7866 | 0.7887 | 0.7907 |
| ring frequency drop (%) | 2.58 | 0.34 | 3.84 | 1.95 | 0.51 | 0.25 | — |
| together delay, inputs rising, latest output (ps) | 42.2 | 45.7 | 42.7 | 41.9 | 48.1 | 44.4 | 40.7 |
| together delay, inputs falling, latest output (ps) | 120.0 | 88.5 | 138.6 | 111.2 | 88.8 | 88.3 | 87.7 |
| together delay penalty, inputs rising (%) | 3.55 | 12.13 | 4.84 | 2.83 | 18.16 | 9.12 | — |
| together delay penalty, inputs falling (%) | 36.79 | 0.86 | 58.03 | 26.83 | 1.21 | 0.67 | — |
| together delay penalty at the edge whose switched delay is the slower (%) | 36.79 | 0.86 | 58.03 | 26.83 | 1.21 | 0.67 | — |
| Veff: the least VDDV - GNDV while switching (V) | 1.5623 | 1.6894 | 1.4757 | 1.6128 | 1.6398 | 1.7156 | 1.8000 |
| Veff drop: 1 - Veff / VDD (%) | 13.20 | 6.14 | 18.02 | 10.40 | 8.90 | 4.69 | — |
| awake leakage of the row, DC (nA) | 0.1537 | 0.155 | 0.1537 | 0.1537 | 0.155 | 0.155 | 0.1537 |
| sleep current at the read (pA) | 0.2735 | 22.92 | 0.2009 | 0.3405 | 17.24 | 27.49 | 153.7 |
| sleep fraction: sleep current / the unswitched row's leakage | 1.780e-03 | 1.491e-01 | 1.307e-03 | 2.216e-03 | 1.122e-01 | 1.789e-01 | — |
| sleep-current reduction: 1 / sleep fraction | 561.8 | 6.706 | 765.1 | 451.3 | 8.913 | 5.591 | — |
| settled sleeping rail, extrapolated final voltage (V) | 0.1759 | 1.5921 | 0.1680 | 0.1817 | 1.6324 | 1.5199 | — |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | 25 | 5 | 25 | 10 | 5 | 5 | — |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | 326.5 | 52.5 | 270.0 | 366.7 | 124.2 | 88.6 | — |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | 115.6 | 307.3 | 136.7 | 104.3 | 272.4 | 415.3 | — |
| peak inrush current from VDD after SL falls (mA) | 1.125 | 0.1454 | 0.7649 | 1.48 | 0.1626 | 0.1252 | — |
| area fraction: switch cells / the row's logic slices | 1 | 1.375 | 0.75 | 1.25 | 1.083 | 1.667 | — |

Footer beside header (section 1.2) at sf: sleep fraction 1.491e-01 against 1.780e-03, 83.8 times the header's; sleep current 22.92 pA against 0.2735 pA.

### fs (models fs, 25 C, VDD 1.80 V)

Runs: fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC.

| figure | header (hdr_7 + hdr_14) | footer (ftr_5 + ftr_10) | hdr_7 (hdr_7 + hdr_7) | hdr_14 (hdr_14 + hdr_14) | ftr_5 (ftr_5 + ftr_5) | ftr_10 (ftr_10 + ftr_10) | unswitched (railtie_1 + railtie_1) |
|---|---|---|---|---|---|---|---|
| chain delay, input rising (ps) | 526.8 | 516.6 | 533.3 | 523.5 | 518.3 | 515.8 | 513.3 |
| chain delay, input falling (ps) | 529.8 | 520.5 | 536.1 | 526.6 | 522.4 | 519.6 | 516.9 |
| chain speed penalty, input rising (%) | 2.63 | 0.65 | 3.89 | 1.98 | 0.96 | 0.49 | — |
| chain speed penalty, input falling (%) | 2.49 | 0.71 | 3.71 | 1.88 | 1.06 | 0.53 | — |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | 2.49 (fall) | 0.71 (fall) | 3.71 (fall) | 1.88 (fall) | 1.06 (fall) | 0.53 (fall) | — |
| ring period (ps) | 1210.5 | 1187.6 | 1226.0 | 1202.7 | 1191.7 | 1185.6 | 1179.7 |
| ring frequency (GHz) | 0.8261 | 0.842 | 0.8156 | 0.8314 | 0.8391 | 0.8434 | 0.8477 |
| ring frequency drop (%) | 2.55 | 0.67 | 3.78 | 1.92 | 1.01 | 0.50 | — |
| together delay, inputs rising, latest output (ps) | 56.3 | 61.3 | 56.9 | 56.0 | 64.7 | 59.6 | 54.6 |
| together delay, inputs falling, latest output (ps) | 84.3 | 59.9 | 99.0 | 77.5 | 60.1 | 59.8 | 59.4 |
| together delay penalty, inputs rising (%) | 3.16 | 12.26 | 4.17 | 2.53 | 18.54 | 9.18 | — |
| together delay penalty, inputs falling (%) | 41.95 | 0.85 | 66.76 | 30.48 | 1.19 | 0.66 | — |
| together delay penalty at the edge whose switched delay is the slower (%) | 41.95 | 12.26 | 66.76 | 30.48 | 18.54 | 0.66 | — |
| Veff: the least VDDV - GNDV while switching (V) | 1.5076 | 1.6828 | 1.4046 | 1.5686 | 1.6309 | 1.7104 | 1.8000 |
| Veff drop: 1 - Veff / VDD (%) | 16.24 | 6.51 | 21.96 | 12.85 | 9.39 | 4.98 | — |
| awake leakage of the row, DC (nA) | 634.5 | 636.7 | 633.4 | 635 | 636.7 | 636.7 | 636.7 |
| sleep current at the read (pA) | 0.1267 | 5.578 | 0.1177 | 0.1294 | 5.487 | 5.667 | 6.367e+05 |
| sleep fraction: sleep current / the unswitched row's leakage | 1.991e-07 | 8.762e-06 | 1.849e-07 | 2.032e-07 | 8.619e-06 | 8.901e-06 | — |
| sleep-current reduction: 1 / sleep fraction | 5.023e+06 | 1.141e+05 | 5.409e+06 | 4.921e+06 | 1.16e+05 | 1.124e+05 | — |
| settled sleeping rail, extrapolated final voltage (V) | 0.3010 | 1.6108 | 0.2590 | 0.3324 | 1.6237 | 1.6016 | — |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | 300 | 0.0005 | 250 | 300 | 10 | 0.005 | — |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | 322.6 | 63.8 | 267.9 | 361.7 | 103.0 | 126.6 | — |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | 94.8 | 244.3 | 111.7 | 85.7 | 208.8 | 312.4 | — |
| peak inrush current from VDD after SL falls (mA) | 1.485 | 0.2169 | 1.033 | 1.923 | 0.23 | 0.2149 | — |
| area fraction: switch cells / the row's logic slices | 1 | 1.375 | 0.75 | 1.25 | 1.083 | 1.667 | — |

Footer beside header (section 1.2) at fs: sleep fraction 8.762e-06 against 1.991e-07, 44 times the header's; sleep current 5.578 pA against 0.1267 pA.

## The gated configuration against the limits

The gated configuration `header` against the three limits of values.toml [switch] at once, at each corner that gives them (section 6.3.1): each figure, its limit and the ratio of the two. The limit that binds is the one with the greatest ratio, as the bench file's verdict names it (gethra.rowbench.judge).

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC.

| corner | chain speed penalty (values.toml [switch] speed_penalty_max) | sleep fraction (values.toml [switch] sleep_fraction_max) | area fraction (values.toml [switch] switch_area_fraction_max) | binds | verdict |
|---|---|---|---|---|---|
| tt | 0.02451 against 0.05: 0.49 of it | 4.896e-05 against 0.0001: 0.49 of it | 1 against 0.3: 3.33 of it | area_fraction | FAIL: area_fraction 1 above values.toml [switch] switch_area_fraction_max 0.3 |
| ss | 0.02854 against 0.05: 0.571 of it | 0.0002875 against 0.0003: 0.958 of it | 1 against 0.3: 3.33 of it | area_fraction | FAIL: area_fraction 1 above values.toml [switch] switch_area_fraction_max 0.3 |

- tt: binds: area_fraction (3.33 of its limit).
- ss: binds: area_fraction (3.33 of its limit).

## Wake-up and inrush per switch size

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC; ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC; sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC; fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC.

| configuration | row ends | switch W, both ends (um) | wake-up tt (ps) | wake-up ss (ps) | wake-up ff (ps) | wake-up sf (ps) | wake-up fs (ps) | peak inrush tt (mA) | peak inrush ss (mA) | peak inrush ff (mA) | peak inrush sf (mA) | peak inrush fs (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| header | hdr_7 + hdr_14 | 21 | 107.5 | 158.5 | 77.1 | 115.6 | 94.8 | 1.231 | 0.9342 | 1.71 | 1.125 | 1.485 |
| footer | ftr_5 + ftr_10 | 15 | 270.9 | 473.5 | 185.1 | 307.3 | 244.3 | 0.193 | 0.1119 | 0.2754 | 0.1454 | 0.2169 |
| hdr_7 | hdr_7 + hdr_7 | 14 | 126.8 | 190.2 | 89.3 | 136.7 | 111.7 | 0.829 | 0.6307 | 1.21 | 0.7649 | 1.033 |
| hdr_14 | hdr_14 + hdr_14 | 28 | 97.1 | 141.6 | 70.8 | 104.3 | 85.7 | 1.648 | 1.236 | 2.209 | 1.48 | 1.923 |
| ftr_5 | ftr_5 + ftr_5 | 10 | 235.7 | 411.4 | 162.3 | 272.4 | 208.8 | 0.2084 | 0.12 | 0.2985 | 0.1626 | 0.23 |
| ftr_10 | ftr_10 + ftr_10 | 20 | 359.2 | 630.9 | 248.6 | 415.3 | 312.4 | 0.1842 | 0.105 | 0.2651 | 0.1252 | 0.2149 |

## The worst corner of each figure, and why

Over the corners run (tt, ss, ff, sf, fs). The worst is the greatest or the least value, as each row of gethra/pgreport.toml says. Why: what sets the figure (gethra/pgreport.toml [causes]), and where the simulated on-currents that would set it are least (or greatest): where that is the figure's worst corner, the on-currents agree with it.

### The devices' on-currents

On-current per um of width of each device type of the benches at the corner's VDD and temperature (|Vgs| = |Vds| = VDD, W = 1 um; gethra.rowbench.device_lines), from the same runs:

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC; ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC; sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC; fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC.

| device | tt (uA/um) | ss (uA/um) | ff (uA/um) | sf (uA/um) | fs (uA/um) |
|---|---|---|---|---|---|
| nfet_01v8 L 0.15 | 476.9 | 281.9 (0.59x tt) | 700.8 (1.47x tt) | 515.2 (1.08x tt) | 438.9 (0.92x tt) |
| nfet_01v8_lvt L 0.15 | 544.6 | 333.2 (0.61x tt) | 788.7 (1.45x tt) | 588.1 (1.08x tt) | 501.0 (0.92x tt) |
| pfet_01v8_hvt L 0.15 | 133.7 | 85.2 (0.64x tt) | 159.8 (1.19x tt) | 111.3 (0.83x tt) | 160.3 (1.20x tt) |
| pfet_01v8_hvt L 0.25 | 79.2 | 46.1 (0.58x tt) | 123.3 (1.56x tt) | 67.2 (0.85x tt) | 94.2 (1.19x tt) |
| pfet_01v8_lvt L 0.35 | 161.9 | 102.9 (0.64x tt) | 234.6 (1.45x tt) | 127.0 (0.78x tt) | 196.1 (1.21x tt) |

- sf: the simulated on-currents against tt show fast nMOS, slow pMOS, as the kit names it: nfet_01v8 L 0.15 1.08x, nfet_01v8_lvt L 0.15 1.08x, pfet_01v8_hvt L 0.15 0.83x, pfet_01v8_hvt L 0.25 0.85x, pfet_01v8_lvt L 0.35 0.78x.
- fs: the simulated on-currents against tt show slow nMOS, fast pMOS, as the kit names it: nfet_01v8 L 0.15 0.92x, nfet_01v8_lvt L 0.15 0.92x, pfet_01v8_hvt L 0.15 1.20x, pfet_01v8_hvt L 0.25 1.19x, pfet_01v8_lvt L 0.35 1.21x.

### Worst corners

Runs: tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC; ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC; sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC; fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC.

| figure | configuration | worst corner | at each corner | why |
|---|---|---|---|---|
| chain delay, input rising (ps) | header | ss (greatest) | tt 534.2, ss 841.3, ff 371.7, sf 570.9, fs 526.8 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain delay, input rising (ps) | footer | ss (greatest) | tt 522.6, ss 822.4, ff 364.0, sf 556.9, fs 516.6 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain delay, input falling (ps) | header | ss (greatest) | tt 535.1, ss 845.3, ff 372.1, sf 568.4, fs 529.8 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain delay, input falling (ps) | footer | ss (greatest) | tt 525.1, ss 827.8, ff 365.9, sf 557.0, fs 520.5 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| chain speed penalty, input rising (%) | header | ss (greatest) | tt 2.71, ss 2.99, ff 2.43, sf 2.83, fs 2.63 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| chain speed penalty, input rising (%) | footer | ss (greatest) | tt 0.46, ss 0.67, ff 0.31, sf 0.30, fs 0.65 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| chain speed penalty, input falling (%) | header | ss (greatest) | tt 2.45, ss 2.85, ff 2.08, sf 2.45, fs 2.49 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| chain speed penalty, input falling (%) | footer | ss (greatest) | tt 0.54, ss 0.72, ff 0.40, sf 0.39, fs 0.71 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | header | ss (greatest) | tt 2.45, ss 2.85, ff 2.08, sf 2.83, fs 2.49 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| chain speed penalty judged: the edge whose switched delay is the slower (%) | footer | ss (greatest) | tt 0.54, ss 0.72, ff 0.40, sf 0.39, fs 0.71 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| ring period (ps) | header | ss (greatest) | tt 1222.1, ss 1934.2, ff 847.2, sf 1298.3, fs 1210.5 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring period (ps) | footer | ss (greatest) | tt 1197.0, ss 1891.0, ff 831.5, sf 1269.0, fs 1187.6 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring frequency (GHz) | header | ss (least) | tt 0.8183, ss 0.517, ff 1.18, sf 0.7702, fs 0.8261 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring frequency (GHz) | footer | ss (least) | tt 0.8355, ss 0.5288, ff 1.203, sf 0.788, fs 0.842 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| ring frequency drop (%) | header | ss (greatest) | tt 2.53, ss 2.92, ff 2.18, sf 2.58, fs 2.55 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| ring frequency drop (%) | footer | ss (greatest) | tt 0.49, ss 0.70, ff 0.34, sf 0.34, fs 0.67 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| together delay, inputs rising, latest output (ps) | header | ss (greatest) | tt 49.1, ss 80.8, ff 33.2, sf 42.2, fs 56.3 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay, inputs rising, latest output (ps) | footer | ss (greatest) | tt 53.1, ss 88.8, ff 35.5, sf 45.7, fs 61.3 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay, inputs falling, latest output (ps) | header | ss (greatest) | tt 98.1, ss 146.4, ff 70.9, sf 120.0, fs 84.3 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay, inputs falling, latest output (ps) | footer | ss (greatest) | tt 70.6, ss 103.0, ff 52.3, sf 88.5, fs 59.9 | the logic's drive: the on-currents of the low-Vt nMOS and pMOS of the INV slice; nfet_01v8_lvt L 0.15 is least at ss (333.2 uA/um); pfet_01v8_lvt L 0.35 is least at ss (102.9 uA/um), which agrees. |
| together delay penalty, inputs rising (%) | header | sf (greatest) | tt 3.28, ss 3.03, ff 3.51, sf 3.55, fs 3.16 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which does not agree: the on-currents alone do not explain it. |
| together delay penalty, inputs rising (%) | footer | ss (greatest) | tt 11.78, ss 13.13, ff 10.70, sf 12.13, fs 12.26 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| together delay penalty, inputs falling (%) | header | ss (greatest) | tt 40.10, ss 43.26, ff 36.74, sf 36.79, fs 41.95 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| together delay penalty, inputs falling (%) | footer | tt (greatest) | tt 0.87, ss 0.77, ff 0.80, sf 0.86, fs 0.85 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which does not agree: the on-currents alone do not explain it. |
| together delay penalty at the edge whose switched delay is the slower (%) | header | ss (greatest) | tt 40.10, ss 43.26, ff 36.74, sf 36.79, fs 41.95 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| together delay penalty at the edge whose switched delay is the slower (%) | footer | fs (greatest) | tt 0.87, ss 0.77, ff 0.80, sf 0.86, fs 12.26 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which does not agree: the on-currents alone do not explain it. |
| Veff: the least VDDV - GNDV while switching (V) | header | ss (least) | tt 1.5287, ss 1.3608, ff 1.6461, sf 1.5623, fs 1.5076 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which agrees. |
| Veff: the least VDDV - GNDV while switching (V) | footer | ss (least) | tt 1.6848, ss 1.4929, ff 1.8347, sf 1.6894, fs 1.6828 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| Veff drop: 1 - Veff / VDD (%) | header | fs (greatest) | tt 15.07, ss 14.95, ff 15.58, sf 13.20, fs 16.24 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; pfet_01v8_hvt L 0.25 / pfet_01v8_lvt L 0.35 is least at ss (0.448), which does not agree: the on-currents alone do not explain it. |
| Veff drop: 1 - Veff / VDD (%) | footer | ss (greatest) | tt 6.40, ss 6.69, ff 5.91, sf 6.14, fs 6.51 | the switch's drive against the logic's: the switch's on-current over that of the low-Vt logic device on the switched rail; nfet_01v8 L 0.15 / nfet_01v8_lvt L 0.15 is least at ss (0.846), which agrees. |
| awake leakage of the row, DC (nA) | header | fs (greatest) | tt 11.87, ss 39.42, ff 3.517, sf 0.1537, fs 634.5 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; fs runs models fs at 25 C and 1.80 V. |
| awake leakage of the row, DC (nA) | footer | fs (greatest) | tt 11.87, ss 39.44, ff 3.517, sf 0.155, fs 636.7 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; fs runs models fs at 25 C and 1.80 V. |
| sleep current at the read (pA) | header | ss (greatest) | tt 0.5813, ss 11.34, ff 0.07537, sf 0.2735, fs 0.1267 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; ss runs models ss at 100 C and 1.60 V. |
| sleep current at the read (pA) | footer | ss (greatest) | tt 6.712, ss 92.86, ff 9.651, sf 22.92, fs 5.578 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; ss runs models ss at 100 C and 1.60 V. |
| sleep fraction: sleep current / the unswitched row's leakage | header | sf (greatest) | tt 4.896e-05, ss 2.875e-04, ff 2.143e-05, sf 1.780e-03, fs 1.991e-07 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; sf runs models sf at 25 C and 1.80 V. |
| sleep fraction: sleep current / the unswitched row's leakage | footer | sf (greatest) | tt 5.652e-04, ss 2.354e-03, ff 2.744e-03, sf 1.491e-01, fs 8.762e-06 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; sf runs models sf at 25 C and 1.80 V. |
| sleep-current reduction: 1 / sleep fraction | header | sf (least) | tt 2.043e+04, ss 3478, ff 4.667e+04, sf 561.8, fs 5.023e+06 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; sf runs models sf at 25 C and 1.80 V. |
| sleep-current reduction: 1 / sleep fraction | footer | sf (least) | tt 1769, ss 424.7, ff 364.5, sf 6.706, fs 1.141e+05 | off-state leakage, which the on-currents do not measure: it grows as a device's threshold falls (the kit's fast models of that device) and with temperature; sf runs models sf at 25 C and 1.80 V. |
| settled sleeping rail, extrapolated final voltage (V) | header | none judged | tt 0.0728, ss 0.0648, ff 0.5816, sf 0.1759, fs 0.3010 | where the switch's leakage balances the logic's on the sleeping rail; neither a higher nor a lower rail is worse by itself. |
| settled sleeping rail, extrapolated final voltage (V) | footer | none judged | tt 1.6227, ss 1.3600, ff 1.7937, sf 1.5921, fs 1.6108 | where the switch's leakage balances the logic's on the sleeping rail; neither a higher nor a lower rail is worse by itself. |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | header | ff (greatest) | tt 40, ss 10, ff 600, sf 25, fs 300 | the leakage currents that move the sleeping rail to its final voltage: the smaller they are (the cooler the corner), the later it settles; the on-currents do not measure them; ff runs models ff at -40 C and 1.95 V. |
| sleeping rail within rail_settle_fraction of its final voltage from (ms after SL rose) | footer | ff (greatest) | tt 5, ss 0.1, ff 100, sf 5, fs 0.0005 | the leakage currents that move the sleeping rail to its final voltage: the smaller they are (the cooler the corner), the later it settles; the on-currents do not measure them; ff runs models ff at -40 C and 1.95 V. |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | header | ff (greatest) | tt 330.0, ss 304.3, ff 338.2, sf 326.5, fs 322.6 | SL's edge coupled through the switch's gate capacitance into the rail that is being cut off; ff runs models ff at -40 C and 1.95 V. |
| SL-edge overshoot of the sleeping rail beyond its true rail (mV) | footer | ff (greatest) | tt 57.7, ss 54.8, ff 90.8, sf 52.5, fs 63.8 | SL's edge coupled through the switch's gate capacitance into the rail that is being cut off; ff runs models ff at -40 C and 1.95 V. |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | header | ss (greatest) | tt 107.5, ss 158.5, ff 77.1, sf 115.6, fs 94.8 | the switch's drive, which recharges the sleeping rail; pfet_01v8_hvt L 0.25 is least at ss (46.1 uA/um), which agrees. |
| wake-up time, SL falling to VDDV - GNDV at wake_fraction of VDD (ps) | footer | ss (greatest) | tt 270.9, ss 473.5, ff 185.1, sf 307.3, fs 244.3 | the switch's drive, which recharges the sleeping rail; nfet_01v8 L 0.15 is least at ss (281.9 uA/um), which agrees. |
| peak inrush current from VDD after SL falls (mA) | header | ff (greatest) | tt 1.231, ss 0.9342, ff 1.71, sf 1.125, fs 1.485 | the switch's drive, which sets the current that recharges the sleeping rail; pfet_01v8_hvt L 0.25 is greatest at ff (123.3 uA/um), which agrees. |
| peak inrush current from VDD after SL falls (mA) | footer | ff (greatest) | tt 0.193, ss 0.1119, ff 0.2754, sf 0.1454, fs 0.2169 | the switch's drive, which sets the current that recharges the sleeping rail; nfet_01v8 L 0.15 is greatest at ff (700.8 uA/um), which agrees. |
| area fraction: switch cells / the row's logic slices | header | the same at every corner | tt 1, ss 1, ff 1, sf 1, fs 1 | the cells' widths, the same at every corner. |
| area fraction: switch cells / the row's logic slices | footer | the same at every corner | tt 1.375, ss 1.375, ff 1.375, sf 1.375, fs 1.375 | the cells' widths, the same at every corner. |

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

Plot and table: tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC. Degradation at the slower input edge (rise or fall, in brackets) against the unswitched row at that edge.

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

Plot and table: tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC; ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC. Degradation at the slower input edge (rise or fall, in brackets) against the unswitched row at that edge.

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
| tt | 2.45 | 4.896e-05 | tt: `python3 -m gethra.rowbench --corner tt`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| ss | 2.85 | 2.875e-04 | ss: `python3 -m gethra.rowbench --corner ss`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| ff | 2.08 | 2.143e-05 | ff: `python3 -m gethra.rowbench --corner ff`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| sf | 2.83 | 1.780e-03 | sf: `python3 -m gethra.rowbench --corner sf`, commit e096f5642b55, 2026-12-17 21:14 UTC |
| fs | 2.49 | 1.991e-07 | fs: `python3 -m gethra.rowbench --corner fs`, commit e096f5642b55, 2026-12-17 21:16 UTC |

- chain speed penalty (%): from 2.08 (ff) to 2.85 (ss) over the 5 corners run.
- sleep fraction: from 1.991e-07 (fs) to 1.780e-03 (sf) over the 5 corners run.

### Mismatch

The gated configuration `header` over 50 mismatch samples at models tt_mm, seed 20261217, at the tt corner's temperature, VDD and extraction: `docs/power_gating/mismatch__tt_mm.json`, from the run of `python3 -m gethra.mismatch`, commit e096f5642b55, 2026-12-17 21:14 UTC. How it was run (the file's account): one ngspice session: two nominal runs (MC_MM_SWITCH=0), the first asleep from awake rails, its rail voltage at the read the .ic of every later run; then sample k (from 0) by `setseed 20261217 + k` and `mc_source`; every sleep bench with SL high from t = 0.

| figure | nominal | least | greatest | mean | median | std | worst sample | limit at tt (values.toml [switch]) | samples outside the limit, by number |
|---|---|---|---|---|---|---|---|---|---|
| penalty | 0.0245 | 0.01106 | 0.06308 | 0.03065 | 0.03126 | 0.01085 | sample 24: 0.06308 | 0.05 (speed_penalty_max) | 3, 24, 46 |
| sleep_fraction | 4.864e-05 | 2.279e-05 | 6.928e-05 | 4.611e-05 | 4.53e-05 | 9.619e-06 | sample 45: 6.928e-05 | 0.0001 (sleep_fraction_max) | none |

Samples are numbered from 0 (sample k ran `setseed <seed + k>`); a sample outside a limit is listed, never dropped.

