# tune_dac, the pulser's tuning DAC

tune_dac sets vtune, the varactor voltage of uwb_pulser, from a 5-bit code, and so sets the
pulse's centre frequency. It is a block of its own beside the pulser. Its schematic is written by
`python3 -m howspark.sizing schematics` from `howspark/sizing/dac.py` into `xschem/tune_dac.sch`;
a test writes it again and compares. Its layout is drawn by `howspark/blocks/tune_dac.py` (`make
blocks` writes build/gds/tune_dac.gds) from the primitives' generators.

## Ports

| port | direction | what |
|---|---|---|
| vdd, vss | supply | the pulser's supply, 1.2 V |
| code0 to code4 | input | the code, code4 the MSB, static logic levels at vss and vdd |
| out | output | vtune, k / 32 of vdd at code k; drives the vtune filter inside uwb_pulser |

## Circuit

**The string.** 32 equal rppd segments of 1 um by 10 um run from vss to vdd, so tap k sits at
k / 32 of vdd. Sizing II chose a tank that needs vtune from vss at code 0 to 1.16 V at code 31 at
tt (the sizing report, section Tank). 31 / 32 of 1.2 V is 1.1625 V, 2.5 mV above that, so neither
a bottom nor a top resistor is needed and none is drawn; the pulse deck now takes its vtune from
the same taps. The output follows vdd over the corners, as the tank's varactors see vtune against
the tank, which sits at vdd. From the kit's numbers a segment is 260 x 10 / 1.012 + 70 = 2639 ohm
at tt, and the string draws 1.2 V / 84.4 kohm = 14.2 uA, 17 uW, under a third of a percent of the
6 mW power rows. The layout will fold the string into 4 columns of 8 with a dummy segment at each
end of every column; the 8 dummies are in the schematic with both ends on vss.

**The tree.** One level of switches for each bit, the LSB next to the string: level 1 joins tap
pairs, level 5 joins the two halves at out. 62 switch places in all. Each switch is an nmos, a
pmos or a transmission gate, chosen from the tap voltages it can pass. A single sg13_lv device
passes only part of the range: an nmos with its gate at vdd stops conducting as its source nears
vdd less a threshold (raised by body effect), a pmos with its gate at vss as its source nears a
threshold above vss. We ran one switch of 1 um by 0.13 um at every tap's voltage at the three
corners (`python3 -m howspark.sizing.dac switches`, run at f55ff14) and allow a single device
where it stays under 10 kohm at every corner:

| switch | passes taps | on-resistance at the worst corner (kohm) |
|---|---|---|
| nmos alone | 0 to 13 (up to 0.41 of vdd) | 7.26 at tap 13, slow; 10.3 at tap 14 |
| pmos alone | 21 to 31 (from 0.66 of vdd) | 8.65 at tap 21, slow; 10.7 at tap 20 |
| transmission gate | the rest | not run |

The slow corner (ss, 1.08 V, 125 C) is the worst on both sides. A switch that can pass taps in
both single-device ranges, or in the middle, is a transmission gate. So level 1 has 14 nmos, 7
transmission gates and 11 pmos; level 2 has 7, 4 and 5; level 3 has 3, 3 and 2; level 4 has 1, 2
and 1; level 5 is two transmission gates. That is 80 devices against 124 with transmission gates
everywhere, and every path has five switches. The single devices stay under 10 kohm at the taps
they pass, but the transmission gates of the middle taps do not at the slow corner, where a
mid-scale path is well above 50 kohm. Five inverters of 0.5 um nmos and 1 um pmos give each bit's
complement cb0 to cb4.

**Why 10 kohm.** The output feeds the vtune filter, an rppd of 1 um by 40 um into a 40 um2 gate
capacitor, a node with no DC load, so the switches' resistance only sets settling and the Thevenin
resistance that the pulse benches feed vtune through. A code change does not settle in tens of
nanoseconds, because the varactors' gates load the filtered node (vtf) beside the filter capacitor,
and the mid-scale path is slowest at the slow and cold corners. A static code does not ask for
more. Leakage of the off switches at 125 C is a few nA against these resistances, under a
millivolt, 3 percent of an LSB.

## Figures

The static bench `benches/static.sp` (written by the sizing code) sets each of the 32 codes in
turn, takes the operating point, and prints monotonic and dnl_max_lsb as the specification
defines them (the LSB is the mean step). At codes 0 and 31 it also prints the supply current and
the output resistance, from the output's shift when 100 nA is pushed into out.

At the three corners, from `python3 -m howspark.sizing.dac static` at f55ff14:

| figure | tt | slow | fast |
|---|---|---|---|
| monotonic | 1 | 1 | 1 |
| largest DNL (LSB) | 5.3e-05 | 3.0e-04 | 4.9e-05 |
| mean step (mV) | 37.50 | 33.75 | 41.25 |
| output at code 0 (V) | 3.8e-07 | 3.3e-06 | 9.6e-07 |
| output at code 31 (V) | 1.1625 | 1.0463 | 1.2788 |
| output resistance at code 0 (kohm) | 3.50 | 5.35 | 2.75 |
| output resistance at code 31 (kohm) | 12.58 | 17.59 | 8.92 |
| supply current at code 0 (uA) | 14.21 | 11.45 | 17.45 |
| supply current at code 31 (uA) | 14.21 | 11.45 | 17.45 |

In 30 mismatch samples at tt, from `signoff run signoff/pulser.toml` at f55ff14 (its
spec/values.csv): every sample is monotonic, and the largest DNL lies between 0.0090 and 0.0178
LSB, mean 0.0123, against the specification's 0.5.

The hand calculations in `tests/test_dac.py` check, at tt: the mean step against vdd / 32 and the
span from code 0 to code 31 against 31 / 32 of vdd (0.5 percent); the supply current against vdd
over 32 segments of 2639 ohm (3 percent); and the output resistance at codes 0 and 31 against the
string's Thevenin resistance k (32 - k) / 32 times a segment plus five on-resistances from the
switch run (10 percent). At code 0 that is 0 + 5 x 0.699 kohm = 3.49 kohm against 3.50 measured,
and at code 31 it is 2.56 + 5 x 2.01 = 12.6 kohm against 12.58. Another test walks the tree for
every code with the switches set by the code's bits and requires that the code's own tap, and no
other, reaches out; a tree wired in the wrong bit order fails it.

## Layout

The string is four `rppd_string` columns of 8 segments side by side, each with a dummy segment
at both ends, in one ptap ring. With 8 segments a column starts and ends on its bottom edge, so
each column's right end joins the next column's left end in Metal2, and the taps run 0 to 32
from left to right, tap 0 on vss and tap 32 on vdd. Below the string stand four ringed rows:
the level-1 nmos, the level-1 pmos, and the nmos and pmos of levels 2 to 5, with the five
inverters in the gaps of these rows. Routing is Metal1 and Metal2 only. Each tree node sits
centred over its two inputs, so every code's path has the same wires level by level, and a test
holds each level's joins to one length. Three things still differ between paths: a transmission
gate's node has two Via1 and a single switch's one, taps 8, 16 and 24 also carry the jumper from
one column to the next, and every tap's Metal2 runs the full height over the bars (the odd taps
need it, and the even ones were given the same length).

A pytest test reads the GDS before signoff runs and compares the rppd bars and MOS gates, with
their w and l, against `howspark.sizing.dac.schematic()`, and requires every port label on metal
in the top cell.

From `signoff run signoff/pulser.toml --only drc,lvs,pex,goals`, run on the layout and configuration
of commit 27bdfe9 just before it was committed:

| figure | value |
|---|---|
| size | 57.78 um x 34.36 um |
| area (the specification's goal tune_dac.area_um2) | 1985.3 um2 |
| wiring capacitance (Magic, parasitics "c") | 429.6 fF |
| drc (kit KLayout deck, density and antenna rules not run) | no violation |
| lvs | 130 devices and 8 ports match |

The static bench on the schematic (`python3 -m howspark.sizing.dac static` at f55ff14) and on
the extracted netlist (`signoff sim signoff/pulser.toml static` at 27bdfe9), side by side:

| figure | tt, schematic | tt, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| largest DNL (LSB) | 5.3e-05 | 5.3e-05 | 3.0e-04 | 2.9e-04 | 4.9e-05 | 4.9e-05 |
| mean step (mV) | 37.50 | 37.50 | 33.75 | 33.75 | 41.25 | 41.25 |
| output resistance at code 0 (kohm) | 3.50 | 3.50 | 5.35 | 5.35 | 2.75 | 2.75 |
| output resistance at code 31 (kohm) | 12.58 | 12.58 | 17.59 | 17.59 | 8.92 | 8.92 |
| supply current (uA) | 14.21 | 14.21 | 11.45 | 11.45 | 17.45 | 17.45 |

In 30 mismatch samples at tt on the extracted netlist every sample is monotonic and the largest
DNL lies between 0.0095 and 0.0182 LSB. The wiring capacitance changes no static figure, as it
should for a DC bench, and Magic's extraction (parasitics "c") gives the wires no resistance, so
the output resistance is the devices' alone. The pulse benches feed vtune from this extracted
netlist's operating point.

## Not done yet

- Wire resistance is not extracted (signoff's parasitics "c"), and density and antenna rules
  were not run.
- No LEF of tune_dac yet.
- The output resistance at mid-scale, the largest, is not printed. The string alone gives 8 x 2.64
  = 21 kohm there, and with the five switches the whole is well above 40 kohm at tt.
- Settling after a code change is not simulated. An estimate from the filter capacitor alone
  gives tens of nanoseconds, and it fails for the reasons given in Why 10 kohm.
