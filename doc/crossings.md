Typed out by crossings/crossings_table.py through `make crossings`. Edit the script, not this file.

# Crossings

Each block's shortest bench is run once at the crossings of process, supply, temperature and passives that CI leaves out, and each figure is held to the row that judges it at the CI corners. Every figure below comes from one run, `make crossings` on 2026-12-26, commit 74be197, 33.4 CPU-minutes. Benches with mismatch rows ran 3 fixed-seed samples at each crossing, so their sigma is a rough estimate and a figure near its limit needs the full 30-sample run. The other benches ran once with nominal devices. The netlist of each figure is named beside it, and a run that crashed, timed out or printed no figure is listed as failing.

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

- read_split at ss_hot_low, ff_hot_low, sf_cold_high, ss_cold_bcs
- retention at fs_hot_high
- wake_from_clamp at ss_hot_low

## Results

| Bench | Crossing | Figure | Row | Limit | Result |
|---|---|---|---|---|---|
| read_snm | ss_hot_low | 211.38 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ss_hot_low | 231.53 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ss_hot_low | 363.04 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ss_hot_low | vdda_retention_v = 0.89187 to 0.8938 (sigma 0.00108) over the samples, schematic cell on the extracted array's VDDA | none |  | printed only |
| sa_offset | ss_hot_low | 2.1705 mV, extracted column | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ss_hot_low | 8.068 mV, extracted column, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | ss_hot_low | 141.54 mV, extracted column, rows 0 and 15 | split_corners | at least 90 mV | meets |
| read_split | ss_hot_low | 141.54 mV, extracted column, rows 0 and 15 | split_slow | at least 90 mV | meets |
| wake_from_clamp | ss_hot_low | 82.726 ns, extracted column | wake_from_clamp | at most 100 ns | meets |
| wake_from_clamp | ss_hot_low | 0 bits, extracted column | wake_from_clamp_errors | at most 0 bits | meets |
| wake_from_clamp | ss_hot_low | vdda_clamp_v = 0.89623, extracted column | none |  | printed only |
| read_snm | ff_cold_high | 232.93 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_cold_high | 338.49 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_cold_high | 420.52 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_cold_high | vdda_retention_v = 1.0812 to 1.0832 (sigma 0.00111) over the samples, schematic cell on the extracted array's VDDA | none |  | printed only |
| sa_offset | ff_cold_high | 3.5155 mV, extracted column | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ff_cold_high | 9.6525 mV, extracted column, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | ff_hot_low | 167.72 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_hot_low | 268.29 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_hot_low | 299.59 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_hot_low | vdda_retention_v = 0.79726 to 0.79891 (sigma 0.000858) over the samples, schematic cell on the extracted array's VDDA | none |  | printed only |
| sa_offset | ff_hot_low | 2.827 mV, extracted column | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ff_hot_low | 9.0613 mV, extracted column, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | ff_hot_low | 164.93 mV, extracted column, rows 0 and 15 | split_corners | at least 90 mV | meets |
| read_split | ff_hot_low | 164.93 mV, extracted column, rows 0 and 15 | split_slow | at least 90 mV | meets |
| read_snm | sf_cold_high | 281.96 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | sf_cold_high | 261.86 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | sf_cold_high | 445.75 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | sf_cold_high | vdda_retention_v = 1.1011 to 1.1032 (sigma 0.00111) over the samples, schematic cell on the extracted array's VDDA | none |  | printed only |
| sa_offset | sf_cold_high | 3.0315 mV, extracted column | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | sf_cold_high | 9.0421 mV, extracted column, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | sf_cold_high | 175.9 mV, extracted column, rows 0 and 15 | split_corners | at least 90 mV | meets |
| read_split | sf_cold_high | 175.9 mV, extracted column, rows 0 and 15 | split_slow | at least 90 mV | meets |
| read_snm | fs_hot_high | 186.03 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | fs_hot_high | 422.62 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | fs_hot_high | 377.53 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | fs_hot_high | vdda_retention_v = 1.0222 to 1.0242 (sigma 0.0011) over the samples, schematic cell on the extracted array's VDDA | none |  | printed only |
| sa_offset | fs_hot_high | 3.605 mV, extracted column | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | fs_hot_high | 10.696 mV, extracted column, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| retention | fs_hot_high | 0.23654 uA, extracted column | retention_current | at most 1.5 uA | meets |
| retention | fs_hot_high | 0.23654 uA, extracted column | retention_current_stretch (stretch) | at most 0.5 uA | meets (stretch) |
| retention | fs_hot_high | vdda_retention_v = 1.0265, extracted column | none |  | printed only |
| read_snm | ff_hot_wcs | 185.65 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ff_hot_wcs | 383 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ff_hot_wcs | 371.09 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ff_hot_wcs | vdda_retention_v = 1.0286 to 1.0303 (sigma 0.00086) over the samples, schematic cell on the extracted array's VDDA | none |  | printed only |
| sa_offset | ff_hot_wcs | 3.8095 mV, extracted column | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ff_hot_wcs | 10.852 mV, extracted column, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_snm | ss_cold_bcs | 235.94 mV, schematic, 3sigma of 3 samples | read_snm | at least 60 mV | meets |
| write_margin | ss_cold_bcs | 190.45 mV, schematic, 3sigma of 3 samples | write_margin | at least 0 mV | meets |
| hold_snm | ss_cold_bcs | 351.55 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples | hold_snm_retention | at least 80 mV | meets |
| hold_snm | ss_cold_bcs | vdda_retention_v = 0.84881 to 0.85088 (sigma 0.00114) over the samples, schematic cell on the extracted array's VDDA | none |  | printed only |
| sa_offset | ss_cold_bcs | 1.8485 mV, extracted column | sa_offset_nominal | at most 5 mV | meets |
| sa_offset | ss_cold_bcs | 6.8056 mV, extracted column, sigma of 3 samples | sa_offset_sigma | at most 12 mV | meets |
| read_split | ss_cold_bcs | 143.72 mV, extracted column, rows 0 and 15 | split_corners | at least 90 mV | meets |
| read_split | ss_cold_bcs | 143.72 mV, extracted column, rows 0 and 15 | split_slow | at least 90 mV | meets |

## Misses and failures

None in this run.
