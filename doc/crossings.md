<!-- Written by `python3 -m howspark.sizing crossings` from howspark/sizing/crossings.py; do not edit. -->
# Corner crossings

The specification's three corners (tt, slow and fast) do not bound every combination of the kit's
corner sections. This study runs the pulse cases short, long_low and long_high of the written
uwb_pulser, with vtune from tune_dac's operating point as on the signoff benches, at every
combination of MOS (ss, ff), HBT, RES and CAP (wcs, bcs), temperature (-40 and 125 C) and supply
(1.08 and 1.32 V), and at tt. For each binding row it then reruns the worst combination with the
MOS section at sf and at fs (with typical diodes, as the kit has no skewed diode section) and at
27 C. Every figure below comes from one run of `python3 -m howspark.sizing crossings` at commit 29f9f26: 106 corners,
424 runs. The 318 pulse runs of build/earlier_crossings_a9c770f.json were read back, not run again; that file records no commit, and 0 pulse runs were run at 29f9f26.

## Runs that stopped

A run that stopped gives no figure, so the rows' worst values below leave it out, and the study
fails until it runs through.

- short at ff_hbcs_rwcs_cbcs_27c_1v32: build/crossings/pulse/short/ff_hbcs_rwcs_cbcs_27c_1v32/pulse/run.sp: ngspice exited with 1; see build/crossings/pulse/short/ff_hbcs_rwcs_cbcs_27c_1v32/pulse/run.log

## Worst value of each binding row

| row | limit | worst | at | margin | least margin at the locked corners |
|---|---|---|---|---|---|
| short_band_low | >= 3.1 | 5.157 | ff_hbcs_rbcs_cwcs_125c_1v32 | +66.4 % | +90.6 % |
| short_band_high | <= 10.6 | 10.68 | ss_hbcs_rbcs_cbcs_m40c_1v32 | -0.7 % | +3.7 % |
| short_fwhm | <= 500 | 529.3 | ff_hwcs_rwcs_cbcs_m40c_1v08 | -5.9 % | +24.2 % |
| short_vpp | >= 200 | 266.9 | sf_hbcs_rwcs_cbcs_m40c_1v08 | +33.5 % | +116.5 % |
| short_power | <= 6 | 3.614 | ff_hbcs_rbcs_cbcs_125c_1v32 | +39.8 % | +42.3 % |
| short_vce | <= 1.5 | 1.436 | fs_hbcs_rbcs_cwcs_125c_1v32 | +4.2 % | +15.7 % |
| short_polarity | >= 1 | 1 | ff_hbcs_rbcs_cbcs_125c_1v08 | +0.0 % | +0.0 % |
| low_band_low | >= 6 | 5.764 | sf_hwcs_rbcs_cwcs_125c_1v32 | -3.9 % | +19.0 % |
| low_band_high | <= 8.5 | 20.23 | ss_hbcs_rwcs_cbcs_125c_1v32 | -138.0 % | +6.8 % |
| low_fwhm_min | >= 1500 | 1295 | ss_hbcs_rbcs_cwcs_m40c_1v08 | -13.6 % | +37.5 % |
| low_fwhm_max | <= 2500 | 2949 | ff_hwcs_rwcs_cwcs_125c_1v08 | -18.0 % | +14.6 % |
| low_vpp | >= 200 | 273.5 | ff_hbcs_rwcs_cbcs_m40c_1v08 | +36.7 % | +138.3 % |
| low_power | <= 6 | 7.214 | ff_hwcs_rbcs_cbcs_125c_1v32 | -20.2 % | +12.1 % |
| low_vce | <= 1.5 | 1.437 | fs_hbcs_rbcs_cwcs_125c_1v32 | +4.2 % | +15.7 % |
| low_polarity | >= 1 | 1 | ff_hbcs_rbcs_cbcs_125c_1v08 | +0.0 % | +0.0 % |
| high_band_low | >= 7.25 | 6.453 | sf_hwcs_rbcs_cwcs_125c_1v32 | -11.0 % | +15.6 % |
| high_band_high | <= 10.25 | 24.88 | ff_hbcs_rbcs_cbcs_27c_1v32 | -142.8 % | +8.1 % |
| high_fwhm_min | >= 1500 | 1284 | ss_hbcs_rbcs_cwcs_m40c_1v08 | -14.4 % | +36.7 % |
| high_fwhm_max | <= 2500 | 2948 | ff_hwcs_rwcs_cbcs_125c_1v08 | -17.9 % | +15.5 % |
| high_vpp | >= 200 | 342.1 | ff_hbcs_rwcs_cbcs_m40c_1v08 | +71.1 % | +191.4 % |
| high_power | <= 6 | 7.218 | ff_hwcs_rbcs_cbcs_125c_1v32 | -20.3 % | +12.1 % |
| high_vce | <= 1.5 | 1.437 | fs_hbcs_rbcs_cwcs_125c_1v32 | +4.2 % | +15.7 % |
| high_polarity | >= 1 | 1 | ff_hbcs_rbcs_cbcs_125c_1v08 | +0.0 % | +0.0 % |

## Added sign-off corners

A corner holds a row's worst value when its own value is within 2 percent of it, or
within one spectral line (0.1 GHz) for a frequency. These are the fewest corners that, with
the locked ones, hold every row, and signoff/pulser.toml adds them.

| corner | sections | rows whose worst it holds |
|---|---|---|
| ff_hbcs_rbcs_cbcs_27c_1v32 | ff MOS, bcs HBT, bcs RES, bcs CAP, 27 C, 1.32 V | high_band_high, high_polarity, low_polarity, short_polarity, short_power |
| ff_hbcs_rwcs_cbcs_m40c_1v08 | ff MOS, bcs HBT, wcs RES, bcs CAP, -40 C, 1.08 V | high_polarity, high_vpp, low_polarity, low_vpp, short_polarity, short_vpp |
| ff_hwcs_rbcs_cbcs_125c_1v32 | ff MOS, wcs HBT, bcs RES, bcs CAP, 125 C, 1.32 V | high_band_low, high_polarity, high_power, high_vce, low_band_low, low_polarity, low_power, low_vce, short_band_low, short_polarity, short_vce |
| ff_hwcs_rwcs_cbcs_125c_1v08 | ff MOS, wcs HBT, wcs RES, bcs CAP, 125 C, 1.08 V | high_fwhm_max, high_polarity, low_fwhm_max, low_polarity, short_polarity |
| ff_hwcs_rwcs_cbcs_m40c_1v08 | ff MOS, wcs HBT, wcs RES, bcs CAP, -40 C, 1.08 V | high_polarity, high_vpp, low_polarity, short_fwhm, short_polarity |
| fs_hbcs_rwcs_cbcs_125c_1v32 | fs MOS, bcs HBT, wcs RES, bcs CAP, 125 C, 1.32 V | high_polarity, high_vce, low_band_high, low_polarity, low_vce, short_polarity, short_vce |
| ss_hbcs_rbcs_cbcs_m40c_1v08 | ss MOS, bcs HBT, bcs RES, bcs CAP, -40 C, 1.08 V | high_fwhm_min, high_polarity, low_fwhm_min, low_polarity, short_polarity |
| ss_hbcs_rbcs_cbcs_m40c_1v32 | ss MOS, bcs HBT, bcs RES, bcs CAP, -40 C, 1.32 V | high_polarity, low_polarity, short_band_high, short_polarity |

In signoff/pulser.toml they read:

```toml
[[corner]]
name = "ff_hbcs_rbcs_cbcs_27c_1v32"
process = "ff"
vdd = 1.32
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hbcs_rwcs_cbcs_m40c_1v08"
process = "ff"
vdd = 1.08
temp = -40
res = "wcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hwcs_rbcs_cbcs_125c_1v32"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "ff_hwcs_rwcs_cbcs_125c_1v08"
process = "ff"
vdd = 1.08
temp = 125
res = "wcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "ff_hwcs_rwcs_cbcs_m40c_1v08"
process = "ff"
vdd = 1.08
temp = -40
res = "wcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "fs_hbcs_rwcs_cbcs_125c_1v32"
process = "fs"
vdd = 1.32
temp = 125
res = "wcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_hbcs_rbcs_cbcs_m40c_1v08"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_hbcs_rbcs_cbcs_m40c_1v32"
process = "ss"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
```

Rows that fail somewhere in the study:

- short_band_high: 10.68 at ss_hbcs_rbcs_cbcs_m40c_1v32 (-0.7 %)
- short_fwhm: 529.3 at ff_hwcs_rwcs_cbcs_m40c_1v08 (-5.9 %)
- low_band_low: 5.764 at sf_hwcs_rbcs_cwcs_125c_1v32 (-3.9 %)
- low_band_high: 20.23 at ss_hbcs_rwcs_cbcs_125c_1v32 (-138.0 %)
- low_fwhm_min: 1295 at ss_hbcs_rbcs_cwcs_m40c_1v08 (-13.6 %)
- low_fwhm_max: 2949 at ff_hwcs_rwcs_cwcs_125c_1v08 (-18.0 %)
- low_power: 7.214 at ff_hwcs_rbcs_cbcs_125c_1v32 (-20.2 %)
- high_band_low: 6.453 at sf_hwcs_rbcs_cwcs_125c_1v32 (-11.0 %)
- high_band_high: 24.88 at ff_hbcs_rbcs_cbcs_27c_1v32 (-142.8 %)
- high_fwhm_min: 1284 at ss_hbcs_rbcs_cwcs_m40c_1v08 (-14.4 %)
- high_fwhm_max: 2948 at ff_hwcs_rwcs_cbcs_125c_1v08 (-17.9 %)
- high_power: 7.218 at ff_hwcs_rbcs_cbcs_125c_1v32 (-20.3 %)

## Solver check at the added corners

The study runs at the pulse benches' maximum step of 2.5 ps. At each added corner the three
cases run again at 0.25 ps, and vpp, FWHM and power must agree within 2 percent, the
peak and band edges within one spectral line.

| case | corner | worst of vpp, FWHM, power | spectral lines apart | 2 percent, one line |
|---|---|---|---|---|
| long_high | ff_hbcs_rbcs_cbcs_27c_1v32 | 2.00 % | 157.20 | fails |
| long_high | ff_hbcs_rwcs_cbcs_m40c_1v08 | 1.21 % | 1.03 | fails |
| long_high | ff_hwcs_rbcs_cbcs_125c_1v32 | 3.20 % | 8.10 | fails |
| long_high | ff_hwcs_rwcs_cbcs_125c_1v08 | 0.68 % | 0.90 | holds |
| long_high | ff_hwcs_rwcs_cbcs_m40c_1v08 | 1.73 % | 1.00 | holds |
| long_high | fs_hbcs_rwcs_cbcs_125c_1v32 | 4.12 % | 7.85 | fails |
| long_high | ss_hbcs_rbcs_cbcs_m40c_1v08 | 1.54 % | 1.09 | fails |
| long_high | ss_hbcs_rbcs_cbcs_m40c_1v32 | 1.31 % | 0.66 | holds |
| long_low | ff_hbcs_rbcs_cbcs_27c_1v32 | 1.41 % | 1.09 | fails |
| long_low | ff_hbcs_rwcs_cbcs_m40c_1v08 | 0.73 % | 1.00 | holds |
| long_low | ff_hwcs_rbcs_cbcs_125c_1v32 | 2.37 % | 5.43 | fails |
| long_low | ff_hwcs_rwcs_cbcs_125c_1v08 | 1.38 % | 1.00 | holds |
| long_low | ff_hwcs_rwcs_cbcs_m40c_1v08 | 0.61 % | 0.57 | holds |
| long_low | fs_hbcs_rwcs_cbcs_125c_1v32 | 2.73 % | 125.13 | fails |
| long_low | ss_hbcs_rbcs_cbcs_m40c_1v08 | 0.89 % | 0.39 | holds |
| long_low | ss_hbcs_rbcs_cbcs_m40c_1v32 | 0.44 % | 0.23 | holds |
| short | ff_hbcs_rbcs_cbcs_27c_1v32 | 2.16 % | 0.42 | fails |
| short | ff_hbcs_rwcs_cbcs_m40c_1v08 | 0.94 % | 1.00 | holds |
| short | ff_hwcs_rbcs_cbcs_125c_1v32 | 1.81 % | 1.08 | fails |
| short | ff_hwcs_rwcs_cbcs_125c_1v08 | 0.71 % | 0.42 | holds |
| short | ff_hwcs_rwcs_cbcs_m40c_1v08 | 0.89 % | 1.00 | holds |
| short | fs_hbcs_rwcs_cbcs_125c_1v32 | 2.98 % | 1.00 | fails |
| short | ss_hbcs_rbcs_cbcs_m40c_1v08 | 1.10 % | 0.43 | holds |
| short | ss_hbcs_rbcs_cbcs_m40c_1v32 | 1.27 % | 0.29 | holds |

## Stress

The largest npn13G2 collector-emitter voltage (VCE, vce_max_v) and the largest |VGS| of either
varactor (VGS, varactor_vgs_max_v) in each run, in volts.

| corner | short VCE | short VGS | long_low VCE | long_low VGS | long_high VCE | long_high VGS |
|---|---|---|---|---|---|---|
| ff_hbcs_rbcs_cbcs_125c_1v08 | 1.193 | 1.430 | 1.193 | 1.459 | 1.194 | 0.389 |
| ff_hbcs_rbcs_cbcs_125c_1v32 | 1.435 | 1.730 | 1.434 | 1.753 | 1.435 | 0.443 |
| ff_hbcs_rbcs_cbcs_27c_1v08 | 1.160 | 1.395 | 1.160 | 1.411 | 1.160 | 0.357 |
| ff_hbcs_rbcs_cbcs_27c_1v32 | 1.400 | 1.727 | 1.400 | 1.757 | 1.401 | 0.459 |
| ff_hbcs_rbcs_cbcs_m40c_1v08 | 1.025 | 1.343 | 1.025 | 1.350 | 1.025 | 0.304 |
| ff_hbcs_rbcs_cbcs_m40c_1v32 (fast) | 1.259 | 1.712 | 1.259 | 1.749 | 1.260 | 0.461 |
| ff_hbcs_rbcs_cwcs_125c_1v08 | 1.193 | 1.422 | 1.193 | 1.451 | 1.194 | 0.381 |
| ff_hbcs_rbcs_cwcs_125c_1v32 | 1.435 | 1.725 | 1.434 | 1.747 | 1.435 | 0.439 |
| ff_hbcs_rbcs_cwcs_27c_1v32 | 1.400 | 1.721 | 1.400 | 1.751 | 1.401 | 0.452 |
| ff_hbcs_rbcs_cwcs_m40c_1v08 | 1.025 | 1.332 | 1.025 | 1.338 | 1.025 | 0.289 |
| ff_hbcs_rbcs_cwcs_m40c_1v32 | 1.259 | 1.702 | 1.259 | 1.741 | 1.260 | 0.449 |
| ff_hbcs_rwcs_cbcs_125c_1v08 | 1.191 | 1.439 | 1.191 | 1.453 | 1.192 | 0.384 |
| ff_hbcs_rwcs_cbcs_125c_1v32 | 1.436 | 1.727 | 1.436 | 1.747 | 1.437 | 0.440 |
| ff_hbcs_rwcs_cbcs_27c_1v08 | 1.159 | 1.387 | 1.159 | 1.400 | 1.159 | 0.347 |
| ff_hbcs_rwcs_cbcs_27c_1v32 | stopped | stopped | 1.396 | 1.750 | 1.397 | 0.454 |
| ff_hbcs_rwcs_cbcs_m40c_1v08 | 1.023 | 1.331 | 1.022 | 1.341 | 1.022 | 0.296 |
| ff_hbcs_rwcs_cbcs_m40c_1v32 | 1.257 | 1.722 | 1.257 | 1.739 | 1.258 | 0.453 |
| ff_hbcs_rwcs_cwcs_125c_1v08 | 1.191 | 1.428 | 1.191 | 1.444 | 1.192 | 0.374 |
| ff_hbcs_rwcs_cwcs_125c_1v32 | 1.436 | 1.719 | 1.436 | 1.741 | 1.437 | 0.435 |
| ff_hbcs_rwcs_cwcs_27c_1v32 | 1.395 | 1.716 | 1.396 | 1.743 | 1.397 | 0.445 |
| ff_hbcs_rwcs_cwcs_m40c_1v08 | 1.023 | 1.320 | 1.022 | 1.328 | 1.022 | 0.280 |
| ff_hbcs_rwcs_cwcs_m40c_1v32 | 1.257 | 1.707 | 1.257 | 1.727 | 1.258 | 0.439 |
| ff_hwcs_rbcs_cbcs_125c_1v08 | 1.169 | 1.426 | 1.168 | 1.451 | 1.169 | 0.377 |
| ff_hwcs_rbcs_cbcs_125c_1v32 | 1.414 | 1.729 | 1.414 | 1.742 | 1.415 | 0.433 |
| ff_hwcs_rbcs_cbcs_27c_1v32 | 1.373 | 1.737 | 1.373 | 1.761 | 1.374 | 0.456 |
| ff_hwcs_rbcs_cbcs_m40c_1v08 | 1.022 | 1.360 | 1.024 | 1.370 | 1.014 | 0.310 |
| ff_hwcs_rbcs_cbcs_m40c_1v32 | 1.233 | 1.741 | 1.233 | 1.766 | 1.234 | 0.466 |
| ff_hwcs_rbcs_cwcs_125c_1v08 | 1.169 | 1.416 | 1.169 | 1.444 | 1.169 | 0.370 |
| ff_hwcs_rbcs_cwcs_125c_1v32 | 1.414 | 1.724 | 1.414 | 1.739 | 1.415 | 0.429 |
| ff_hwcs_rbcs_cwcs_27c_1v32 | 1.373 | 1.732 | 1.373 | 1.756 | 1.374 | 0.451 |
| ff_hwcs_rbcs_cwcs_m40c_1v08 | 1.020 | 1.348 | 1.022 | 1.357 | 1.012 | 0.296 |
| ff_hwcs_rbcs_cwcs_m40c_1v32 | 1.233 | 1.729 | 1.233 | 1.760 | 1.234 | 0.459 |
| ff_hwcs_rwcs_cbcs_125c_1v08 | 1.166 | 1.436 | 1.166 | 1.448 | 1.166 | 0.374 |
| ff_hwcs_rwcs_cbcs_125c_1v32 | 1.409 | 1.724 | 1.409 | 1.741 | 1.410 | 0.431 |
| ff_hwcs_rwcs_cbcs_27c_1v08 | 1.135 | 1.400 | 1.135 | 1.415 | 1.135 | 0.350 |
| ff_hwcs_rwcs_cbcs_m40c_1v08 | 1.006 | 1.349 | 1.008 | 1.361 | 0.999 | 0.303 |
| ff_hwcs_rwcs_cbcs_m40c_1v32 | 1.230 | 1.751 | 1.230 | 1.762 | 1.230 | 0.461 |
| ff_hwcs_rwcs_cwcs_125c_1v08 | 1.166 | 1.426 | 1.166 | 1.440 | 1.166 | 0.365 |
| ff_hwcs_rwcs_cwcs_125c_1v32 | 1.409 | 1.717 | 1.409 | 1.736 | 1.410 | 0.427 |
| ff_hwcs_rwcs_cwcs_27c_1v08 | 1.135 | 1.387 | 1.135 | 1.400 | 1.135 | 0.335 |
| ff_hwcs_rwcs_cwcs_m40c_1v08 | 1.004 | 1.336 | 1.006 | 1.348 | 0.997 | 0.288 |
| ff_hwcs_rwcs_cwcs_m40c_1v32 | 1.230 | 1.742 | 1.230 | 1.755 | 1.230 | 0.453 |
| fs_hbcs_rbcs_cbcs_125c_1v08 | 1.192 | 1.428 | 1.192 | 1.456 | 1.192 | 0.398 |
| fs_hbcs_rbcs_cbcs_125c_1v32 | 1.436 | 1.729 | 1.437 | 1.751 | 1.437 | 0.451 |
| fs_hbcs_rbcs_cbcs_m40c_1v32 | 1.250 | 1.712 | 1.249 | 1.748 | 1.250 | 0.470 |
| fs_hbcs_rbcs_cwcs_125c_1v32 | 1.436 | 1.724 | 1.437 | 1.746 | 1.437 | 0.447 |
| fs_hbcs_rbcs_cwcs_m40c_1v08 | 1.022 | 1.330 | 1.022 | 1.336 | 1.022 | 0.287 |
| fs_hbcs_rwcs_cbcs_125c_1v32 | 1.430 | 1.725 | 1.430 | 1.745 | 1.430 | 0.448 |
| fs_hbcs_rwcs_cbcs_m40c_1v08 | 1.020 | 1.330 | 1.021 | 1.339 | 1.021 | 0.294 |
| fs_hbcs_rwcs_cwcs_125c_1v32 | 1.430 | 1.717 | 1.430 | 1.740 | 1.430 | 0.443 |
| fs_hwcs_rbcs_cbcs_125c_1v32 | 1.410 | 1.728 | 1.410 | 1.741 | 1.411 | 0.440 |
| fs_hwcs_rbcs_cbcs_m40c_1v32 | 1.228 | 1.736 | 1.228 | 1.764 | 1.229 | 0.475 |
| fs_hwcs_rbcs_cwcs_125c_1v32 | 1.410 | 1.723 | 1.410 | 1.738 | 1.411 | 0.437 |
| fs_hwcs_rwcs_cbcs_125c_1v08 | 1.165 | 1.433 | 1.165 | 1.446 | 1.165 | 0.383 |
| fs_hwcs_rwcs_cbcs_m40c_1v08 | 1.005 | 1.347 | 1.007 | 1.359 | 0.998 | 0.301 |
| fs_hwcs_rwcs_cwcs_125c_1v08 | 1.165 | 1.423 | 1.165 | 1.438 | 1.165 | 0.374 |
| sf_hbcs_rbcs_cbcs_125c_1v08 | 1.192 | 1.429 | 1.191 | 1.458 | 1.192 | 0.391 |
| sf_hbcs_rbcs_cbcs_125c_1v32 | 1.431 | 1.728 | 1.431 | 1.753 | 1.431 | 0.442 |
| sf_hbcs_rbcs_cbcs_m40c_1v32 | 1.252 | 1.712 | 1.253 | 1.749 | 1.254 | 0.464 |
| sf_hbcs_rbcs_cwcs_125c_1v32 | 1.431 | 1.723 | 1.431 | 1.747 | 1.431 | 0.439 |
| sf_hbcs_rbcs_cwcs_m40c_1v08 | 1.023 | 1.329 | 1.022 | 1.338 | 1.022 | 0.289 |
| sf_hbcs_rwcs_cbcs_125c_1v32 | 1.435 | 1.722 | 1.435 | 1.747 | 1.436 | 0.439 |
| sf_hbcs_rwcs_cbcs_m40c_1v08 | 1.020 | 1.330 | 1.021 | 1.340 | 1.021 | 0.296 |
| sf_hbcs_rwcs_cwcs_125c_1v32 | 1.435 | 1.713 | 1.435 | 1.741 | 1.436 | 0.435 |
| sf_hwcs_rbcs_cbcs_125c_1v32 | 1.414 | 1.728 | 1.414 | 1.742 | 1.414 | 0.432 |
| sf_hwcs_rbcs_cbcs_m40c_1v32 | 1.227 | 1.735 | 1.228 | 1.765 | 1.228 | 0.468 |
| sf_hwcs_rbcs_cwcs_125c_1v32 | 1.414 | 1.723 | 1.414 | 1.738 | 1.414 | 0.429 |
| sf_hwcs_rwcs_cbcs_125c_1v08 | 1.165 | 1.428 | 1.165 | 1.447 | 1.165 | 0.376 |
| sf_hwcs_rwcs_cbcs_m40c_1v08 | 1.005 | 1.347 | 1.008 | 1.361 | 0.999 | 0.303 |
| sf_hwcs_rwcs_cwcs_125c_1v08 | 1.165 | 1.418 | 1.165 | 1.439 | 1.165 | 0.368 |
| ss_hbcs_rbcs_cbcs_125c_1v08 | 1.191 | 1.427 | 1.191 | 1.455 | 1.191 | 0.400 |
| ss_hbcs_rbcs_cbcs_125c_1v32 | 1.434 | 1.727 | 1.435 | 1.751 | 1.435 | 0.452 |
| ss_hbcs_rbcs_cbcs_27c_1v32 | 1.397 | 1.726 | 1.396 | 1.755 | 1.397 | 0.470 |
| ss_hbcs_rbcs_cbcs_m40c_1v08 | 1.023 | 1.338 | 1.022 | 1.348 | 1.022 | 0.302 |
| ss_hbcs_rbcs_cbcs_m40c_1v32 | 1.258 | 1.711 | 1.258 | 1.747 | 1.259 | 0.472 |
| ss_hbcs_rbcs_cwcs_125c_1v08 | 1.191 | 1.419 | 1.191 | 1.447 | 1.191 | 0.391 |
| ss_hbcs_rbcs_cwcs_125c_1v32 | 1.434 | 1.722 | 1.435 | 1.745 | 1.435 | 0.448 |
| ss_hbcs_rbcs_cwcs_27c_1v08 | 1.162 | 1.369 | 1.161 | 1.394 | 1.161 | 0.344 |
| ss_hbcs_rbcs_cwcs_m40c_1v08 | 1.023 | 1.326 | 1.022 | 1.336 | 1.022 | 0.286 |
| ss_hbcs_rbcs_cwcs_m40c_1v32 | 1.259 | 1.702 | 1.259 | 1.739 | 1.259 | 0.460 |
| ss_hbcs_rwcs_cbcs_125c_1v08 | 1.188 | 1.425 | 1.188 | 1.450 | 1.188 | 0.395 |
| ss_hbcs_rwcs_cbcs_125c_1v32 | 1.431 | 1.720 | 1.431 | 1.746 | 1.431 | 0.449 |
| ss_hbcs_rwcs_cbcs_27c_1v32 | 1.397 | 1.713 | 1.397 | 1.749 | 1.397 | 0.465 |
| ss_hbcs_rwcs_cbcs_m40c_1v08 | 1.021 | 1.329 | 1.020 | 1.339 | 1.020 | 0.294 |
| ss_hbcs_rwcs_cbcs_m40c_1v32 | 1.255 | 1.704 | 1.255 | 1.737 | 1.256 | 0.465 |
| ss_hbcs_rwcs_cwcs_125c_1v08 | 1.188 | 1.411 | 1.188 | 1.441 | 1.188 | 0.385 |
| ss_hbcs_rwcs_cwcs_125c_1v32 | 1.431 | 1.712 | 1.431 | 1.740 | 1.431 | 0.444 |
| ss_hbcs_rwcs_cwcs_m40c_1v08 | 1.021 | 1.318 | 1.020 | 1.326 | 1.020 | 0.278 |
| ss_hbcs_rwcs_cwcs_m40c_1v32 | 1.255 | 1.684 | 1.255 | 1.725 | 1.256 | 0.449 |
| ss_hwcs_rbcs_cbcs_125c_1v08 | 1.167 | 1.420 | 1.167 | 1.447 | 1.167 | 0.387 |
| ss_hwcs_rbcs_cbcs_125c_1v32 | 1.410 | 1.726 | 1.410 | 1.741 | 1.410 | 0.442 |
| ss_hwcs_rbcs_cbcs_m40c_1v08 | 1.020 | 1.354 | 1.023 | 1.367 | 1.012 | 0.308 |
| ss_hwcs_rbcs_cbcs_m40c_1v32 | 1.232 | 1.734 | 1.232 | 1.764 | 1.233 | 0.476 |
| ss_hwcs_rbcs_cwcs_125c_1v08 | 1.167 | 1.413 | 1.167 | 1.441 | 1.167 | 0.380 |
| ss_hwcs_rbcs_cwcs_125c_1v32 | 1.410 | 1.722 | 1.410 | 1.737 | 1.411 | 0.439 |
| ss_hwcs_rbcs_cwcs_m40c_1v08 | 1.018 | 1.342 | 1.021 | 1.354 | 1.011 | 0.294 |
| ss_hwcs_rbcs_cwcs_m40c_1v32 | 1.232 | 1.727 | 1.233 | 1.758 | 1.233 | 0.469 |
| ss_hwcs_rwcs_cbcs_125c_1v08 | 1.164 | 1.424 | 1.164 | 1.445 | 1.164 | 0.385 |
| ss_hwcs_rwcs_cbcs_125c_1v32 | 1.410 | 1.720 | 1.409 | 1.739 | 1.410 | 0.441 |
| ss_hwcs_rwcs_cbcs_m40c_1v08 | 1.004 | 1.346 | 1.007 | 1.358 | 0.998 | 0.301 |
| ss_hwcs_rwcs_cbcs_m40c_1v32 | 1.230 | 1.743 | 1.230 | 1.760 | 1.230 | 0.472 |
| ss_hwcs_rwcs_cwcs_125c_1v08 (slow) | 1.164 | 1.413 | 1.164 | 1.437 | 1.164 | 0.376 |
| ss_hwcs_rwcs_cwcs_125c_1v32 | 1.410 | 1.715 | 1.410 | 1.735 | 1.410 | 0.437 |
| ss_hwcs_rwcs_cwcs_m40c_1v08 | 1.002 | 1.334 | 1.005 | 1.345 | 0.996 | 0.286 |
| ss_hwcs_rwcs_cwcs_m40c_1v32 | 1.231 | 1.731 | 1.230 | 1.753 | 1.230 | 0.463 |
| tt | 1.264 | 1.576 | 1.265 | 1.600 | 1.265 | 0.426 |

## tune_dac

The static bench at every corner of the study.

| corner | monotonic | DNL (LSB) | code 0 (V) | code 31 (V) | Rout code 0 (kohm) | Rout code 31 (kohm) |
|---|---|---|---|---|---|---|
| ff_hbcs_rbcs_cbcs_125c_1v08 | 1 | 0.011 | 0.0000 | 1.0461 | 4.71 | 12.03 |
| ff_hbcs_rbcs_cbcs_125c_1v32 | 1 | 0.007 | 0.0000 | 1.2787 | 3.77 | 10.14 |
| ff_hbcs_rbcs_cbcs_27c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.93 | 11.41 |
| ff_hbcs_rbcs_cbcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.08 | 9.47 |
| ff_hbcs_rbcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 10.86 |
| ff_hbcs_rbcs_cbcs_m40c_1v32 (fast) | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 8.92 |
| ff_hbcs_rbcs_cwcs_125c_1v08 | 1 | 0.011 | 0.0000 | 1.0461 | 4.71 | 12.03 |
| ff_hbcs_rbcs_cwcs_125c_1v32 | 1 | 0.007 | 0.0000 | 1.2787 | 3.77 | 10.14 |
| ff_hbcs_rbcs_cwcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.08 | 9.47 |
| ff_hbcs_rbcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 10.86 |
| ff_hbcs_rbcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 8.92 |
| ff_hbcs_rwcs_cbcs_125c_1v08 | 1 | 0.013 | 0.0000 | 1.0461 | 4.71 | 12.52 |
| ff_hbcs_rwcs_cbcs_125c_1v32 | 1 | 0.009 | 0.0000 | 1.2787 | 3.77 | 10.63 |
| ff_hbcs_rwcs_cbcs_27c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.93 | 11.91 |
| ff_hbcs_rwcs_cbcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.08 | 9.96 |
| ff_hbcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 11.35 |
| ff_hbcs_rwcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 9.41 |
| ff_hbcs_rwcs_cwcs_125c_1v08 | 1 | 0.013 | 0.0000 | 1.0461 | 4.71 | 12.52 |
| ff_hbcs_rwcs_cwcs_125c_1v32 | 1 | 0.009 | 0.0000 | 1.2787 | 3.77 | 10.63 |
| ff_hbcs_rwcs_cwcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.08 | 9.96 |
| ff_hbcs_rwcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 11.35 |
| ff_hbcs_rwcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 9.41 |
| ff_hwcs_rbcs_cbcs_125c_1v08 | 1 | 0.011 | 0.0000 | 1.0461 | 4.71 | 12.03 |
| ff_hwcs_rbcs_cbcs_125c_1v32 | 1 | 0.007 | 0.0000 | 1.2787 | 3.77 | 10.14 |
| ff_hwcs_rbcs_cbcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.08 | 9.47 |
| ff_hwcs_rbcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 10.86 |
| ff_hwcs_rbcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 8.92 |
| ff_hwcs_rbcs_cwcs_125c_1v08 | 1 | 0.011 | 0.0000 | 1.0461 | 4.71 | 12.03 |
| ff_hwcs_rbcs_cwcs_125c_1v32 | 1 | 0.007 | 0.0000 | 1.2787 | 3.77 | 10.14 |
| ff_hwcs_rbcs_cwcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.08 | 9.47 |
| ff_hwcs_rbcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 10.86 |
| ff_hwcs_rbcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 8.92 |
| ff_hwcs_rwcs_cbcs_125c_1v08 | 1 | 0.013 | 0.0000 | 1.0461 | 4.71 | 12.52 |
| ff_hwcs_rwcs_cbcs_125c_1v32 | 1 | 0.009 | 0.0000 | 1.2787 | 3.77 | 10.63 |
| ff_hwcs_rwcs_cbcs_27c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.93 | 11.91 |
| ff_hwcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 11.35 |
| ff_hwcs_rwcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 9.41 |
| ff_hwcs_rwcs_cwcs_125c_1v08 | 1 | 0.013 | 0.0000 | 1.0461 | 4.71 | 12.52 |
| ff_hwcs_rwcs_cwcs_125c_1v32 | 1 | 0.009 | 0.0000 | 1.2787 | 3.77 | 10.63 |
| ff_hwcs_rwcs_cwcs_27c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.93 | 11.91 |
| ff_hwcs_rwcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.63 | 11.35 |
| ff_hwcs_rwcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 9.41 |
| fs_hbcs_rbcs_cbcs_125c_1v08 | 1 | 0.004 | 0.0000 | 1.0462 | 4.81 | 15.85 |
| fs_hbcs_rbcs_cbcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2788 | 3.77 | 12.93 |
| fs_hbcs_rbcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 11.09 |
| fs_hbcs_rbcs_cwcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2788 | 3.77 | 12.93 |
| fs_hbcs_rbcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.75 | 14.06 |
| fs_hbcs_rwcs_cbcs_125c_1v32 | 1 | 0.003 | 0.0000 | 1.2788 | 3.77 | 13.44 |
| fs_hbcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.75 | 14.56 |
| fs_hbcs_rwcs_cwcs_125c_1v32 | 1 | 0.003 | 0.0000 | 1.2788 | 3.77 | 13.44 |
| fs_hwcs_rbcs_cbcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2788 | 3.77 | 12.93 |
| fs_hwcs_rbcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.75 | 11.09 |
| fs_hwcs_rbcs_cwcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2788 | 3.77 | 12.93 |
| fs_hwcs_rwcs_cbcs_125c_1v08 | 1 | 0.004 | 0.0000 | 1.0462 | 4.81 | 16.26 |
| fs_hwcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 3.75 | 14.56 |
| fs_hwcs_rwcs_cwcs_125c_1v08 | 1 | 0.004 | 0.0000 | 1.0462 | 4.81 | 16.26 |
| sf_hbcs_rbcs_cbcs_125c_1v08 | 1 | 0.003 | 0.0000 | 1.0462 | 5.13 | 13.24 |
| sf_hbcs_rbcs_cbcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2787 | 3.84 | 11.13 |
| sf_hbcs_rbcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.81 | 9.69 |
| sf_hbcs_rbcs_cwcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2787 | 3.84 | 11.13 |
| sf_hbcs_rbcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.07 | 11.93 |
| sf_hbcs_rwcs_cbcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2787 | 3.84 | 11.64 |
| sf_hbcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.07 | 12.42 |
| sf_hbcs_rwcs_cwcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2787 | 3.84 | 11.64 |
| sf_hwcs_rbcs_cbcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2787 | 3.84 | 11.13 |
| sf_hwcs_rbcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.81 | 9.69 |
| sf_hwcs_rbcs_cwcs_125c_1v32 | 1 | 0.002 | 0.0000 | 1.2787 | 3.84 | 11.13 |
| sf_hwcs_rwcs_cbcs_125c_1v08 | 1 | 0.004 | 0.0000 | 1.0462 | 5.13 | 13.75 |
| sf_hwcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.07 | 12.42 |
| sf_hwcs_rwcs_cwcs_125c_1v08 | 1 | 0.004 | 0.0000 | 1.0462 | 5.13 | 13.75 |
| ss_hbcs_rbcs_cbcs_125c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.08 |
| ss_hbcs_rbcs_cbcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 13.79 |
| ss_hbcs_rbcs_cbcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.18 | 12.69 |
| ss_hbcs_rbcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.16 |
| ss_hbcs_rbcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 11.72 |
| ss_hbcs_rbcs_cwcs_125c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.08 |
| ss_hbcs_rbcs_cwcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 13.79 |
| ss_hbcs_rbcs_cwcs_27c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.53 | 16.17 |
| ss_hbcs_rbcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.16 |
| ss_hbcs_rbcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 11.72 |
| ss_hbcs_rwcs_cbcs_125c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.59 |
| ss_hbcs_rwcs_cbcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 14.31 |
| ss_hbcs_rwcs_cbcs_27c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.18 | 13.18 |
| ss_hbcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.65 |
| ss_hbcs_rwcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 12.21 |
| ss_hbcs_rwcs_cwcs_125c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.59 |
| ss_hbcs_rwcs_cwcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 14.31 |
| ss_hbcs_rwcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.65 |
| ss_hbcs_rwcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 12.21 |
| ss_hwcs_rbcs_cbcs_125c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.08 |
| ss_hwcs_rbcs_cbcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 13.79 |
| ss_hwcs_rbcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.16 |
| ss_hwcs_rbcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 11.72 |
| ss_hwcs_rbcs_cwcs_125c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.08 |
| ss_hwcs_rbcs_cwcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 13.79 |
| ss_hwcs_rbcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.16 |
| ss_hwcs_rbcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 11.72 |
| ss_hwcs_rwcs_cbcs_125c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.59 |
| ss_hwcs_rwcs_cbcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 14.31 |
| ss_hwcs_rwcs_cbcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.65 |
| ss_hwcs_rwcs_cbcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 12.21 |
| ss_hwcs_rwcs_cwcs_125c_1v08 (slow) | 1 | 0.000 | 0.0000 | 1.0462 | 5.35 | 17.59 |
| ss_hwcs_rwcs_cwcs_125c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 3.92 | 14.31 |
| ss_hwcs_rwcs_cwcs_m40c_1v08 | 1 | 0.000 | 0.0000 | 1.0462 | 4.26 | 15.65 |
| ss_hwcs_rwcs_cwcs_m40c_1v32 | 1 | 0.000 | 0.0000 | 1.2788 | 2.85 | 12.21 |
| tt | 1 | 0.000 | 0.0000 | 1.1625 | 3.50 | 12.58 |

Misses of the DAC's rows:

None.
