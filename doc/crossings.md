Typed out by crossings/crossings_table.py through `make crossings`. Edit the script, not this file.

# Crossings

Each block's shortest bench is run once at the crossings of process, supply, temperature and passives that CI leaves out, and each figure is held to the row that judges it at the CI corners. Every figure below comes from one run, `make crossings` on 2026-12-25, commit 5515346, 29.9 CPU-minutes. Benches with mismatch rows ran 3 fixed-seed samples at each crossing, so their sigma is a rough estimate and a figure near its limit needs the full 30-sample run. The other benches ran once with nominal devices. The netlist of each figure is named beside it, and a run that crashed, timed out or printed no figure is listed as failing.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 85 | res wcs, cap wcs, hbt wcs |
| ff_cold_high | ff | 1.32 | -40 | res bcs, cap bcs, hbt bcs |
| ff_hot_low | ff | 1.08 | 85 | res bcs, cap bcs, hbt bcs |
| sf_cold_high | sf | 1.32 | -40 | typical |
| fs_hot_high | fs | 1.32 | 85 | typical |
| ff_hot_wcs | ff | 1.32 | 85 | res wcs, cap wcs, hbt wcs |
| ss_cold_bcs | ss | 1.08 | -40 | res bcs, cap bcs, hbt bcs |

Some benches ran at a few crossings only, to keep the run short. A CI corner is listed where a bench runs that CI does not run there.

- read_split at ss_hot_low, sf_cold_high, ss_cold_bcs
- retention at fs_hot_high
- wake_from_clamp at ss_hot_low

## Results

| Bench | Crossing | Figure | Row | Limit | Result |
|---|---|---|---|---|---|
| read_snm | ss_hot_low | 211.38 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ss_hot_low | 231.53 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ss_hot_low | 355.86 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ss_hot_low | vdda_retention_v = 0.89026 to 0.8926 (sigma 0.00118) over the samples, schematic | none |  | printed only |
| sa_offset | ss_hot_low | 0.0065 mV, schematic | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ss_hot_low | 6.9808 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | ss_hot_low | 192.18 mV, schematic | split_corners | at least 90 mV | meets |
| read_split | ss_hot_low | 192.18 mV, schematic | split_slow | at least 90 mV | meets |
| wake_from_clamp | ss_hot_low | 82.216 ns, schematic | wake_from_clamp | at most 100 ns | meets |
| wake_from_clamp | ss_hot_low | 0 bits, schematic | wake_from_clamp_errors | at most 0 bits | meets |
| wake_from_clamp | ss_hot_low | vdda_clamp_v = 0.89585, schematic | none |  | printed only |
| read_snm | ff_cold_high | 232.93 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_cold_high | 338.49 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_cold_high | 428.27 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_cold_high | vdda_retention_v = 1.0797 to 1.0816 (sigma 0.00106) over the samples, schematic | none |  | printed only |
| sa_offset | ff_cold_high | 0.038 mV, schematic | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ff_cold_high | 7.5802 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | ff_hot_low | 167.72 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_hot_low | 268.29 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_hot_low | 299.34 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_hot_low | vdda_retention_v = 0.79561 to 0.79804 (sigma 0.00122) over the samples, schematic | none |  | printed only |
| sa_offset | ff_hot_low | 0.0455 mV, schematic | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ff_hot_low | 7.4239 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | sf_cold_high | 281.96 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | sf_cold_high | 261.86 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | sf_cold_high | 459.61 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | sf_cold_high | vdda_retention_v = 1.0983 to 1.1003 (sigma 0.00106) over the samples, schematic | none |  | printed only |
| sa_offset | sf_cold_high | 0.0505 mV, schematic | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | sf_cold_high | 7.3459 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | sf_cold_high | 242.49 mV, schematic | split_corners | at least 90 mV | meets |
| read_split | sf_cold_high | 242.49 mV, schematic | split_slow | at least 90 mV | meets |
| read_snm | fs_hot_high | 186.03 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | fs_hot_high | 422.62 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | fs_hot_high | 365.21 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | fs_hot_high | vdda_retention_v = 1.0208 to 1.023 (sigma 0.00113) over the samples, schematic | none |  | printed only |
| sa_offset | fs_hot_high | 0.0165 mV, schematic | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | fs_hot_high | 7.9583 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| retention | fs_hot_high | 0.17299 uA, schematic | retention_current | at most 1.5 uA | meets |
| retention | fs_hot_high | 0.17299 uA, schematic | retention_current_stretch (stretch) | at most 0.5 uA | meets (stretch) |
| retention | fs_hot_high | vdda_retention_v = 1.0263, schematic | none |  | printed only |
| read_snm | ff_hot_wcs | 185.65 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_hot_wcs | 383 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_hot_wcs | 366.88 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_hot_wcs | vdda_retention_v = 1.0269 to 1.0293 (sigma 0.00123) over the samples, schematic | none |  | printed only |
| sa_offset | ff_hot_wcs | 0.035 mV, schematic | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ff_hot_wcs | 8.1238 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | ss_cold_bcs | 235.94 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ss_cold_bcs | 190.45 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ss_cold_bcs | 349.8 mV, schematic, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ss_cold_bcs | vdda_retention_v = 0.84601 to 0.84784 (sigma 0.00101) over the samples, schematic | none |  | printed only |
| sa_offset | ss_cold_bcs | 0.0225 mV, schematic | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ss_cold_bcs | 6.6226 mV, schematic, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | ss_cold_bcs | 225.38 mV, schematic | split_corners | at least 90 mV | meets |
| read_split | ss_cold_bcs | 225.38 mV, schematic | split_slow | at least 90 mV | meets |

## Misses and failures

None in this run.
