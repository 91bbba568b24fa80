# The inductor3 model

The kit ships no model for its inductor3, so we use our own pi model of the centre-tapped
octagonal spiral on TopMetal2. It is the subcircuit `inductor3` in `models/inductor3.lib`, written
by `python3 -m howspark.spiral models/inductor3.lib` (or `make models`) from the closed forms in
`howspark.spiral` and from numbers read out of the kit's own files. The generated file is
committed, and a test regenerates it and fails if the two differ.

Each half of the winding (LA to LC and LC to LB) is a resistor in series with an inductor. The
two inductors are coupled, and each terminal has a capacitor to SUB. The subcircuit computes every
element from its instance parameters with `.param` expressions, which are the Python closed forms
written out in SPICE, so a geometry gives the same numbers in Python and in ngspice.

## Terminals and parameters

The terminal order is the one the kit's LVS deck uses when it extracts an inductor3.

| terminal | meaning |
|---|---|
| LA | one end of the winding |
| LC | centre tap |
| LB | other end of the winding |
| SUB | substrate under the spiral |

| parameter | unit | default | meaning |
|---|---|---|---|
| w | m | none | track width |
| s | m | none | spacing between turns |
| d | m | none | inner diameter, flat to flat |
| nr_r | | none | number of turns, a whole number of at least 2 |
| shunt | | 1 | 0 removes the three capacitors to SUB |
| freq | Hz | 8e9 | frequency at which the series resistance is evaluated |

The sizes are given in metres, as an xschem netlist writes them, for example
`x1 LA LC LB SUB inductor3 w=8e-6 s=3e-6 d=120e-6 nr_r=2`. The geometry has no usable default.
An instance that leaves out w, s, d or nr_r, or gives nr_r below 2 or not whole, gets an infinite
resistance and ngspice stops with an error on the model's resistor.

## Inductance

The total inductance from LA to LB is the current-sheet expression for an octagonal spiral from
"Simple Accurate Expressions for Planar Spiral Inductances" (Mohan, del Mar Hershenson, Boyd, Lee;
IEEE JSSC 1999), section II, with c2 = 2.29, c3 = 0 and c4 = 0.19 as published and c1 = 0.981
fitted to the EM solve of our drawn spirals (see EM solve below), in place of the paper's 1.07.
The inner diameter is d, and the outer diameter is d + 2 nr_r w + 2 (nr_r - 1) s. The fit takes
the model's inductance as Im(Z) / omega between LA and LB with its shunt branch on and LC open,
the quantity that the EM port sees, and centres it on the twelve EM points of the table (two
geometries, two metal models, 1, 3 and 8 GHz), so that its worst errors either way are equal.
They are -1.6 and +1.6 percent. The fit is `spiral.fit_c1`, and a test recomputes it from the
committed table. It holds for what was solved, two-turn spirals of 8 um at 3 um round 120 to
161 um. Another turn count or width needs its own EM solve before the model is trusted there.

### Solved family

The model answers only inside the family that the committed EM table solved. `howspark.spiral`
reads the table's line of solved sizes and groups its geometries by track width, spacing and turn
count; each group covers the inner diameters from its smallest to its largest solved one. Today
that is one group, w = 8 um, s = 3 um and 2 turns with d from 120 to 161 um. Sizes are compared
in whole nanometres, the layout's database unit, which is finer than the 5 nm drawing grid and
coarser than the float error of sizes written in metres.

Inductance with the fitted c1, the halves, resistance, Q, the one-port impedance and the shunt
capacitance refuse any other geometry with `spiral.SpiralError`, which names `make em`. A missing
or garbled table refuses every geometry the same way. Once `make em` has solved a geometry and
its table is committed, the family grows to hold it and the refit of c1 from that table stands.
The sizing's tank, the extraction and the signoff checks that read a netlist's spiral all ask the
model this way.

Comparisons answer anywhere. The current sheet with Mohan's published coefficients and the
modified Wheeler expression are not our fit and are never refused. The partial-inductance table
below and the tests of the closed forms' algebra at other sizes call the model with
`trusted=False`. ngspice cannot refuse a geometry, so a test holds every inductor3 in the
schematics, the built and extracted netlists, the benches and the sizing's tank inside the
family, and requires spiral_ct's and the pulser's spirals to be rows of the table.

The published current sheet with c1 = 1.07 and the modified Wheeler expression of the same paper
(K1 = 2.25, K2 = 3.55) stay as second checks, and the tests require the model to lie within 10
percent of both. At the pulser's spiral the model is 8.3 percent under the published current sheet.

The two halves have equal inductance L_half and a coupling k. Along any radius each half takes
every other track, so we treat one half as a spiral of nr_r / 2 turns at the same mean diameter
whose own turns lie w + 2 s apart, and take its inductance from the same current-sheet expression.
k is then set so that 2 L_half (1 + k) equals the total, which keeps the differential inductance
exactly at the current-sheet value. For the pulser's spiral k is 0.53. It rises with the turn
count, to 0.71 for three turns of 5 um with 2 um spacing around 100 um. The common-mode
inductance, LA and LB together against LC, is L_half (1 - k) / 2. It rests on our estimate of k
and carries no weight in the differential tank.

### Partial-inductance check

A second estimate works from the path that the generator draws. `howspark.greenhouse` takes the
generator's own turn edges, crossover bands and lead gap and follows the centre line of the winding
from LA's TopVia2 on the inner turn, out along one half and through the crossovers, round the outer
turn past LC, and back along the other half to LB. It then adds up the partial inductances of the
straight pieces, as "Design of Planar Rectangular Microelectronic Inductors" (H. M. Greenhouse,
IEEE Trans. PHP 1974) does for rectangular spirals:

- each piece is a bar of width w and TopMetal2's thickness t, whose self-inductance is
  (mu0 l / 2 pi) (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)),
- two parallel pieces take the mutual inductance of two filaments of any length and offset from
  "Inductance Calculations" (F. W. Grover), at the geometric mean distance of two strips of width w,
- two pieces at 45 or 135 degrees take the Neumann integral of their centre filaments, in closed
  form, and perpendicular pieces give nothing.

An octagon has many pieces at 45 degrees, and neighbours that meet at a corner couple strongly,
so these pairs are integrated and not dropped. Centre filaments overstate that coupling a little.
Splitting every track into 16 thin strips side by side
(`python3 -m howspark.greenhouse --strips 16`, at zero thickness) lowers the sum by 0.3 to 0.8
percent for the geometries below, and a test holds the difference under 1 percent. The TopMetal1
underpasses and crossover bands are taken in the plane of TopMetal2 at its thickness.

The table comes from `python3 -m howspark.greenhouse` at commit 90b7f37. The model's column for
the four-turn spirals lies outside the solved family and is there for comparison only. The partial
sum is the winding from via to via. The column with leads continues LA and LB down to the edge of the IND
marker, where the kit's deck puts the device's ports.

| w (um) | s (um) | d (um) | nr_r | current sheet, c1 = 1.07 (nH) | model, c1 = 0.981 (nH) | partial sum (nH) | with leads (nH) | model over leads (%) |
|---|---|---|---|---|---|---|---|---|
| 8 | 3 | 120 | 2 | 1.055 | 0.967 | 0.955 | 0.990 | -2.3 |
| 8 | 3 | 160 | 2 | 1.480 | 1.356 | 1.350 | 1.384 | -2.0 |
| 8 | 3 | 160 | 4 | 5.246 | 4.809 | 4.870 | 4.993 | -3.7 |
| 5 | 2 | 100 | 4 | 3.273 | 3.001 | 2.991 | 3.080 | -2.6 |

The published current sheet lies 5 to 7 percent above the partial sum with leads. The EM solve
reads 0.956 to 0.992 nH at spiral_ct, up to 3.5 percent under the partial sum with leads (0.990 nH),
and the fitted model lies 2 to 4 percent under it. The partial sum cannot be the model itself, because ngspice has to compute the inductance in
`.param` expressions from the four sizes that the kit's deck measures, and a sum over the drawn
path cannot be written that way.

## Series resistance

At DC the resistance counts three parts, following the arrangement of the kit's inductor3 cell
(LA and LB leave the inner turn on TopMetal1 under the winding, and LC sits on the outer turn):

- the TopMetal2 winding, 8 tan(pi/8) nr_r d_avg long, at TopMetal2's sheet resistance,
- the TopMetal1 underpasses at TopMetal1's sheet resistance. Each lead runs nr_r w + (nr_r - 1) s
  under the winding, and each of the nr_r - 1 crossings has a bridge of sqrt(2) (w + s) + w,
- 2 nr_r arrays of TopVia2, one where each lead meets the inner turn and two at each bridge, each
  holding as many cuts as fit a w by w landing.

Leads beyond the outer edge of the winding are layout wiring and are left to the extraction.

At the operating frequency the TopMetal2 part is multiplied by a skin factor plus a crowding term,
and the TopMetal1 part by its own skin factor. The vias are left at their DC value.

The skin factor is that of a slab whose two broad faces see the same field,

R_ac / R_dc = (x / 2) (sinh x + sin x) / (cosh x - cos x), with x = t / delta,

where delta = sqrt(rho / (pi f mu0)) and rho is the sheet resistance times the thickness t. It
tends to 1 + x^4 / 180 at low frequency, is 1.0055 at one skin depth and 1.378 at three. A track
over a ground plane would have its field on the face towards the plane only, which gives
x (sinh 2x + sin 2x) / (cosh 2x - cos 2x), 1.086 at one skin depth and 3.01 at three. The spiral
has no such plane. The substrate lies far below and conducts poorly, and the return current of
each half is the other half of the winding, whose tracks run beside each track and not under it.
The field therefore circles each track and meets its top and bottom faces alike, and the current
is symmetric about the mid-plane. The neighbours' field, which crowds the current across the
track's width, is the crowding term below. The TopMetal1 underpasses take the same factor. At
8 GHz TopMetal2's skin depth is 1.02 um, so x = 2.93 and the factor is 1.351.

Up to commit 8394bbc the factor was x / (1 - exp(-x)) with x = t / (2 delta). It is 1.27 at one
skin depth, where the slab loses only half a percent more, and it read the pulser's spiral 21
percent high at 1 GHz (2.185 against 1.812 ohm) and 30 percent high at 8 GHz. The figures below
are `spiral.resistance` and `spiral.quality` at 27 C, at that commit and at commit 167b3f9, which
brought the slab factor. The crowding term is the same in both.

| at 8 GHz and 27 C | x / (1 - exp(-x)), 8394bbc | slab, 167b3f9 |
|---|---|---|
| TopMetal2 skin factor | 1.907 | 1.351 |
| TopMetal1 skin factor | 1.540 | 1.066 |
| crowding term | 0.328 | 0.328 |
| R_ac LA to LB (ohm) | 3.320 | 2.550 |
| Q | 16.0 | 20.8 |

The crowding term is the proximity loss from the neighbouring turns. "Analysis of current crowding
effects in multiturn spiral inductors" (Kuhn, Ibrahim; IEEE T-MTT 2001) gives, in its first-order model, the
critical frequency f_crit = 3.1 (w + s) R_sheet / (2 pi mu0 w^2) and the low-frequency rise
(f / f_crit)^2 / 10. For TopMetal2 f_crit is only 0.74 GHz at the pulser's spiral, and the
square law taken to 8 GHz would make the winding 12.6 times its DC resistance. Above f_crit the
track is several skin depths wide, the eddy currents screen the field, and the loss grows with
sqrt(f) instead. We use (f / f_crit)^2 / (10 sqrt(1 + (f / f_crit)^3)), which follows the paper
below f_crit and the sqrt(f) growth above it. That joint is our own choice and has not been
compared with an EM solver.

The result at the pulser's spiral is 1.52 times the DC resistance at 8 GHz.

The kit's parasitic metal resistor (Rparasitic in its ngspice resistor models) carries a linear
temperature coefficient for aluminium, and the model puts it on both resistors as tc1 around
ngspice's TNOM of 27 C. The corners therefore move the resistance by 1 + tc1 (T - 27), which is
1.35 at 125 C. Note that tc1 scales the whole AC resistance, while the skin-limited part really
grows only with the square root of the resistivity. The model is therefore pessimistic at the hot
corner and optimistic at the cold one.

The resistance is a constant in SPICE, evaluated at `freq`, so a transient sees the AC value at
every frequency including DC. Benches should set freq near the tank's frequency. The bias current
through each half then sees about 1.5 times its real DC drop. For example, 7.5 mA through one half
of the pulser's spiral drops 9.6 mV in the model at 8 GHz against 6.3 mV at DC.

The kit's ngspice resistor corners leave metal resistance at its nominal value, and so does the
model. Magic's high-resistance extraction variant has 14.5 mohm per square for TopMetal2, which
we do not follow.

Against the EM solve the resistance needed no change. At 8 GHz the model's Re(Z) with its shunt
branch lies between the solve's two metal models at both geometries, and at 1 and 3 GHz it lies
within 10 percent of the nearer one, which is the meshed metal volume every time (see EM solve).
The surface impedance model reads 20 percent under the volume's at 0.1 GHz, where the hand
figure of the DC resistance agrees with the volume, so the surface model's R is a lower bound.

## EM solve

`make em` installs the optional group `em` (gds2palace, palace-solver and gmsh, pinned in
pyproject.toml) and runs `python3 -m howspark.em`. It draws the spiral with our generator at
spiral_ct's sizes and at the pulser's (`howspark.sizing.pulser.CHOSEN.spiral`), keeps TopMetal1,
TopVia2 and TopMetal2, and puts one lumped port on a sheet across the 14 um gap between the ends of
the LA and LB leads, at the bottom of TopMetal1. LC is left open, so the port sees the differential
impedance. gds2palace meshes it on its SG13G2 stackup (SG13G2_FEM_200um.xml, with 100 um of oxide
and air around the layout) at 3 um along every conductor edge, and Palace solves it from 0.1 to
10 GHz in 0.1 GHz steps, once with a surface impedance on hollow conductors and once with the metal
meshed as a volume, each on 3 MPI processes of one thread. L, R and Q come from
Z = 50 (1 + S11) / (1 - S11) after the port sheet's own inductance, 5.3 pH as a flat strip of 14
by 8 um, is taken off. A negative inductance, a Palace run that fails or writes no port-S.csv, and
a geometry that the generator refuses each stop the run with an error.

The table is `tests/cases/spiral_em.csv`, written by `make em` at commit d9e4948 with gds2palace
0.9.2, palace-solver 0.18.1.post5 (Palace v0.18.1) and gmsh 4.15.2. The whole run took 12 minutes.

| geometry | metal model | mesh (um) | f (GHz) | R (ohm) | L (nH) | Q |
|---|---|---|---|---|---|---|
| spiral_ct | surface | 3 | 1 | 1.524 | 0.9677 | 4.0 |
| spiral_ct | surface | 3 | 3 | 1.726 | 0.9559 | 10.4 |
| spiral_ct | surface | 3 | 8 | 2.401 | 0.9856 | 20.6 |
| spiral_ct | volume | 3 | 1 | 1.804 | 0.9832 | 3.4 |
| spiral_ct | volume | 3 | 3 | 2.192 | 0.9736 | 8.4 |
| spiral_ct | volume | 3 | 8 | 3.376 | 0.9919 | 14.8 |
| pulser | surface | 3 | 1 | 1.828 | 1.3613 | 4.7 |
| pulser | surface | 3 | 3 | 2.099 | 1.3542 | 12.2 |
| pulser | surface | 3 | 8 | 3.237 | 1.4396 | 22.4 |
| pulser | volume | 3 | 1 | 2.200 | 1.3809 | 3.9 |
| pulser | volume | 3 | 3 | 2.712 | 1.3760 | 9.6 |
| pulser | volume | 3 | 8 | 4.567 | 1.4473 | 15.9 |
| pulser | surface | 2 | 1 | 1.824 | 1.3631 | 4.7 |
| pulser | surface | 2 | 3 | 2.084 | 1.3565 | 12.3 |
| pulser | surface | 2 | 8 | 3.191 | 1.4402 | 22.7 |
| pulser | volume | 2 | 1 | 2.200 | 1.3829 | 4.0 |
| pulser | volume | 2 | 3 | 2.683 | 1.3782 | 9.7 |
| pulser | volume | 2 | 8 | 4.417 | 1.4498 | 16.5 |

The mesh check solves the pulser's spiral again at 2 um. L moved by 0.17 percent and R at 8 GHz
by 1.42 percent in the surface model and 3.28 percent in the volume, under the 1 and 5 percent allowed. A 3 um solve took 1.4 to 1.8 minutes and 2.8 to
4.2 GB over its three processes, a 2 um one 2.6 to 3.1 minutes and 5.7 to 7.1 GB (Palace's own
count), with other jobs on the machine.

The model against the solve, with its shunt branch on and LC open:

| geometry | f (GHz) | model L (nH) | EM L, surface and volume (nH) | L error (%) | model R (ohm) | EM R, surface and volume (ohm) |
|---|---|---|---|---|---|---|
| spiral_ct | 1 | 0.9675 | 0.9677, 0.9832 | -0.0, -1.6 | 1.814 | 1.524, 1.804 |
| spiral_ct | 3 | 0.9705 | 0.9559, 0.9736 | +1.5, -0.3 | 2.020 | 1.726, 2.192 |
| spiral_ct | 8 | 0.9917 | 0.9856, 0.9919 | +0.6, -0.0 | 2.681 | 2.401, 3.376 |
| pulser | 1 | 1.3674 | 1.3613, 1.3809 | +0.5, -1.0 | 2.228 | 1.828, 2.200 |
| pulser | 3 | 1.3752 | 1.3542, 1.3760 | +1.6, -0.1 | 2.507 | 2.099, 2.712 |
| pulser | 8 | 1.4314 | 1.4396, 1.4473 | -0.6, -1.1 | 3.486 | 3.237, 4.567 |

## Shunt capacitance

The winding's capacitance to substrate is its TopMetal2 area and perimeter times Magic's nominal
area and perimeter coefficients to substrate. Each half puts half of its capacitance at either end,
so LC takes half of the total and LA and LB a quarter each. The TopMetal1 underpasses are not
counted, and the capacitors go straight to SUB with no substrate resistance, so substrate loss is
not part of the model's Q.

With shunt=0 the three capacitors are zero. Our extracted netlists use this, because the
extraction writer adds the spiral's own capacitance, as Magic extracts it, as explicit capacitors
at LA, LB and LC.

## Kit numbers

The generator reads these at run time and writes them into the model as values.

| number | read from | value in the committed model |
|---|---|---|
| TopMetal2 and TopMetal1 sheet resistance | Magic extraction table, nominal variant | 11 and 18 mohm per square |
| resistance of one TopVia2 cut | Magic extraction table, nominal variant | 1.1 ohm |
| TopMetal2 capacitance to substrate | Magic extraction table, nominal variant | 3.233 aF/um2 and 31.175 aF/um |
| TopMetal2 and TopMetal1 thickness | ITF layer stack of the kit's parasitic extraction | 3 and 2 um |
| TopVia2 size, space and enclosure | DRC rules TV2.a, TV2.b, TV2.c and TV2.d | 0.9, 1.06 and 0.5 um |
| metal temperature coefficient | Rparasitic in the kit's ngspice resistor models | 0.00353 per K |

## Figures at spiral_ct's sizes

For w = 8 um, s = 3 um, d = 120 um and nr_r = 2. The temperatures are those of the locked corners.

| figure | 27 C (tt) | 125 C (slow) | -40 C (fast) |
|---|---|---|---|
| inductance LA to LB (nH) | 0.967 | 0.967 | 0.967 |
| R_dc (ohm) | 1.680 | 2.261 | 1.283 |
| R_ac at 7 GHz (ohm) | 2.429 | 3.269 | 1.854 |
| R_ac at 8 GHz (ohm) | 2.550 | 3.432 | 1.947 |
| Q at 7 GHz | 17.5 | 13.0 | 22.9 |
| Q at 8 GHz | 19.1 | 14.2 | 25.0 |
| Q at 9 GHz | 20.5 | 15.2 | 26.8 |
| shunt capacitance, LA, LC, LB (fF) | 20.3, 40.6, 20.3 | same | same |

Of the 1.680 ohm at DC, the winding takes 1.267 ohm, the underpasses 0.139 ohm and the four via
arrays of 16 cuts 0.275 ohm. Each half has 0.316 nH.

The figures come from the Python closed forms at commit 90b7f37. The tests also run the
testbench `tests/cases/inductor3_ac.sp` in ngspice at the locked corners. It drives 1 A between LA
and LB at 7 GHz with the shunt branch off and reads L, R and Q, drives LC against LA and LB for the
common-mode inductance, and reads the capacitance to SUB at 1 MHz with the shunt branch on and
off. ngspice and Python agree to within 1e-5 at every corner, and the resistance at 125 C is
1 + 98 tc1 times the one at 27 C. A further deck evaluates the resistance at freq = 1 kHz, 1 GHz
and 3 GHz, so that ngspice follows the skin factor below the tank's frequency too, and another
drives LA against LB with the shunt branch on and LC open, which must give the impedance that the
fit of c1 uses.
