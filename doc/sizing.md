<!-- Written by `python3 -m howspark.sizing report` from howspark/sizing; do not edit. -->
# Sizing of the trigger and spike stages

Every figure on this page comes from one run of `python3 -m howspark.sizing report` at commit 200fa81, on the written
schematics of the trigger and the spike circuit with the kit's models at the three locked
corners. The spike bench (`benches/spike.sp`, written by the sizing code) drives the trigger with
the 100 MHz square wave of the pulse benches and loads the spike circuit with the oscillator pair
T5 (4 emitters) and T6 (2 emitters) on a tank stand-in: the inductor3 model at d = 160 um, 165 ohm
across it, 450 fF from each side to ground and 11 um cap_cmim output capacitors into 50 ohm. The
stand-in is not the tank of the next unit, so its envelope and swing figures only compare the
schemes and corners.

## Design targets

| target at tt | value |
|---|---|
| centre frequency at code 0 (GHz) | 7.2 |
| centre frequency at code 31 (GHz) | 8.5 to 8.7 |
| spread of the spike's peak over the corners, at most | 1.5 |
| envelope FWHM in short mode (ps) | 300 to 350 |
| envelope FWHM in long mode (ps) | 2000 |
| long-mode margin to both ends of its window at every corner | 0.1 |
| long-mode window of the specification (ps) | 1500 to 2500 |
| first lobe over the largest excursion, at least | 0.1 |
| share of the tank loss in R2, at least | 0.666667 |
| differential output at tt (mV) | 400 |
| differential output at the worst corner (mV) | 240 |
| energy per pulse in short mode, below (pJ) | 20 |
| T4's current after the spike over its peak, below | 0.1 |
| time after the edge of that check (ns) | 4 |

## Solver

Each setting ran the spike bench at every corner in both modes, and again at a ten times finer
maximum step with everything else equal. The figures compared are the spike's peak and FWHM and
the stand-in's peak-to-peak swing, in each mode. T4's current ripples at the tank's frequency, so
its FWHM runs from the first rise through half the peak to the last fall; with the first fall a
ripple near half the peak ends the spike early at one step and not at another. We use
gear 2, 2 ps, reltol 1e-3, which holds 2 percent at every corner. A coarser step fails, and so do
trapezoidal integration and backward Euler, which damps the swing. The chosen setting costs more
than the 20 s aimed at for 18 periods (see Cost), and accuracy stays.

| setting | corner | worst deviation from a ten times finer step | 2 percent | seconds, both modes, 3 periods |
|---|---|---|---|---|
| gear 2, 2 ps, reltol 1e-4 | slow | +1.55 % (long_vpp_mv) | holds | 15.6 |
| gear 2, 2 ps, reltol 1e-4 | tt | +0.74 % (long_vpp_mv) | holds | 18.6 |
| gear 2, 2 ps, reltol 1e-4 | fast | -0.77 % (short_vpp_mv) | holds | 15.5 |
| gear 2, 2 ps, reltol 1e-3 | slow | +1.48 % (long_vpp_mv) | holds | 15.1 |
| gear 2, 2 ps, reltol 1e-3 | tt | +0.64 % (long_vpp_mv) | holds | 17.0 |
| gear 2, 2 ps, reltol 1e-3 | fast | -1.10 % (short_vpp_mv) | holds | 13.3 |
| gear 2, 4 ps, reltol 1e-3 | slow | -4.90 % (long_fwhm_ps) | fails | 8.0 |
| gear 2, 4 ps, reltol 1e-3 | tt | -2.73 % (short_vpp_mv) | fails | 8.6 |
| gear 2, 4 ps, reltol 1e-3 | fast | -3.60 % (short_vpp_mv) | fails | 10.3 |
| gear 2, 20 ps, reltol 1e-3 | slow | failed | ngspice exited with 1; see build/sizing/solver/gear_2_20_ps_reltol_1e-3/slow/run/run.log |  |
| gear 2, 20 ps, reltol 1e-3 | tt | -10.91 % (short_vpp_mv) | fails | 3.6 |
| gear 2, 20 ps, reltol 1e-3 | fast | failed | ngspice exited with 1; see build/sizing/solver/gear_2_20_ps_reltol_1e-3/fast/run/run.log |  |
| trapezoidal, 1 ps, reltol 1e-3 | slow | +3.95 % (long_vpp_mv) | fails | 26.7 |
| trapezoidal, 1 ps, reltol 1e-3 | tt | +2.56 % (long_vpp_mv) | fails | 28.6 |
| trapezoidal, 1 ps, reltol 1e-3 | fast | +1.95 % (long_peak_ma) | holds | 25.6 |
| backward Euler, 1 ps, reltol 1e-3 | slow | -6.93 % (short_vpp_mv) | fails | 24.1 |
| backward Euler, 1 ps, reltol 1e-3 | tt | -6.70 % (short_vpp_mv) | fails | 26.6 |
| backward Euler, 1 ps, reltol 1e-3 | fast | -6.58 % (long_vpp_mv) | fails | 27.3 |

## Trigger

| figure | tt | slow | fast |
|---|---|---|---|
| vt_plus_v | 0.6533 | 0.5921 | 0.7101 |
| vt_minus_v | 0.5477 | 0.4892 | 0.6175 |
| hysteresis_mv | 105.6 | 102.9 | 92.65 |
| rise_ps | 22.04 | 33.74 | 15.45 |
| fall_ps | 21.27 | 34.65 | 14.43 |
| delay_ps | 169.9 | 256 | 121.2 |
| delay_fall_ps | 182.3 | 271.5 | 126.8 |
| high_v | 1.173 | 1.048 | 1.297 |
| load_ma | 3.214 | 2.552 | 3.988 |
| collector_v | 0.09008 | 0.102 | 0.0804 |
| pmos_on_ohm | 8.54 | 12.51 | 5.672 |
| supply_ua | 1650 | 1303 | 2064 |
| load_ua | 1492 | 1170 | 1875 |
| power_uw | 189.2 | 143.8 | 249.4 |

## Spike circuit

The trigger's step reaches T4's base at once through R_C and the mirror's diode, and T3's base
through RB. T4 copies the diode's current until T3's base has charged; T3 then saturates, takes
the whole reference current and holds T4 off while the trigger stays high. The reference
current is (vdd - VBE) / R_C, which follows vdd, because vdd moves by 10 percent each way and
VBE much less. The rppd in each T4's emitter compresses that: T4's current falls as its own drop
grows, so the fast corner gains least. The scheme study below shows the same mirror without it.

| value | chosen | set by |
|---|---|---|
| scheme | npn | the scheme study below: the smallest spread of the spike's peak |
| reference | (2.0, 1.4) | R_C, with the mirror ratio, sets the spike's peak; (vdd - VBE) / R_C tracks the supply |
| diode_emitters | 1 | the mirror's reference |
| t4_devices | 2 | two devices of ten emitters, so each emitter carries about 0.6 mA at the peak, near the npn13G2's best fT |
| t4_emitters | 10 | at most ten emitters in one npn13G2 |
| degeneration | (20.0, 0.65) | 12 ohm in each T4's emitter compresses the peak's spread (scheme npn undegenerated below) |
| nmos_reference | (4.0, 0.13, 2) | scheme nmos only |
| nmos_tail | (4.0, 0.13, 20) | scheme nmos only |
| t3_emitters | 1 | T3 only switches; one emitter keeps CBE3 small |
| rb | (1.0, 30.0) | tau1 = RB (CBE3 + short cap + T7 drain) for a short-mode envelope near 320 ps at tt (equation (1)) |
| short_cap | (1.0, 1.25, 2) | the rest of tau1, a gate capacitor so that it falls where rppd rises |
| cb3 | (2.0, 1.0, 17) | tau2 = RB (CBE3 + short cap + CB3) + R_T7 CB3 for a long-mode envelope near 2 ns at tt (equation (2)) |
| t7 | (2.0, 0.13, 2) | its on-resistance adds R_T7 CB3 to tau2; wider put more drain capacitance on the base |

### Schemes

Scheme npn is the chosen one above, and npn undegenerated the same with T4's emitters on vss.
Scheme nmos mirrors the same reference into an sg13_lv nmos tail from a diode-connected nmos, as
in the design review's probe. Its reference of (vdd - VGS) / R_C does not track the corners, and
its tail is slow to turn off.

| figure | npn slow | npn tt | npn fast | npn undegenerated slow | npn undegenerated tt | npn undegenerated fast | nmos slow | nmos tt | nmos fast |
|---|---|---|---|---|---|---|---|---|---|
| spike peak, short mode (mA) | 10.8 | 12 | 13.3 | 19.7 | 28.7 | 37.7 | 8.24 | 13.7 | 19.6 |
| spike peak, long mode (mA) | 10.8 | 12 | 13.8 | 19.9 | 29 | 39.2 | 8.73 | 13.7 | 19.9 |
| spike FWHM, short mode (ps) | 329 | 313 | 264 | 372 | 300 | 267 | 399 | 340 | 294 |
| spike FWHM, long mode (ps) | 2127 | 2003 | 2119 | 2088 | 1956 | 2132 | 2140 | 2158 | 2206 |
| stand-in envelope FWHM, short mode (ps) | 349 | 314 | 274 | 403 | 348 | 265 | 379 | 374 | 339 |
| stand-in envelope FWHM, long mode (ps) | 2015 | 2042 | 2128 | 2204 | 2153 | 2195 | 2117 | 2195 | 2319 |
| stand-in swing, short mode (mV) | 475 | 576 | 633 | 749 | 832 | 673 | 385 | 691 | 771 |
| stand-in swing, long mode (mV) | 545 | 643 | 710 | 759 | 855 | 684 | 466 | 755 | 803 |
| tail node, lowest, short mode (V) | 0.21 | 0.252 | 0.316 | 0.135 | 0.151 | 0.166 | 0.229 | 0.254 | 0.308 |
| tail node, lowest, long mode (V) | 0.211 | 0.253 | 0.317 | 0.135 | 0.152 | 0.17 | 0.23 | 0.255 | 0.308 |
| T4 4 ns after the edge over its peak, short mode | 0.000599 | 3.79e-05 | 2.87e-05 | 0.000329 | 1.43e-05 | 1.19e-06 | 0.051 | 0.0121 | 0.00656 |
| T4 4 ns after the edge over its peak, long mode | 0.0166 | 0.000206 | 0.000112 | 0.00939 | 8.4e-05 | 3.69e-05 | 0.142 | 0.0209 | 0.0147 |
| supply power, short mode (mW) | 1.71 | 2.5 | 3.43 | 2.01 | 3.01 | 4.2 | 1.92 | 2.75 | 3.86 |
| supply power, long mode (mW) | 3.02 | 3.92 | 5.25 | 4.79 | 7.24 | 11.4 | 3.1 | 4.83 | 7.47 |
| peak spread over the corners, short mode | 1.23 | 1.23 | 1.23 | 1.91 | 1.91 | 1.91 | 2.38 | 2.38 | 2.38 |
| Q3 largest VCE over both modes (V) | 0.844 | 0.923 | 0.975 | 0.83 | 0.913 | 0.963 | 0.873 | 0.917 | 0.95 |
| Q3 largest VCB over both modes (V) | 0.642 | 0.737 | 0.79 | 0.628 | 0.721 | 0.771 | 0.671 | 0.721 | 0.744 |
| Q3 least VCB over both modes (V) | -0.741 | -0.868 | -0.953 | -0.742 | -0.868 | -0.953 | -0.751 | -0.869 | -0.953 |
| Q4A largest VCE over both modes (V) | 0.981 | 1.03 | 1.11 | 0.988 | 1.04 | 1.12 |  |  |  |
| Q4A largest VCB over both modes (V) | 0.647 | 0.622 | 0.645 | 0.65 | 0.628 | 0.658 |  |  |  |
| Q4A least VCB over both modes (V) | -0.61 | -0.647 | -0.638 | -0.68 | -0.747 | -0.782 |  |  |  |
| Q4B largest VCE over both modes (V) | 0.981 | 1.03 | 1.11 | 0.988 | 1.04 | 1.12 |  |  |  |
| Q4B largest VCB over both modes (V) | 0.647 | 0.622 | 0.645 | 0.65 | 0.628 | 0.658 |  |  |  |
| Q4B least VCB over both modes (V) | -0.61 | -0.647 | -0.638 | -0.68 | -0.747 | -0.782 |  |  |  |
| Q5 largest VCE over both modes (V) | 1.06 | 1.13 | 1.16 | 1.31 | 1.5 | 1.57 | 1.01 | 1.2 | 1.31 |
| Q5 largest VCB over both modes (V) | 0.566 | 0.67 | 0.754 | 0.795 | 0.971 | 0.947 | 0.506 | 0.773 | 0.903 |
| Q5 least VCB over both modes (V) | -0.606 | -0.722 | -0.807 | -0.737 | -0.829 | -0.785 | -0.527 | -0.792 | -0.855 |
| Q6 largest VCE over both modes (V) | 0.954 | 1.01 | 1.05 | 1.17 | 1.29 | 1.3 | 0.909 | 1.08 | 1.14 |
| Q6 largest VCB over both modes (V) | 0.606 | 0.722 | 0.807 | 0.737 | 0.829 | 0.785 | 0.527 | 0.792 | 0.855 |
| Q6 least VCB over both modes (V) | -0.566 | -0.67 | -0.754 | -0.795 | -0.971 | -0.947 | -0.506 | -0.773 | -0.903 |
| QD largest VCE over both modes (V) | 0.844 | 0.923 | 0.975 | 0.83 | 0.913 | 0.963 |  |  |  |
| QD largest VCB over both modes (V) | 0 | 0 | 0 | 0 | 0 | 0 |  |  |  |
| QD least VCB over both modes (V) | 0 | 0 | 0 | 0 | 0 | 0 |  |  |  |

### tau1, tau2 and the long-mode budget

Each term at each corner: RB from the kit's rppd numbers with their temperature coefficients,
CBE3 and T7 from an operating point (`benches/timing.sp`, T3 at 1 mA with its collector at
0.85 V), and the gate capacitors from their charge over T3's base swing in the CB3 study below.
tau1 = RB (CBE3 + short cap + T7 drain), equation (1) with the short-mode load counted, and
tau2 = RB (CBE3 + short cap + CB3) + R_T7 CB3, equation (2) with T7 in series.

| corner | RB (kohm) | CBE3 (fF) | short cap (fF) | T7 drain (fF) | CB3 (fF) | T7 on (ohm) | tau1 (ps) | tau2 (ps) | tau2 to tt | short spike FWHM over tau1 | long spike FWHM over tau2 | long envelope FWHM (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | 8.72 | 9.4 | 20.6 | 2.73 | 280 | 252 | 285 | 2768 | 1.104 | 1.15 | 0.77 | 2015 |
| tt | 7.78 | 8.9 | 21.0 | 2.70 | 286 | 166 | 254 | 2506 | 1.000 | 1.23 | 0.80 | 2042 |
| fast | 6.94 | 8.1 | 22.4 | 2.69 | 305 | 132 | 231 | 2368 | 0.945 | 1.15 | 0.89 | 2128 |

### CB3 at its real bias

| candidate | on base | corner | C at 0 V and at the swing (fF) | C_eff (fF) | fF/um2 | to tt | RB to tt | RB C_eff (ps) | RB C_eff to tt | t90 (ps) | t90 to tt | ps per pF | short mode (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pmos_gate | gate | tt | 468, 1172 | 646.8 | 4.04 | 1.000 | 1.000 | 1940 | 1.000 | 1689 | 1.000 | 2583 | 108.9 |
| pmos_gate | gate | slow | 478, 1277 | 709.0 | 4.43 | 1.096 | 1.118 | 2376 | 1.225 | 1884 | 1.115 | 2624 | 107.1 |
| pmos_gate | gate | fast | 467, 1059 | 610.6 | 3.82 | 0.944 | 0.895 | 1640 | 0.845 | 1442 | 0.854 | 2335 | 100.9 |
| pmos_well | source, drain and n-well | tt | 300, 960 | 652.1 | 8.81 | 1.000 | 1.000 | 1956 | 1.000 | 1845 | 1.000 | 2801 | 70.3 |
| pmos_well | source, drain and n-well | slow | 320, 910 | 636.3 | 8.60 | 0.976 | 1.118 | 2132 | 1.090 | 1842 | 0.998 | 2858 | 68.1 |
| pmos_well | source, drain and n-well | fast | 290, 999 | 688.1 | 9.30 | 1.055 | 0.895 | 1848 | 0.945 | 1742 | 0.944 | 2509 | 64.4 |
| nmos_gate | gate | tt | 176, 929 | 639.8 | 8.42 | 1.000 | 1.000 | 1919 | 1.000 | 1824 | 1.000 | 2821 | 117.7 |
| nmos_gate | gate | slow | 180, 877 | 624.8 | 8.22 | 0.977 | 1.118 | 2094 | 1.091 | 1837 | 1.007 | 2902 | 122.5 |
| nmos_gate | gate | fast | 178, 981 | 681.1 | 8.96 | 1.064 | 0.895 | 1829 | 0.953 | 1728 | 0.947 | 2513 | 115.5 |
| nmos_diffusion | source and drain | tt | 103, 85 | 93.3 | 1.17 | 1.000 | 1.000 | 280 | 1.000 | 275 | 1.000 | 2748 | 72.2 |
| nmos_diffusion | source and drain | slow | 110, 87 | 95.1 | 1.19 | 1.019 | 1.118 | 319 | 1.139 | 310 | 1.127 | 3015 | 75.6 |
| nmos_diffusion | source and drain | fast | 102, 84 | 92.6 | 1.16 | 0.993 | 0.895 | 249 | 0.889 | 234 | 0.850 | 2352 | 70.0 |
| mim | top plate | tt | 652, 652 | 652.3 | 1.51 | 1.000 | 1.000 | 1956 | 1.000 | 1811 | 1.000 | 2748 | 0.0 |
| mim | top plate | slow | 717, 717 | 717.5 | 1.66 | 1.100 | 1.118 | 2404 | 1.229 | 2176 | 1.201 | 3000 | 0.0 |
| mim | top plate | fast | 587, 587 | 587.3 | 1.36 | 0.900 | 0.895 | 1577 | 0.806 | 1409 | 0.778 | 2372 | 0.0 |

| candidate | worst RB C_eff to tt | worst t90 to tt |
|---|---|---|
| pmos_gate | 1.225 | 0.854 |
| pmos_well | 1.090 | 0.944 |
| nmos_gate | 1.091 | 0.947 |
| nmos_diffusion | 1.139 | 0.850 |
| mim | 0.806 | 0.778 |

## Cost

The chosen solver on the spike bench, 18 periods in each mode, one core each.

| corner | seconds for both modes, 18 periods each | seconds a transient |
|---|---|---|
| slow | 67.5 | 33.7 |
| tt | 86.9 | 43.4 |
| fast | 84.1 | 42.0 |

## The oscillator and the whole pulser

uwb_pulser is written flat (`xschem/uwb_pulser.sch`): the trigger, the spike circuit, and the
pair T5 and T6 on the tank. The tank is the spiral with its centre tap on vdd, a varactor from
each side to the filtered vtune, R2 across it, and a cap_cmim from each side into its 50 ohm
load. The varactors are the repair unit's devices of 2 um by 0.2 um fingers with rfmode=1,
written as one instance of m fingers, which the kit's model takes as that many fingers side by
side, each with its own gate resistance. vtune is a share of vdd: k / 32 of vdd at code k, the
tap of tune_dac's string that the code selects (vss at code 0, 31 / 32 of vdd at code 31).

| value | chosen | set by |
|---|---|---|
| spiral | (8.0, 3.0, 161.0, 2) | with the varactors, 7.2 GHz at code 0 and 8.5 to 8.7 GHz at code 31 at tt (equation (3), then the pulse runs) on the published current sheet; the model fitted to the EM solve puts both about 4 percent higher (see The spiral model's inductance), which Sizing IV takes up |
| varactor_fingers | 58 | the tuning range: the varactors' ratio against the fixed capacitance around them |
| quench | (2.0, 1.0) | R2, about 165 ohm, at least two thirds of the tank's loss at every corner |
| output_cap | 9.0 | swing into the 50 ohm loads against the fixed capacitance they add to the tank |
| t5_emitters | 4 | the smaller device of the pair; twice the probe's 2, so that the pair stays out of saturation in long mode (section Pair) |
| t6_emitters | 8 | the larger device, on tb, so that every pulse starts with a positive lobe of outp - outn; the ratio 2 sets the first lobe |
| filter_resistor | (1.0, 40.0) | the vtune filter's rppd, about 10 kohm |
| filter_cap | (2.0, 1.0, 20) | the vtune filter's gate capacitor, about 10 ns with the rppd |

### Equation (3) and the loss

C1 and C2 are the varactors at 8 GHz from an operating point (`benches/tank_op.sp`) at the code's
vtune, with the tank at vdd. Cpara collects the pair (T5 and T6 with the spike's 12 mA peak split
by emitter count: a quarter of each base-emitter capacitance and each base-collector capacitance
whole), the output capacitors into their loads, and the spiral model's own capacitance. L1 + L2
is the spiral model's. The share of the loss in R2 comes from the tank's differential conductance
at the estimated frequency with and without R2, with the varactors' RF loss and the loads
counted and the pair off (`benches/tank_loss.sp`).

| corner | code | C1 = C2 (fF) | varactor Q | pair (fF) | loads (fF) | spiral (fF) | L1 + L2 (nH) | equation (3) (GHz) | FFT peak, long mode (GHz) | ratio | R2's share of the loss | R2 at the frequency (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | 0 | 413 | 30 | 33.6 | 60.6 | 13.2 | 1.367 | 7.68 | 7.50 | 1.025 | 0.715 | 177 |
| slow | 31 | 219 | 45 | 33.6 | 60.6 | 13.2 | 1.367 | 9.25 | 8.80 | 1.051 | 0.718 | 177 |
| tt | 0 | 431 | 34 | 30.7 | 56.1 | 13.2 | 1.367 | 7.67 | 7.60 | 1.009 | 0.770 | 164 |
| tt | 31 | 224 | 47 | 30.7 | 56.1 | 13.2 | 1.367 | 9.35 | 9.00 | 1.039 | 0.768 | 164 |
| fast | 0 | 446 | 39 | 27.8 | 51.4 | 13.2 | 1.367 | 7.67 | 7.60 | 1.009 | 0.816 | 152 |
| fast | 31 | 230 | 47 | 27.8 | 51.4 | 13.2 | 1.367 | 9.45 | 9.10 | 1.039 | 0.810 | 152 |

### The spiral model's inductance

The spiral model's c1 was fitted to the EM solve of the drawn spiral (`make em`), which read 7 to 9
percent under the current sheet with Mohan's published c1 of 1.07. Equation (3) at tt with the
same tank capacitance and each inductance shows the shift that the re-centring of the tank takes up.

| code | C_tank (fF) | L1 + L2, c1 = 1.07 (nH) | equation (3) (GHz) | L1 + L2, c1 = 0.981 (nH) | equation (3) (GHz) | shift (%) |
|---|---|---|---|---|---|---|
| 0 | 315.4 | 1.491 | 7.341 | 1.367 | 7.667 | +4.44 |
| 31 | 211.9 | 1.491 | 8.956 | 1.367 | 9.353 | +4.44 |

### Every binding row on the schematic

The pulse deck (`howspark.sizing.pulse`) runs uwb_pulser with trig at 100 MHz, 50 ohm from each
output to ground, vtune from a voltage source at the code's share of vdd, 2 settling and 16
recorded periods, and `python3 -m howspark.analysis` reads the figures. power_mw does not yet
count tune_dac's current, and the rows with mismatch samples are not run here.

| row | limit | slow | tt | fast | least margin |
|---|---|---|---|---|---|
| short_band_low | >= 3.1 | 6.168 | 6.103 | 5.915 | +91 % |
| short_band_high | <= 10.6 | 9.335 | 9.843 | 10.22 | +4 % |
| short_fwhm | <= 500 | 378.6 | 321.4 | 267.8 | +24 % |
| short_vpp | >= 200 | 435.2 | 464.6 | 460.6 | +118 % |
| short_power | <= 6 | 1.712 | 2.498 | 3.434 | +43 % |
| short_vce | <= 1.5 | 1.165 | 1.268 | 1.259 | +15 % |
| short_polarity | >= 1 | 1 | 1 | 1 | +0 % |
| low_band_low | >= 6 | 7.148 | 7.246 | 7.196 | +19 % |
| low_band_high | <= 8.5 | 7.806 | 7.932 | 7.878 | +7 % |
| low_fwhm_min | >= 1500 | 2098 | 2061 | 2134 | +37 % |
| low_fwhm_max | <= 2500 | 2099 | 2063 | 2136 | +15 % |
| low_vpp | >= 200 | 478 | 509 | 520.8 | +139 % |
| low_power | <= 6 | 3.033 | 3.917 | 5.25 | +13 % |
| low_vce | <= 1.5 | 1.165 | 1.267 | 1.258 | +16 % |
| low_polarity | >= 1 | 1 | 1 | 1 | +0 % |
| high_band_low | >= 7.25 | 8.398 | 8.669 | 8.753 | +16 % |
| high_band_high | <= 10.25 | 9.109 | 9.374 | 9.427 | +8 % |
| high_fwhm_min | >= 1500 | 2109 | 2049 | 2109 | +37 % |
| high_fwhm_max | <= 2500 | 2110 | 2050 | 2111 | +16 % |
| high_vpp | >= 200 | 585.2 | 636.4 | 672.4 | +193 % |
| high_power | <= 6 | 3.033 | 3.916 | 5.248 | +13 % |
| high_vce | <= 1.5 | 1.165 | 1.268 | 1.26 | +15 % |
| high_polarity | >= 1 | 1 | 1 | 1 | +0 % |

### Short mode at code 31

The specification holds short mode at code 31 at tt only, in stretch rows.

| stretch row | corner | limit | value | margin |
|---|---|---|---|---|
| short_high_band_low | tt | >= 3.1 | 7.395 | +139 % |
| short_high_band_high | tt | <= 10.6 | 11.33 | -7 % |
| short_high_fwhm | tt | <= 500 | 313.9 | +37 % |

### Pair

With the probe's pair of 2 and 4 emitters, the long-mode envelope at the slow corner rose and
fell several times within each pulse, and its figures moved with the time step (the table). At
1.08 V the tail sits one VBE below the tank's peaks, so T4's collector runs near saturation: the
larger the swing, the more the tail dips, T4 loses current and the swing falls again. A larger
pair at the same ratio carries the spike at half the current density, with less VBE and less
charge per emitter, and the envelope rises and falls less. A smaller spike current did the same
in a trial run, but it shortened the envelope and raised the frequency, so we kept the spike. The
table is the long_high case at slow for both pairs, at the chosen step and a tenth of it.

| T5 and T6 emitters | maximum step (ps) | peak_ghz | band_low_ghz | band_high_ghz | fwhm_max_ps | vpp_min_mv | power_mw |
|---|---|---|---|---|---|---|---|
| 2 and 4 | 2 | 8.9 | 8.392 | 9.568 | 2090 | 575.3 | 3.024 |
| 2 and 4 | 0.2 | 9 | 8.529 | 9.633 | 2080 | 562.6 | 3.022 |
| 4 and 8 | 2 | 8.8 | 8.398 | 9.109 | 2110 | 585.2 | 3.033 |
| 4 and 8 | 0.2 | 8.9 | 8.47 | 9.164 | 2104 | 578.2 | 3.034 |

### Solver on the whole schematic

Each case again at a tenth of the maximum step. vpp, FWHM and power must agree within 2 percent,
and the peak and band edges within one spectral line (0.1 GHz).

| case | corner | worst of vpp, FWHM, power | spectral lines apart | 2 percent, one line | seconds at a tenth of the step | seconds, one transient |
|---|---|---|---|---|---|---|
| short | slow | 0.78 % | 0.25 | holds | 766 | 93 |
| short | tt | 1.37 % | 0.27 | holds | 843 | 94 |
| short | fast | 1.12 % | 0.17 | holds | 736 | 93 |
| long_low | slow | 1.69 % | 0.45 | holds | 744 | 92 |
| long_low | tt | 1.12 % | 0.52 | holds | 677 | 87 |
| long_low | fast | 0.04 % | 0.26 | holds | 689 | 93 |
| long_high | slow | 1.21 % | 1.00 | holds | 666 | 101 |
| long_high | tt | 0.40 % | 1.00 | holds | 533 | 95 |
| long_high | fast | 0.71 % | 0.46 | holds | 421 | 60 |
| short_high | tt | 1.37 % | 0.47 | holds | 495 | 53 |

### The spec faults

Each patch of tests/faults planted in a copy of the project and run there. Each cell gives the
fault's figure and, in brackets, the clean one.

| fault | case | corner | peak_ghz | band_low_ghz | band_high_ghz | fwhm_max_ps | fwhm_min_ps | vpp_min_mv | polarity | first_lobe_min |
|---|---|---|---|---|---|---|---|---|---|---|
| t5_t6_equal | short | slow | 7.8 (7.7) | 5.63 (6.17) | 10.6 (9.34) | 214 (379) | 213 (378) | 3.3e-07 (435) | 0 (1) | 0.0546 (0.189) |
| t5_t6_equal | short | tt | 8.4 (7.9) | 5.91 (6.1) | 12.6 (9.84) | 183 (321) | 140 (321) | 2.26 (465) | 0 (1) | 0.0941 (0.249) |
| t5_t6_equal | short | fast | 8.1 (8) | 5.74 (5.91) | 11 (10.2) | 214 (268) | 214 (267) | 435 (461) | 0 (1) | 0.224 (0.295) |
| t5_t6_equal | long_low | slow | 7.6 (7.5) | 7.12 (7.15) | 7.91 (7.81) | 1.81e+03 (2.1e+03) | 1.8e+03 (2.1e+03) | 478 (478) | 0 (1) | 0.249 (0.171) |
| t5_t6_equal | long_low | tt | 7.6 (7.6) | 7.2 (7.25) | 22.8 (7.93) | 1.88e+03 (2.06e+03) | 1.88e+03 (2.06e+03) | 515 (509) | 0 (1) | 0.172 (0.225) |
| t5_t6_equal | long_low | fast | 7.5 (7.6) | 7.12 (7.2) | 7.82 (7.88) | 2.08e+03 (2.14e+03) | 2.08e+03 (2.13e+03) | 531 (521) | 1 (1) | 0.179 (0.254) |
| t5_t6_equal | long_high | slow | 8.9 (8.8) | 8.3 (8.4) | 9.54 (9.11) | 1.91e+03 (2.11e+03) | 1.77e+03 (2.11e+03) | 590 (585) | 0 (1) | 0.0515 (0.182) |
| t5_t6_equal | long_high | tt | 9.1 (9) | 8.67 (8.67) | 9.41 (9.37) | 1.99e+03 (2.05e+03) | 1.98e+03 (2.05e+03) | 649 (636) | 0 (1) | 0.167 (0.236) |
| t5_t6_equal | long_high | fast | 9 (9.1) | 8.66 (8.75) | 9.36 (9.43) | 2.08e+03 (2.11e+03) | 2.07e+03 (2.11e+03) | 692 (672) | 1 (1) | 0.215 (0.263) |
| quench_raised | short | slow | 7.3 (7.7) | 5.97 (6.17) | 8.21 (9.34) | 508 (379) | 507 (378) | 737 (435) | 1 (1) | 0.156 (0.189) |
| quench_raised | short | tt | 7.3 (7.9) | 5.62 (6.1) | 8.07 (9.84) | 449 (321) | 448 (321) | 819 (465) | 1 (1) | 0.183 (0.249) |
| quench_raised | short | fast | 7.3 (8) | 5.44 (5.91) | 8.02 (10.2) | 414 (268) | 413 (267) | 819 (461) | 1 (1) | 0.198 (0.295) |
| quench_raised | long_low | slow | 6.5 (7.5) | 6.09 (7.15) | 19.5 (7.81) | 2.51e+03 (2.1e+03) | 2.5e+03 (2.1e+03) | 800 (478) | 1 (1) | 0.145 (0.171) |
| quench_raised | long_low | tt | 5.8 (7.6) | 5.43 (7.25) | 17.6 (7.93) | 2.24e+03 (2.06e+03) | 2.24e+03 (2.06e+03) | 921 (509) | 1 (1) | 0.16 (0.225) |
| quench_raised | long_low | fast | 5.2 (7.6) | 4.85 (7.2) | 15.8 (7.88) | 2.25e+03 (2.14e+03) | 2.25e+03 (2.13e+03) | 984 (521) | 1 (1) | 0.165 (0.254) |
| quench_raised | long_high | slow | 7.3 (8.8) | 6.83 (8.4) | 21.8 (9.11) | 2.49e+03 (2.11e+03) | 2.48e+03 (2.11e+03) | 1.02e+03 (585) | 1 (1) | 0.158 (0.182) |
| quench_raised | long_high | tt | 6.4 (9) | 6.01 (8.67) | 19.4 (9.37) | 2.25e+03 (2.05e+03) | 2.24e+03 (2.05e+03) | 1.21e+03 (636) | 1 (1) | 0.175 (0.236) |
| quench_raised | long_high | fast | 5.7 (9.1) | 5.3 (8.75) | 17.2 (9.43) | 2.28e+03 (2.11e+03) | 2.28e+03 (2.11e+03) | 1.29e+03 (672) | 1 (1) | 0.181 (0.263) |
