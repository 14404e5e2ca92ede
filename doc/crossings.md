Typed out by crossings/crossings_table.py through `make crossings`. Edit the script, not this file.

# Crossings

Each block's shortest bench is run once at the crossings of process, supply, temperature and passives that CI leaves out, and each figure is held to the row that judges it at the CI corners. Every figure below comes from one run, `make crossings` on 2026-12-25, commit 07923ae, 50.1 CPU-minutes. Benches with mismatch rows ran 3 fixed-seed samples at each crossing, so their sigma is a rough estimate and a figure near its limit needs the full 30-sample run. The other benches ran once with nominal devices. The netlist of each figure is named beside it, and a run that crashed, timed out or printed no figure is listed as failing.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 85 | res wcs, cap wcs, hbt wcs |
| ff_cold_high | ff | 1.32 | -40 | res bcs, cap bcs, hbt bcs |
| ff_hot_low | ff | 1.08 | 85 | res bcs, cap bcs, hbt bcs |
| sf_cold_high | sf | 1.32 | -40 | typical |
| fs_hot_high | fs | 1.32 | 85 | typical |
| ff_hot_wcs | ff | 1.32 | 85 | res wcs, cap wcs, hbt wcs |
| ss_cold_bcs | ss | 1.08 | -40 | res bcs, cap bcs, hbt bcs |
| sf_cold (CI corner) | sf | 1.08 | -40 | typical |

Some benches ran at a few crossings only, to keep the run short. A CI corner is listed where a bench runs that CI does not run there.

- read_split at ss_hot_low, sf_cold, sf_cold_high, ss_cold_bcs
- retention at fs_hot_high

## Results

| Bench | Crossing | Figure | Row | Limit | Result |
|---|---|---|---|---|---|
| read_snm | ss_hot_low | 211.38 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ss_hot_low | 231.53 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ss_hot_low | 359.31 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ss_hot_low | vdda_retention_v = 0.89063 to 0.89227 (sigma 0.000838) over the samples, schematic | none |  | printed only |
| sa_offset | ss_hot_low | 1.7022 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | ss_hot_low | 1050.6 mV, schematic | split_slow | at least 90 mV | meets |
| read_snm | ff_cold_high | 232.93 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_cold_high | 338.49 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_cold_high | 425.62 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_cold_high | vdda_retention_v = 1.0795 to 1.0818 (sigma 0.00123) over the samples, schematic | none |  | printed only |
| sa_offset | ff_cold_high | 2.6992 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | ff_hot_low | 167.72 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_hot_low | 268.29 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_hot_low | 298.53 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_hot_low | vdda_retention_v = 0.79612 to 0.79782 (sigma 0.000851) over the samples, schematic | none |  | printed only |
| sa_offset | ff_hot_low | 1.5235 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | sf_cold_high | 281.96 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | sf_cold_high | 261.86 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | sf_cold_high | 452.14 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | sf_cold_high | vdda_retention_v = 1.0982 to 1.1005 (sigma 0.00125) over the samples, schematic | none |  | printed only |
| sa_offset | sf_cold_high | 2.4186 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | sf_cold_high | 1302.4 mV, schematic | split_slow | at least 90 mV | meets |
| read_snm | fs_hot_high | 186.03 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | fs_hot_high | 422.62 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | fs_hot_high | 368.07 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | fs_hot_high | vdda_retention_v = 1.0209 to 1.0227 (sigma 0.00096) over the samples, schematic | none |  | printed only |
| sa_offset | fs_hot_high | 3.2271 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| retention | fs_hot_high | 0.17102 uA, schematic | retention_current | at most 1.5 uA | meets |
| retention | fs_hot_high | 0.17102 uA, schematic | retention_current_stretch (stretch) | at most 0.5 uA | meets (stretch) |
| retention | fs_hot_high | vdda_retention_v = 1.0263, schematic | none |  | printed only |
| read_snm | ff_hot_wcs | 185.65 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_hot_wcs | 383 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_hot_wcs | 369.51 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_hot_wcs | vdda_retention_v = 1.0274 to 1.0291 (sigma 0.000859) over the samples, schematic | none |  | printed only |
| sa_offset | ff_hot_wcs | 3.1043 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | ss_cold_bcs | 235.94 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ss_cold_bcs | 190.45 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ss_cold_bcs | 355.32 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ss_cold_bcs | vdda_retention_v = 0.84587 to 0.84813 (sigma 0.00126) over the samples, schematic | none |  | printed only |
| sa_offset | ss_cold_bcs | 1.8219 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | ss_cold_bcs | 1034.2 mV, schematic | split_slow | at least 90 mV | meets |
| read_split | sf_cold | 1006.1 mV, schematic | split_slow | at least 90 mV | meets |

## Misses and failures

None in this run.
