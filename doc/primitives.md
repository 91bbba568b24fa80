# Layout primitives

Every device arrangement of the pulser and its tuning DAC is drawn by a generator in
`howspark.layout`, and each generator has a test cell of its own that is signed off alone. This
page gives the sizes we chose for the test cells and what they measure at the three locked
corners (tt at 1.2 V and 27 C, slow at 1.08 V and 125 C, fast at 1.32 V and -40 C).

Unless a table says otherwise, every figure below comes from one run of
`signoff run signoff/primitives.toml` at commit 3681b1f. It simulated the netlists that Magic
extracted from our layouts, and its logs lie in `build/signoff/primitives/spec/BENCH/CORNER/`.
Areas and wiring capacitance come from the same run's DRC and extraction checks, except for
spiral_ct, whose area and wiring come from the run at commit 7f5f465 and whose bench figures
come from the runs named in its section (its wiring figure is the capacitance in our own
netlist), and mos_cap and varactor, whose figures come from the run at commit 78d6ade named in
their sections (the varactor's wiring figure is the capacitance in our own RF netlist, well
junction included). Each cell sits in its own closed tap ring, which counts in its area.

## Test cells

| cell | area (um2) | wiring (fF) | pins |
|---|---|---|---|
| npn_cell | 88.4 | 0.89 | C, B, E, VSS |
| guard_ring | 24.7 | 1.92 | D, G, S, VSS |
| nmos_pair | 49.0 | 5.32 | DA, DB, S, GA, GB, VSS |
| pmos_pair | 51.9 | 6.31 | DA, DB, S, GA, GB, VDD |
| nmos_mirror | 237.0 | 26.9 | IN, OUT, S, VSS |
| pmos_mirror | 154.1 | 19.3 | IN, OUT, S, VDD |
| mos_cap | 80.8 | 8.03 | G, W |
| varactor | 148.6 | 43.4 | G, W |
| rppd_string | 66.2 | 5.70 | T0 to T4, VSS |
| mim_array | 388.0 | 9.98 | PLUS, MINUS |
| spiral_ct | 41645 | 87.7 | LA, LC, LB, SUB |

## npn_cell

One npn13G2 with one emitter, placed from the kit's SG13_dev PCell and ringed by us 0.6 um out.
The bench `benches/npn_dc.sp` holds VCE at 0.4 V, the headroom T4 has in the pulser, and sweeps
the base.

| figure at IC = 1 mA | tt | slow | fast |
|---|---|---|---|
| current gain | 650 | 209 | 2309 |
| VBE (mV) | 882 | 820 | 919 |

The gain row (at least 100) is the only binding row of this configuration so far.

## nmos_pair and pmos_pair

Two devices of two 2 um fingers (L = 0.13 um) each, placed D A B B A D with a dummy at each end.
A's gates join in poly above the row and B's below it, and the drains and the shared source run
on Metal2 buses above. The pairs serve the Schmitt trigger, so the bench `benches/pair_offset.sp`
finds the input offset with both drains held at half supply, over 30 mismatch samples at tt.

| figure | nmos_pair | pmos_pair |
|---|---|---|
| 3 sigma offset at tt (mV) | 25.3 | 14.0 |

With 1 um nmos fingers the nmos offset was 35 mV, over our own 30 mV row, so both pairs now use
2 um fingers.

## nmos_mirror and pmos_mirror

A 1:4 mirror of 2 um fingers. The fingers go in pairs around a shared drain, so the input's two
fingers sit in the middle and the output's eight are split evenly to both sides, with a dummy at
each end tied to the body. The input is diode-connected by a Metal1 strap from its gate landing
to its drain bus. The nmos has 2 um channels and the pmos 1 um.

The bench `benches/mirror_ratio.sp` feeds 20 uA into the input and holds the output at half
supply. It prints the output current against four times the input as an error in percent.

| figure | tt | slow | fast |
|---|---|---|---|
| nmos ratio error (%) | +2.78 | +0.37 | +5.77 |
| nmos input VGS (mV) | 472 | 520 | 429 |
| pmos ratio error (%) | -0.54 | -1.19 | +0.18 |
| pmos input VSG (mV) | 691 | 735 | 631 |

The error is channel-length modulation. Half supply lies above the nmos input's drain voltage and
below the pmos input's, so the nmos output carries more than four times its input and the pmos
output less. With the output held at the input's own voltage both ratios come out at 4.000.
The nmos at 1 um channels gave 6 percent at tt and 11 at fast, which is why it has 2 um.

## mos_cap

An sg13_lv pmos of eight fingers, 2 um by 1 um, with source, drain and n-well joined on W and the
gate on G. Being a pmos in its own n-well, it can sit with both terminals at any voltage, as CB3
and the vtune filter need. The size is a parameter of the generator.

Every gate capacitor is drawn as a gate comb. Each finger's poly runs past both ends of the
active onto a pad with its own poly contact, and two Metal1 spines, above and below the row,
join the pads and meet in a bar left of the row, which carries G. The diffusion strips stay on
the active and drop through Via1 onto one Metal2 strap across the middle of the row, which runs
right onto the ntap ring, the well's contact. A gate bar fed from one end would put every finger
behind a few hundred ohm of poly that Magic does not extract. With both ends of every finger
contacted, each finger sees a twelfth of its own poly, which is also what the kit's RF model
assumes (its instances pass ngcon = 2).

The bench `benches/mos_cap.sp` holds W at 1.2 V, the varactor's bias, at every corner and reads
the capacitance at 1 MHz with G at 0, 0.6 and 1.2 V. These figures come from the whole
`signoff run signoff/primitives.toml` at commit 78d6ade, on Magic's netlist with the kit's
standard model.

| figure | tt | slow | fast |
|---|---|---|---|
| C, G at 0 V (fF) | 195.5 | 187.9 | 202.5 |
| C, G at 0.6 V (fF) | 184.8 | 174.0 | 196.7 |
| C, G at 1.2 V (fF) | 51.8 | 53.0 | 51.5 |
| largest over smallest | 3.77 | 3.55 | 3.93 |

With G at 0 V the channel is inverted and the capacitance is near the oxide's. The kit's pmos oxide
(TOXO 1.97 nm) gives 17.5 fF/um2, so 280 fF for the 16 um2 of gate, and 195 fF is 70 percent of
it. Poly depletion and the depth of the inversion layer take the rest. Against tt, the
capacitance moves by -3.9 and +3.6 percent at the slow and fast corners with G at 0 V, and by
-5.8 and +6.4 percent at 0.6 V. That is inside cap_cmim's 10 percent, and it falls at the slow
corner where rppd rises, which is why CB3 is a gate capacitor. Before the comb (commit 3681b1f)
the same points were 193.5, 182.8 and 49.8 fF at tt.

At 8 GHz a 1 um gate is lossy. `make` also writes our RF netlist of mos_cap (below, under
varactor), and `benches/mos_cap_rf.sp` reads it with W at 1.2 V and the small signal on G, the
gate being the side that the vtune filter and CB3 drive:

| figure at 8 GHz, RF model | tt | slow | fast |
|---|---|---|---|
| C, G at 0 V (fF) | 162.8 | 143.8 | 181.0 |
| Q, G at 0 V | 2.05 | 1.96 | 2.19 |
| C, G at 0.6 V (fF) | 106.7 | 98.4 | 120.7 |
| Q, G at 0.6 V | 2.04 | 2.22 | 1.89 |
| C, G at 1.2 V (fF) | 57.1 | 57.8 | 57.1 |
| Q, G at 1.2 V | 3.93 | 3.69 | 4.06 |

These come from `python3 -m howspark.sim benches/mos_cap_rf.sp build/rf/mos_cap.spice --corner
CORNER` at commit b59078a. Q is set by the channel: at 1 um a twelfth of the channel's DC
on-resistance is about 70 ohm against 3 ohm of gate. A vtune filter capacitor of this kind is
therefore a resistor of about half its reactance in series, which still holds vtune at RF, and
CB3 acts on the spike's nanosecond scale, where the channel is fast enough.

## varactor

The tank varactor is the gate comb with short gates: an sg13_lv pmos of forty fingers of 2 um by
0.2 um, in its own n-well and ntap ring. The gate is G and source, drain and n-well are W.

### Mode

We bias it in inversion. The gate goes on vtune and source, drain and n-well go on the tank, so
vtune from 0 to 1.16 V puts the gate 1.2 V to 0.04 V below the channel (at tt). At vtune 0 the
channel is strongly inverted and the capacitance is largest, which gives the lowest frequency,
code 0. As vtune rises the device passes threshold into depletion and the capacitance falls to
its overlap, fringe and depletion part.

The other way round, with the gate on the tank and the well on vtune, the pmos never inverts.
Its charge is carried by electrons that reach the channel only through the n-well from the ntap
ring, a path that neither the kit's model nor Magic takes from the drawing, and the kit gives no
n-well sheet resistance from which we could add it. In inversion the holes come from the p+
source and drain beside every finger, which the RF model carries in its non-quasi-static channel
and its source and drain resistance. The depletion end still draws its charge through the well,
and there we rely on the bulk resistances of the RF card (rbulko and rwello).

No junction of the device can be forward-biased. Source, drain and n-well are one net, so the p+
to n-well junction never sees a voltage, and a test checks that every finger of our netlist has
its drain, source and body on W. The n-well to substrate junction is reverse-biased by the tank's
lowest point, which was 0.70 V at the fast corner in the pulser's schematic probe (the
architecture's account). Note that the gate oxide is not so safe. With vtune at 0 and the tank
at the probe's 1.63 V peak the oxide sees 1.63 V, above the 1.2 V nominal of the thin-oxide devices, so
the sizing must hold the tank's peak near vdd.

The price of the mode is that the n-well and its junction to the substrate hang on the tank.
Magic extracts no n-well junction (the kit's Magic tech file leaves the n-well values open), and
the kit has no n-well to substrate diode, so our netlist adds it from the outer junction of the
kit's isolation box (ddnwpsub, doutcaparea_mod at xd = 0), at 1.2 V of reverse bias: 38.9 aF/um2
and 349 aF/um. For the varactor's well of 148.6 um2 and 64.4 um of edge that is 28.3 fF, of
which the edge gives 22.5 fF. The deep well's sidewall is larger than a plain n-well's, so this
errs towards more fixed capacitance on the tank. Its loss is not modelled.

### Size

The deck `benches/varactor_length.sp` sweeps the kit's RF card (rfmode = 1) over gate length with
forty 2 um fingers as separate instances, the tank at 1.2 V, and reads C and Q at 8 GHz with vtune
from 0 to 1.2 V in 0.1 V steps. These figures come from `python3 -m howspark.sim
benches/varactor_length.sp --corner tt` at commit b59078a, on the device alone.

| gate length (um) | C at vtune 0 (fF) | Q at vtune 0 | C at 0 V over C at 1.2 V | least Q |
|---|---|---|---|---|
| 0.13 | 116.7 | 121.4 | 1.50 | 66.6 |
| 0.15 | 143.6 | 85.6 | 1.72 | 28.6 |
| 0.2 | 208.7 | 42.6 | 2.17 | 9.0 |
| 0.25 | 271.6 | 25.5 | 2.50 | 5.1 |
| 0.3 | 332.8 | 17.1 | 2.77 | 3.8 |

Q falls roughly as the square of the length and the tuning ratio rises with it. At 0.13 um the
ratio is 1.5, too little for the tank's 1.4 once the fixed capacitance around the varactors
dilutes it, and at 0.25 um the least Q is about 5. We chose 0.2 um. Forty fingers give about
209 fF at the large end, in the middle of what the tank will need.

### Our RF netlist

signoff's own extraction drops rfmode = 1, and without it the model has no gate resistance and no
non-quasi-static charge, so Q reads in the thousands. `make` therefore writes our own netlist
with `python3 -m howspark.rfextract`, and signoff signs the varactor off on it
(`extracted = "build/rf/varactor.spice"`). The writer runs Magic on the GDS, compares its fingers
with the schematic's, and writes every finger with `pre_layout=0 rfmode=1`, Magic's wiring
capacitance and the well junction above. The same writer gives mos_cap's RF netlist.

The RF card gives each instance a gate resistance of rshg W / (12 L) over its fingers plus a
fixed rgo (20 ohm per square and 22 ohm for the pmos). Magic extracts one instance per finger,
which puts rgo on every finger, so the forty fingers see 0.97 ohm. The schematic repeats the
finger with m = 40 to match. One instance of forty fingers would carry rgo once, 22 ohm, which
is about twenty times the gate resistance.
From the drawing, silicided poly (the kit's rsil sheet, 7 ohm per square) over a twelfth of
each finger and one poly contact at each end (15 ohm each in Magic's table) come to 13.3 ohm a
finger, 0.33 ohm in all, so the netlist errs on the lossy side by about a factor of 3.

The RF card also widens each finger's charge by dwq = 0.476 um, a quarter of a 2 um finger. In the
same run of `benches/varactor_length.sp` the standard card gave 155.7 fF at 0.2 um and vtune 0,
against 208.7 fF from the RF card, a third more for the same drawing. The tank takes the RF
card's figure, and the sizing should treat the difference as a model uncertainty.

### Figures

The bench `benches/varactor_rf.sp` holds the tank terminal W at vdd, its DC level, drives it with
the small signal, and holds G at vtune. It reads C and Q at 8 GHz at vtune of 0, 0.3, 0.6, 0.9
and 1.2 V, and the least Q over vtune on a 50 mV grid. These figures come from the whole
`signoff run signoff/primitives.toml` at commit 78d6ade, on our RF netlist. They include our
wiring (14 fF from W to G) and well (28 fF) capacitors.

| figure at 8 GHz | tt | slow | fast |
|---|---|---|---|
| C, vtune 0 V (fF) | 251.9 | 243.0 | 259.6 |
| Q, vtune 0 V | 51.4 | 43.9 | 58.7 |
| C, vtune 0.3 V (fF) | 251.0 | 238.8 | 260.9 |
| Q, vtune 0.3 V | 40.8 | 31.8 | 50.2 |
| C, vtune 0.6 V (fF) | 239.4 | 211.1 | 257.7 |
| Q, vtune 0.6 V | 22.7 | 14.8 | 35.1 |
| C, vtune 0.9 V (fF) | 146.1 | 137.9 | 211.4 |
| Q, vtune 0.9 V | 29.9 | 61.4 | 11.9 |
| C, vtune 1.2 V (fF) | 139.5 | 138.6 | 142.4 |
| Q, vtune 1.2 V | 76.6 | 65.7 | 81.0 |
| C at 0 V over C at 1.2 V | 1.81 | 1.75 | 1.82 |
| least Q over vtune | 11.7 | 12.4 | 11.8 |

Q dips where the channel is weakly inverted, near vtune 0.8 V at tt, and the dip moves with the
threshold: at the fast corner the 0.9 V point sits in it and at the slow corner the 0.6 V point.
Most of the tuning happens in the 0.3 V around threshold, so the DAC's codes do not move the
frequency evenly, and the corners shift the code at which the step falls.

For the tank's loss, one varactor of 240 fF at a Q of 12 is a parallel resistance of about 1 kohm
at 8 GHz, and the two in series across the tank 2 kohm, against about 165 ohm for R2.

The schematic reads differently. Its device has pre_layout=1, with which the kit's model adds its
own estimate of the layout's fringe and overlap, and it has no wiring or well capacitor. On the
schematic netlist the same bench gives 297.0 fF at a Q of 34.2 at vtune 0 and 154.3 fF at 46.4 at
1.2 V, with a least Q of 8.8 (`python3 -m howspark.sim benches/varactor_rf.sp
build/spice/varactor.spice --corner tt` at commit 41e4ee1). That is 18 percent more capacitance
than our RF netlist at vtune 0, so a tank sized on schematics must be checked on the extracted
varactor.

## rppd_string

The resistor ladder of tune_dac at test size: four segments with taps T0 to T4 and a dummy
segment at each end. Every segment is a straight GatPoly bar under SalBlock, pSD, EXTBlock and the
PolyRes marker, with one row of contacts in each head. We draw EXTBlock ourselves because Magic
does not recognise an rppd without it. The contact rows sit exactly 0.2 um from the SalBlock edge,
since rule Rppd.c is both a minimum and a maximum. Neighbouring bars are joined in Metal1 at
alternating ends, and every junction is a pin, because the DAC taps each one and LVS would
otherwise merge the series segments. The dummy bars have both heads on the ring (VSS).

We chose 1 um by 3 um so that the two heads (rzspec / w, 35 ohm each) stay under a tenth of the
segment. From the kit's numbers a segment is 260 x 3 / 1.012 + 70 = 840.75 ohm at tt. The DAC
itself later took segments of 1 um by 10 um, so that its string draws 14 uA (the tune_dac page,
section Circuit). The bench `benches/rppd_string.sp` puts an eighth of the supply across the
four segments, which is what they carry in the DAC.

| figure | tt | slow | fast |
|---|---|---|---|
| resistance per segment (ohm) | 840.75 | 928.69 | 761.48 |

With 300 mismatch samples at tt (`signoff sim signoff/primitives.toml rppd_string --corner tt
--samples 300`, run before the merge at the same drawing) the worst segment lay between 0.16 and
3.7 percent from the mean of its four.

## mim_array

A 2 by 2 array of cap_cmim units of 8 um by 8 um, about the size of the pulser's output series
capacitors. Every unit is its own MIM rectangle, and all of them sit on one Metal5 sheet (the
bottom plates) under one TopMetal1 sheet (the top plates), which reaches each MIM through its
Vmim cuts. PLUS is a TopMetal1 tab above the array and MINUS a Metal5 tab below it, both clear of
the MIM, because Magic reads MIM over Metal5 as the top plate and a label there would land on the
wrong net. No PWell block may come near the units, or the kit's extraction reads a cap_rfcmim.
The schematic gives each unit with its top plate first, as LVS requires.

The bench `benches/mim_array.sp` reads the capacitance from PLUS to MINUS at 1 MHz with PLUS at
vdd.

| figure | tt | slow | fast |
|---|---|---|---|
| capacitance (fF) | 391.9 | 430.5 | 353.4 |

From the kit's numbers (1.5 fF/um2 and 0.04 fF/um of edge) the four units are 389.1 fF at tt. The
2.8 fF more that the run finds is the wiring between PLUS and MINUS that Magic extracts.

## spiral_ct

The tank spiral at test size: two turns of 8 um TopMetal2 at 3 um spacing round a hole of 120 um
across flats. That comes to 0.97 nH from LA to LB in the model (1.05 nH in the current sheet with
Mohan's published c1), 0.96 to 0.99 nH in the EM solve and 0.99 nH in the partial-inductance sum
over the drawn path with its leads (see the spiral model's page), and 158 um across the outer turn. Each turn is an octagonal ring cut at the top and at the bottom. At the top
the turns swap sides: a TopMetal2 band carries the inner turn's left half to the outer turn's
right half, and a TopMetal1 band under it carries the other pair, with a TopVia2 array at each end.
LA and LB leave the inner turn at the bottom on TopMetal1 and pass under the outer turn, and LC
leaves the bottom of the outer turn on TopMetal2. With four or six turns the crossovers alternate
between top and bottom. Only even counts are drawn, because with an odd count the centre tap
would land on the top of the outer turn, away from LA and LB.

The kit's KLayout LVS deck finds the inductor3 by the IND marker and the text "inductor3" on
TEXT, and measures it from the metal inside the marker:

| size | what the deck measures | drawn |
|---|---|---|
| w | narrowest TopMetal2 | 8 um |
| s | closest TopMetal2 gap | 3 um |
| d | width of the metal's extent, less 2 nr_r w and 2 (nr_r - 1) s | 120 um |
| nr_r | number of separate TopMetal2 pieces | 2 |

So the diagonal sides are rounded outward onto the grid, the cut ends at a crossover stay 1.7
spaces from the band, and nothing else on TopMetal2 sits in the marker. Each lead crosses the
marker's bottom edge under an IND pin, with its name on IND text just inside, and the deck sorts
the three ports from left to right into LA, LC and LB. The marker runs 20 um beyond the outer turn
and carries a PWell block and the fill blockers, as the kit's own inductors do. We leave NoRCX off,
because our extraction takes the spiral's capacitance from Magic. A ptap bar below the leads ties
the substrate (SUB), which the deck reaches through the edge of the PWell block. The pins for
Magic and signoff are ordinary metal labels on the leads, outside the marker.

The schematic places the kit's inductor3 symbol with its netlist format narrowed, so that it
writes `XL1 LA LC LB SUB inductor3 w=8e-6 s=3e-6 d=120e-6 nr_r=2` without an m, since inductor3
is our own model.

| check | result |
|---|---|
| drc, in the whole `signoff run signoff/primitives.toml` | no violation |
| lvs, same run, by the kit's KLayout deck | 1 device and 4 ports match |
| the kit's `run_lvs.py` on the built GDS | `L$1 LA LC LB SUB inductor3 w=8u s=3u d=120u nr_r=2`, netlists match |
| the same with nr_r=3 or d=140e-6 in the schematic (tests/test_spiral_layout.py) | netlists do not match |
| pex, same run | our own netlist, below |
| fault tm2_spacing (inner turn 1.1 um wider on one side) | caught by drc, TM2.b |

Note that `run_lvs.py` exits with 0 on a mismatch and reads an inductor3 only from an L line (the
symbol's LVS form), so tests/test_spiral_layout.py rewrites the X line and reads the verdict from
the log.

Magic cannot extract an inductor3, so `make` writes the netlist that signoff simulates
(`python3 -m howspark.extract`, into build/own/). The kit's deck measures the sizes, run with
`--net_only`, and Magic (`extract/capacitance.tcl`) finds the spiral metal's capacitance to the
substrate, which it hangs on one net because the metal joins LA, LC and LB. The netlist holds one
inductor3 with the measured sizes and the model's shunt branch off, and the capacitance as
capacitors of a quarter at LA and LB and a half at LC. So it is counted once.

Magic reads a copy of the layout without the kit's fill-blocking markers (the .nofill layers). It
puts those markers on its well plane and finds no substrate under them, so with them the spiral
came out at 31.3 fF, and without them at 87.7 fF. The model's shunt branch gives 81.3 fF from the
same area and perimeter coefficients (3.233 aF/um2 and 31.175 aF/um), and on lone TopMetal2
plates, bars and 45 degree bars Magic agrees with those coefficients to 0.1 percent. A test holds
Magic's figure for spiral_ct within 30 percent of the model's.

The bench `benches/spiral_ac.sp` drives 1 A from LB into LA with LC grounded.

| figure | tt | slow | fast |
|---|---|---|---|
| inductance at 8 GHz (nH) | 0.994 | 0.994 | 0.994 |
| Q at 8 GHz | 18.6 | 13.8 | 24.3 |
| self-resonance (GHz) | 48.9 | 48.9 | 48.9 |

These come from the whole `signoff run signoff/primitives.toml` at commit eba2a2c, on our own
netlist, after the model's c1 was fitted to the EM solve (see the spiral model's page). Q falls at
the slow corner because the model's metal resistance carries its temperature coefficient. The
inductance reads above the model's 0.967 nH because the self-resonance lifts it by
1 / (1 - (8 / 48.9)^2) at 8 GHz.

The two earlier models gave these figures, the first at commit 7f5f465 (whole signoff run) and
023a49b (three `signoff sim` runs, the same to the digits shown) with the earlier skin factor, the
second at commit 16dc30e (three `signoff sim` runs) with the slab skin factor, both with Mohan's
published c1 of 1.07:

| figure, earlier models | tt | slow | fast |
|---|---|---|---|
| inductance at 8 GHz (nH), both | 1.087 | 1.087 | 1.087 |
| Q at 8 GHz, earlier skin factor | 15.5 | 11.5 | 20.3 |
| Q at 8 GHz, slab skin factor | 20.2 | 15.0 | 26.4 |
| self-resonance (GHz), both | 46.8 | 46.8 | 46.8 |

## Hand calculations

Each kind of figure is held against a hand calculation at tt in pytest, on the schematic netlist,
except the 8 GHz figures of varactor and mos_cap, which run on our RF netlist.

| figure | hand calculation | test |
|---|---|---|
| mirror ratio | the drawn 8:2 fingers, within 1 percent, with the output at the input's voltage | tests/test_characterisation.py |
| mirror error sense | positive for the nmos and negative for the pmos at half supply | tests/test_characterisation.py |
| gate capacitance | 60 to 90 percent of Cox W L from the kit's TOXO and EPSROXO | tests/test_characterisation.py |
| varactor capacitance at 8 GHz | the device alone (our wiring and well capacitors taken off) within 55 to 100 percent of Cox W L; 74 percent at tt | tests/test_varactor.py |
| varactor and mos_cap Q at 8 GHz | 1 / (omega R C), with R the RF card's gate resistance over the comb plus a twelfth of the channel's DC on-resistance; the model sits 1.87 times above it at 0.2 um and 1.14 times at 1 um | tests/test_varactor.py |
| comb gate resistance | silicided poly and one poly contact at each end of a finger, 13.3 ohm, below the RF card's 38.7 ohm a finger | tests/test_varactor.py |
| well junction | area and edge of the drawn n-well times the kit's junction numbers at 1.2 V | tests/test_varactor.py |
| rppd segment | sheet resistance times squares plus two heads, from the kit's model and corner files, within 10 percent | tests/test_rppd.py |
| MIM capacitance | area and perimeter capacitance from the kit's model and corner files, within 1 percent | tests/test_mim.py |
| spiral inductance and Q | the current-sheet expression and the resistance's closed form, against an ngspice AC run of the model at 7 GHz, within 0.1 percent | tests/test_spiral_model.py |
| spiral skin factor | the slab fed from both faces, solved by finite differences at t / delta = 0.5, 1 and 3, within 1e-6 | tests/test_spiral_model.py |
| spiral partial-inductance sum | Grover's square loop of rectangular wire within 0.5 percent, and the Neumann integral by quadrature for parallel and 45 degree pairs | tests/test_greenhouse.py |
| spiral capacitance | Magic's figure against the model's shunt branch, within 30 percent | tests/test_extract.py |
