<!-- Written by `python3 -m howspark.sizing report` from howspark/sizing; do not edit. -->
# Sizing of the trigger and spike stages

Every figure on this page comes from one run of `python3 -m howspark.sizing report` at commit 9a93d8d, on the written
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
gear 2, 2 ps, reltol 1e-3 on this bench, which holds 2 percent at every corner. Of the other settings, gear 2, 2 ps, reltol 1e-4 holds at every corner; gear 2, 3 ps, reltol 1e-3 fails at fast; gear 2, 4 ps, reltol 1e-3 fails at slow, tt, fast; gear 2, trtol 1, 5 ps, reltol 1e-3 fails at slow, tt; gear 2, 20 ps, reltol 1e-3 fails at slow, tt, fast; trapezoidal, 1 ps, reltol 1e-3 fails at slow, tt; backward Euler, 1 ps, reltol 1e-3 fails at slow, tt, fast. Backward Euler
damps the swing. The pulse benches use a coarser step, chosen on the whole schematic (see Solver
on the whole schematic).

| setting | corner | worst deviation from a ten times finer step | 2 percent | seconds, both modes, 3 periods |
|---|---|---|---|---|
| gear 2, 2 ps, reltol 1e-4 | slow | +1.55 % (long_vpp_mv) | holds | 12.8 |
| gear 2, 2 ps, reltol 1e-4 | tt | +0.74 % (long_vpp_mv) | holds | 12.2 |
| gear 2, 2 ps, reltol 1e-4 | fast | -0.77 % (short_vpp_mv) | holds | 12.6 |
| gear 2, 2 ps, reltol 1e-3 | slow | +1.48 % (long_vpp_mv) | holds | 10.4 |
| gear 2, 2 ps, reltol 1e-3 | tt | +0.64 % (long_vpp_mv) | holds | 11.0 |
| gear 2, 2 ps, reltol 1e-3 | fast | -1.10 % (short_vpp_mv) | holds | 10.1 |
| gear 2, 3 ps, reltol 1e-3 | slow | -1.08 % (short_vpp_mv) | holds | 7.5 |
| gear 2, 3 ps, reltol 1e-3 | tt | -1.97 % (short_vpp_mv) | holds | 8.9 |
| gear 2, 3 ps, reltol 1e-3 | fast | -2.14 % (short_vpp_mv) | fails | 8.3 |
| gear 2, 4 ps, reltol 1e-3 | slow | -4.90 % (long_fwhm_ps) | fails | 6.3 |
| gear 2, 4 ps, reltol 1e-3 | tt | -2.73 % (short_vpp_mv) | fails | 6.8 |
| gear 2, 4 ps, reltol 1e-3 | fast | -3.60 % (short_vpp_mv) | fails | 6.4 |
| gear 2, trtol 1, 5 ps, reltol 1e-3 | slow | -4.93 % (long_fwhm_ps) | fails | 4.6 |
| gear 2, trtol 1, 5 ps, reltol 1e-3 | tt | -2.65 % (short_vpp_mv) | fails | 5.2 |
| gear 2, trtol 1, 5 ps, reltol 1e-3 | fast | -1.53 % (short_vpp_mv) | holds | 5.9 |
| gear 2, 20 ps, reltol 1e-3 | slow | failed | ngspice exited with 1; see build/sizing/solver/gear_2_20_ps_reltol_1e-3/slow/run/run.log |  |
| gear 2, 20 ps, reltol 1e-3 | tt | -10.91 % (short_vpp_mv) | fails | 2.3 |
| gear 2, 20 ps, reltol 1e-3 | fast | failed | ngspice exited with 1; see build/sizing/solver/gear_2_20_ps_reltol_1e-3/fast/run/run.log |  |
| trapezoidal, 1 ps, reltol 1e-3 | slow | +3.95 % (long_vpp_mv) | fails | 25.3 |
| trapezoidal, 1 ps, reltol 1e-3 | tt | +2.56 % (long_vpp_mv) | fails | 23.6 |
| trapezoidal, 1 ps, reltol 1e-3 | fast | +1.95 % (long_peak_ma) | holds | 23.5 |
| backward Euler, 1 ps, reltol 1e-3 | slow | -6.93 % (short_vpp_mv) | fails | 18.9 |
| backward Euler, 1 ps, reltol 1e-3 | tt | -6.70 % (short_vpp_mv) | fails | 19.5 |
| backward Euler, 1 ps, reltol 1e-3 | fast | -6.58 % (long_vpp_mv) | fails | 20.0 |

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
| slow | 62.6 | 31.3 |
| tt | 68.3 | 34.2 |
| fast | 61.2 | 30.6 |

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
| short_band_low | >= 3.1 | 6.157 | 6.093 | 5.91 | +91 % |
| short_band_high | <= 10.6 | 9.322 | 9.829 | 10.21 | +4 % |
| short_fwhm | <= 500 | 379 | 321.9 | 268.6 | +24 % |
| short_vpp | >= 200 | 433 | 461.7 | 457 | +116 % |
| short_power | <= 6 | 1.712 | 2.499 | 3.436 | +43 % |
| short_vce | <= 1.5 | 1.164 | 1.264 | 1.259 | +16 % |
| short_polarity | >= 1 | 1 | 1 | 1 | +0 % |
| low_band_low | >= 6 | 7.138 | 7.236 | 7.194 | +19 % |
| low_band_high | <= 8.5 | 7.798 | 7.923 | 7.875 | +7 % |
| low_fwhm_min | >= 1500 | 2100 | 2062 | 2134 | +37 % |
| low_fwhm_max | <= 2500 | 2101 | 2064 | 2136 | +15 % |
| low_vpp | >= 200 | 476.6 | 507.7 | 519.1 | +138 % |
| low_power | <= 6 | 3.033 | 3.917 | 5.249 | +13 % |
| low_vce | <= 1.5 | 1.164 | 1.265 | 1.259 | +16 % |
| low_polarity | >= 1 | 1 | 1 | 1 | +0 % |
| high_band_low | >= 7.25 | 8.382 | 8.66 | 8.752 | +16 % |
| high_band_high | <= 10.25 | 9.091 | 9.359 | 9.424 | +8 % |
| high_fwhm_min | >= 1500 | 2112 | 2050 | 2109 | +37 % |
| high_fwhm_max | <= 2500 | 2113 | 2052 | 2111 | +15 % |
| high_vpp | >= 200 | 582.8 | 633.3 | 667.3 | +191 % |
| high_power | <= 6 | 3.033 | 3.917 | 5.248 | +13 % |
| high_vce | <= 1.5 | 1.164 | 1.265 | 1.26 | +16 % |
| high_polarity | >= 1 | 1 | 1 | 1 | +0 % |

### Short mode at code 31

The specification holds short mode at code 31 at tt only, in stretch rows.

| stretch row | corner | limit | value | margin |
|---|---|---|---|---|
| short_high_band_low | tt | >= 3.1 | 7.383 | +138 % |
| short_high_band_high | tt | <= 10.6 | 11.32 | -7 % |
| short_high_fwhm | tt | <= 500 | 314.1 | +37 % |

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
| 2 and 4 | 2.5 | 8.9 | 8.379 | 9.548 | 2092 | 574.2 | 3.024 |
| 2 and 4 | 0.25 | 9 | 8.508 | 9.632 | 2080 | 565.7 | 3.023 |
| 4 and 8 | 2.5 | 8.8 | 8.382 | 9.091 | 2113 | 582.8 | 3.033 |
| 4 and 8 | 0.25 | 8.9 | 8.462 | 9.159 | 2104 | 580.3 | 3.034 |

### Solver on the whole schematic

Each candidate setting ran the ten cases of the solver check (short, long_low and long_high at the
three corners, short_high at tt), and each case was compared with the same case at gear 2 at a 0.2 ps maximum step,
at least ten times finer than every candidate's maximum step. A candidate holds a case when vpp,
FWHM and power agree within 2 percent and the peak and band edges within one spectral line
(0.1 GHz). The trtol settings add abstol 1e-10 and vntol 1e-5, which the bench-cost unit's probe
found to cure some of their stops. The speed-ups are ngspice's own counts (`rusage`), summed over
the ten cases, of the setting used before (gear 2, 2 ps) over the candidate's. Newton iterations
and time points do not move with the machine's load; the CPU seconds are ngspice's analysis time
with all the report's runs side by side, so they do.

| setting | cases held | worst of vpp, FWHM, power | most spectral lines apart | Newton iterations, gear 2, 2 ps over this | time points, the same | CPU seconds, the same |
|---|---|---|---|---|---|---|
| gear 2, 2 ps | 10 of 10 | 1.69 % | 1.00 | 1.00 | 1.00 | 1.00 |
| gear 2, 2.5 ps (chosen) | 10 of 10 | 1.46 % | 1.00 | 1.23 | 1.24 | 1.41 |
| gear 2, 3 ps | 10 of 10 | 1.99 % | 1.00 | 1.44 | 1.47 | 1.72 |
| gear 2, 3 ps, reltol 2e-3 | 6 of 10 | 2.58 % | 1.19 | 1.50 | 1.50 | 1.78 |
| gear 2, trtol 1, 5 ps | 10 of 10 | 1.94 % | 1.00 | 1.67 | 1.64 | 2.09 |
| gear 2, trtol 1, 10 ps | 8 of 10 | 1.93 % | 2.00 |  |  |  |
| gear 2, trtol 1, 20 ps | 8 of 10 | 1.90 % | 2.00 |  |  |  |

| setting | case | corner | miss |
|---|---|---|---|
| gear 2, 3 ps, reltol 2e-3 | long_high | slow | 0.64 %, 1.11 lines |
| gear 2, 3 ps, reltol 2e-3 | long_high | tt | 1.07 %, 1.19 lines |
| gear 2, 3 ps, reltol 2e-3 | long_high | fast | 2.58 %, 0.88 lines |
| gear 2, 3 ps, reltol 2e-3 | short_high | tt | 2.09 %, 1.00 lines |
| gear 2, trtol 1, 10 ps | short | fast | 1.44 %, 2.00 lines |
| gear 2, trtol 1, 10 ps | long_low | fast | stopped: build/sizing/candidates/gear_2_trtol_1_10_ps/long_low/fast/run/run.sp: ngspice exited with |
| gear 2, trtol 1, 20 ps | short | fast | 1.49 %, 2.00 lines |
| gear 2, trtol 1, 20 ps | long_low | fast | stopped: build/sizing/candidates/gear_2_trtol_1_20_ps/long_low/fast/run/run.sp: ngspice exited with |

We use gear 2, 2.5 ps, 1.23 times fewer Newton iterations than before over the ten cases. gear 2, 3 ps holds the ten cases too, at 1.44 times, but against its own tenth step (0.3 ps) it missed 2 percent in short at fast (2.01 percent) and long_high at fast (2.08 percent) in the sizing report at f23c1de, so it is not chosen. gear 2, trtol 1, 5 ps holds the ten cases too, at 1.67 times, but at the trial combinations below it stops in 1 and fails 0 more that gear 2, 2.5 ps holds, so a mismatch sample or an added corner may stop it as well. Its counts in each case:

| case | corner | Newton iterations | time points | CPU seconds |
|---|---|---|---|---|
| short | slow | 225055 | 72646 | 44.3 |
| short | tt | 243791 | 72654 | 43.8 |
| short | fast | 245256 | 72728 | 41.6 |
| long_low | slow | 226197 | 72646 | 33.1 |
| long_low | tt | 228888 | 72805 | 31.5 |
| long_low | fast | 247020 | 73943 | 39.7 |
| long_high | slow | 225525 | 72709 | 39.1 |
| long_high | tt | 235830 | 74718 | 41.1 |
| long_high | fast | 266642 | 78108 | 55.6 |
| short_high | tt | 246327 | 72976 | 41.4 |

The same check at three combinations beyond the locked corners, where the review of the sized
pulser found the spike current and the long-mode width out of their rows (S2 and S3), against
the same reference:

| case | combination | gear 2, 2 ps | gear 2, 2.5 ps | gear 2, 3 ps | gear 2, trtol 1, 5 ps |
|---|---|---|---|---|---|
| short | ff MOS, bcs RES, bcs CAP, bcs HBT, 1.32 V, 125 C | 3.14 %, 1.00 lines, fails | 3.35 %, 1.08 lines, fails | 3.50 %, 1.13 lines, fails | 3.84 %, 2.00 lines, fails |
| long_low | ff MOS, bcs RES, bcs CAP, bcs HBT, 1.32 V, 125 C | 3.53 %, 6.43 lines, fails | 3.50 %, 6.70 lines, fails | 3.13 %, 6.99 lines, fails | 5.19 %, 7.37 lines, fails |
| long_high | ff MOS, bcs RES, bcs CAP, bcs HBT, 1.32 V, 125 C | 4.37 %, 9.64 lines, fails | 4.45 %, 10.18 lines, fails | 4.45 %, 10.50 lines, fails | 5.21 %, 10.53 lines, fails |
| short | ff MOS, wcs RES, wcs CAP, wcs HBT, 1.08 V, 125 C | 0.84 %, 1.00 lines, holds | 0.87 %, 1.00 lines, holds | 0.89 %, 1.00 lines, holds | 1.58 %, 1.00 lines, holds |
| long_low | ff MOS, wcs RES, wcs CAP, wcs HBT, 1.08 V, 125 C | 1.84 %, 0.57 lines, holds | 1.55 %, 0.70 lines, holds | 1.19 %, 1.00 lines, holds | 0.84 %, 1.00 lines, holds |
| long_high | ff MOS, wcs RES, wcs CAP, wcs HBT, 1.08 V, 125 C | 2.59 %, 1.00 lines, fails | 2.47 %, 0.94 lines, fails | 2.37 %, 0.98 lines, fails | 2.64 %, 2.81 lines, fails |
| short | ss MOS, bcs RES, bcs CAP, bcs HBT, 1.32 V, -40 C | 1.12 %, 0.18 lines, holds | 1.26 %, 0.29 lines, holds | 1.84 %, 0.41 lines, holds | 1.33 %, 1.00 lines, holds |
| long_low | ss MOS, bcs RES, bcs CAP, bcs HBT, 1.32 V, -40 C | 0.23 %, 0.22 lines, holds | 0.37 %, 0.25 lines, holds | 1.12 %, 0.29 lines, holds | 0.44 %, 0.18 lines, holds |
| long_high | ss MOS, bcs RES, bcs CAP, bcs HBT, 1.32 V, -40 C | 0.76 %, 0.54 lines, holds | 1.22 %, 0.65 lines, holds | 1.73 %, 0.69 lines, holds | stopped: build/sizing/trials/gear_2_trtol_1_5_ps/long_high/ss_bcs_m40 |

The setting used before fails 4 of the 9 cases there. gear 2, 2.5 ps fails the same cases. gear 2, 3 ps fails the same cases. gear 2, trtol 1, 5 ps fails 5, 1 of them not failed before, and stops in 1. The crossing study runs the check again at the corners that it adds, on the
circuit that Sizing III leaves.

Each case again at a tenth of the chosen maximum step, everything else equal:

| case | corner | worst of vpp, FWHM, power | spectral lines apart | 2 percent, one line | seconds at a tenth of the step | seconds, one transient |
|---|---|---|---|---|---|---|
| short | slow | 0.67 % | 0.38 | holds | 364 | 37 |
| short | tt | 1.26 % | 0.40 | holds | 385 | 42 |
| short | fast | 1.33 % | 1.00 | holds | 338 | 37 |
| long_low | slow | 0.99 % | 0.51 | holds | 327 | 33 |
| long_low | tt | 0.56 % | 0.54 | holds | 313 | 33 |
| long_low | fast | 0.51 % | 0.26 | holds | 338 | 36 |
| long_high | slow | 0.44 % | 1.00 | holds | 321 | 40 |
| long_high | tt | 0.36 % | 1.00 | holds | 307 | 41 |
| long_high | fast | 1.56 % | 0.45 | holds | 323 | 41 |
| short_high | tt | 1.27 % | 0.58 | holds | 359 | 45 |

### The extracted netlist's cost

Magic writes each finger of a device as an instance of its own. Our RF writer
(`python3 -m howspark.rfextract`) merges parallel fingers into one instance with m = fingers, and
the pulse benches refuse a uwb_pulser that holds a device's fingers apart. One instance of summed
width with ng = fingers, the other way to merge, is another device on the kit's model. The
varactor primitive's RF netlist at tt, 8 GHz, the three ways:

| varactor netlist | cap_vt0_ff | q_vt0 | cap_vt12_ff | q_vt12 | q_min |
|---|---|---|---|---|---|
| m = fingers | 251.9 | 51.42 | 139.5 | 76.36 | 11.7 |
| fingers apart | 251.9 | 51.42 | 139.5 | 76.55 | 11.7 |
| summed width, ng = fingers | 189.1 | 7.184 | 100.4 | 8.655 | 6.322 |

The pulse transient at the chosen setting on the written schematic; on the same with
5 fF from every net but vdd and vss to vss and 1 fF between every two
nets that meet at a device, a stand-in for what extraction adds; and with each varactor side as 58
single-finger instances.

| netlist | case | corner | Newton iterations | time points | CPU seconds | CPU over the written schematic's |
|---|---|---|---|---|---|---|
| written schematic | long_low | tt | 228888 | 72805 | 29.8 | 1.00 |
| written schematic | short | slow | 225055 | 72646 | 30.9 | 1.00 |
| with parasitics | long_low | tt | 229958 | 72872 | 31.5 | 1.06 |
| with parasitics | short | slow | 213017 | 72647 | 30.5 | 0.99 |
| varactor fingers apart | long_low | tt | 228887 | 72805 | 523.9 | 17.58 |

### The spec faults

Each patch of tests/faults planted in a copy of the project and run there. Each cell gives the
fault's figure and, in brackets, the clean one.

| fault | case | corner | peak_ghz | band_low_ghz | band_high_ghz | fwhm_max_ps | fwhm_min_ps | vpp_min_mv | polarity | first_lobe_min |
|---|---|---|---|---|---|---|---|---|---|---|
| t5_t6_equal | short | slow | 7.8 (7.7) | 5.62 (6.16) | 10.6 (9.32) | 214 (379) | 212 (379) | 1.75e-08 (433) | 0 (1) | 0.0596 (0.189) |
| t5_t6_equal | short | tt | 8.9 (7.9) | 6.44 (6.09) | 13.1 (9.83) | 187 (322) | 140 (321) | 3.02 (462) | 0 (1) | 0.108 (0.248) |
| t5_t6_equal | short | fast | 8.1 (7.9) | 5.73 (5.91) | 11 (10.2) | 215 (269) | 215 (268) | 431 (457) | 1 (1) | 0.225 (0.294) |
| t5_t6_equal | long_low | slow | 7.6 (7.5) | 7.11 (7.14) | 7.9 (7.8) | 1.81e+03 (2.1e+03) | 1.76e+03 (2.1e+03) | 477 (477) | 0 (1) | 0.0513 (0.17) |
| t5_t6_equal | long_low | tt | 7.6 (7.6) | 7.19 (7.24) | 22.8 (7.92) | 1.88e+03 (2.06e+03) | 1.88e+03 (2.06e+03) | 513 (508) | 0 (1) | 0.168 (0.223) |
| t5_t6_equal | long_low | fast | 7.5 (7.6) | 7.11 (7.19) | 7.81 (7.87) | 2.08e+03 (2.14e+03) | 2.08e+03 (2.13e+03) | 528 (519) | 0 (1) | 0.179 (0.253) |
| t5_t6_equal | long_high | slow | 8.9 (8.8) | 8.42 (8.38) | 9.23 (9.09) | 1.91e+03 (2.11e+03) | 1.81e+03 (2.11e+03) | 586 (583) | 0 (1) | 0.05 (0.181) |
| t5_t6_equal | long_high | tt | 9.1 (9) | 8.66 (8.66) | 9.41 (9.36) | 1.98e+03 (2.05e+03) | 1.96e+03 (2.05e+03) | 646 (633) | 0 (1) | 0.166 (0.234) |
| t5_t6_equal | long_high | fast | 9 (9.1) | 8.67 (8.75) | 9.36 (9.42) | 2.08e+03 (2.11e+03) | 2.07e+03 (2.11e+03) | 687 (667) | 0 (1) | 0.215 (0.261) |
| quench_raised | short | slow | 7.3 (7.7) | 5.96 (6.16) | 8.2 (9.32) | 508 (379) | 507 (379) | 737 (433) | 1 (1) | 0.155 (0.189) |
| quench_raised | short | tt | 7.3 (7.9) | 5.61 (6.09) | 8.05 (9.83) | 449 (322) | 449 (321) | 818 (462) | 1 (1) | 0.182 (0.248) |
| quench_raised | short | fast | 7.3 (7.9) | 5.44 (5.91) | 8.01 (10.2) | 417 (269) | 416 (268) | 818 (457) | 1 (1) | 0.198 (0.294) |
| quench_raised | long_low | slow | 6.5 (7.5) | 6.08 (7.14) | 19.4 (7.8) | 2.51e+03 (2.1e+03) | 2.51e+03 (2.1e+03) | 797 (477) | 1 (1) | 0.144 (0.17) |
| quench_raised | long_low | tt | 5.8 (7.6) | 5.42 (7.24) | 17.6 (7.92) | 2.24e+03 (2.06e+03) | 2.24e+03 (2.06e+03) | 924 (508) | 1 (1) | 0.16 (0.223) |
| quench_raised | long_low | fast | 5.2 (7.6) | 4.84 (7.19) | 15.8 (7.87) | 2.26e+03 (2.14e+03) | 2.25e+03 (2.13e+03) | 983 (519) | 1 (1) | 0.164 (0.253) |
| quench_raised | long_high | slow | 7.3 (8.8) | 6.8 (8.38) | 21.8 (9.09) | 2.46e+03 (2.11e+03) | 2.46e+03 (2.11e+03) | 1.02e+03 (583) | 1 (1) | 0.156 (0.181) |
| quench_raised | long_high | tt | 6.4 (9) | 5.99 (8.66) | 19.3 (9.36) | 2.25e+03 (2.05e+03) | 2.25e+03 (2.05e+03) | 1.21e+03 (633) | 1 (1) | 0.173 (0.234) |
| quench_raised | long_high | fast | 5.7 (9.1) | 5.28 (8.75) | 17.2 (9.42) | 2.28e+03 (2.11e+03) | 2.28e+03 (2.11e+03) | 1.29e+03 (667) | 1 (1) | 0.179 (0.261) |
