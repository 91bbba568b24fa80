# Howspark

Howspark is an impulse-radio UWB pulser for implant telemetry on IHP SG13G2 at 1.2 V, with a 5-bit
rppd tuning DAC. The circuit follows the SiGe impulse generator of "Si/SiGe HBT UWB Impulse
Generator Tunable to FCC, ECC and Japanese Spectral Masks" (section III). Every device arrangement
is drawn by our own generators in `howspark.layout` with klayout.db. Only the npn13G2 is placed
from the kit's PCell library, and we wire, label and ring it.

## What is built so far

| cell | contents | pins |
|---|---|---|
| npn_cell | one npn13G2 (Nx = 1) in a closed ptap ring | C, B, E, VSS |
| guard_ring | an sg13_lv nmos (2 fingers of 1 um, L = 0.13 um) in a closed ptap ring | D, G, S, VSS |
| nmos_pair | sg13_lv nmos pair D A B B A D, 2 fingers of 2 um per device, in a ptap ring | DA, DB, S, GA, GB, VSS |
| pmos_pair | sg13_lv pmos pair D A B B A D, 2 fingers of 2 um per device, in an ntap ring | DA, DB, S, GA, GB, VDD |
| nmos_mirror | sg13_lv nmos 1:4 mirror, 2 input fingers in the middle of 8 output fingers, 2 um by 2 um, a dummy at each end, in a ptap ring | IN, OUT, S, VSS |
| pmos_mirror | the same in pmos with 1 um channels, in an ntap ring | IN, OUT, S, VDD |
| mos_cap | sg13_lv pmos gate capacitor, 8 fingers of 2 um by 1 um, source, drain and n-well joined on W, every finger's gate contacted at both ends from a Metal1 comb | G, W |
| varactor | the tank varactor: the same gate comb with 40 fingers of 2 um by 0.2 um, biased in inversion (G on vtune, W on the tank) | G, W |
| rppd_string | four rppd segments of 1 um by 3 um in series, a dummy segment at each end, in a ptap ring | T0 to T4, VSS |
| mim_array | 2 x 2 cap_cmim units of 8 um x 8 um | PLUS (top plate, TopMetal1), MINUS (bottom plate, Metal5) |
| spiral_ct | centre-tapped octagonal spiral on TopMetal2, 2 turns of 8 um at 3 um round a 120 um hole | LA, LB (TopMetal1), LC (TopMetal2), SUB |

Each cell has a schematic in `xschem/` that the build netlists to SPICE with the kit's xschemrc.

The sizing of the pulser (`howspark.sizing`) writes the Schmitt trigger with its step driver
(`schmitt`), the spike circuit (`spike`) and the whole pulser (`uwb_pulser`, written flat from the
two with the oscillator, its tank and the output coupling) into `xschem/` from one jinja2 template,
with the spike bench `benches/spike.sp`. `long` is a static mode input of uwb_pulser. Change it
only while `trig` is low, because raising it while `trig` is high gives one extra burst in that
period. `python3 -m howspark.sizing.pulse CASE --corner tt` runs one pulse case of the written
pulser through `python3 -m howspark.analysis`. They are committed, and a test writes them again and
compares. `python3 -m howspark.sizing report` runs the studies behind the chosen values at the
three corners and writes `doc/sizing.md`. It needs a clean tree, because the page names the commit
it ran on.
The open items of the specification are listed in `signoff/pending`.

`doc/primitives.md` describes each cell's drawing and gives its figures at the three corners.

The spiral's pi model is our own subcircuit `inductor3` in `models/inductor3.lib`, generated from
closed forms and the kit's numbers by `make models` and committed. Its inductance is the current
sheet with c1 fitted to an EM solve of the drawn spiral (`make em`). `doc/spiral_model.md` describes
it, and `python3 -m howspark.greenhouse` prints the partial-inductance sum over the drawn spiral
that checks it.

signoff's own extraction drops the kit's `rfmode=1`, so the varactor is signed off on our RF
netlist, which `python3 -m howspark.rfextract` writes from Magic's extraction with the flag on and
the n-well junction added. mos_cap gets one too, for its 8 GHz figures.

## Tools

The project needs, on PATH: `signoff` (the machine's sign-off command), `xschem`, `magic`,
`netgen`, `klayout` and `ngspice`, a Python 3.11 `python3` with pip, and the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`). Our scripts take the kit that `PDK` names, which the
Makefile sets to `ihp-sg13g2` and which is also the default when `PDK` is unset. They refuse
any other name. The Python dependencies (numpy, scipy, jinja2, klayout,
pytest) are installed by `make`. Note that this machine's shell sets `PDK` to another kit, so a
script run outside make needs `PDK=ihp-sg13g2` in front.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, which is not a sign-off. The primitives
configuration passes. The pulser configuration (`signoff/pulser.toml`) signs off tune_dac's
layout in DRC, LVS and extraction and holds uwb_pulser by its schematic until it is drawn; it
runs the DAC's static rows on its extracted netlist and the pulse
benches at the three corners and in 30 mismatch samples, and every item it cannot pass yet stands
in `signoff/pending`, so it ends in `SIGNOFF OPEN`. CI runs both configurations whole and then
`make check-estimate`.

## Commands

| command | does |
|---|---|
| `make` | installs the Python dependencies, rewrites models/inductor3.lib, writes every GDS into build/gds, every schematic netlist into build/spice, our own extracted netlist of spiral_ct into build/own, and the RF netlists of varactor and mos_cap into build/rf |
| `make signoff` | the main job: `make`, then `signoff run` on every configuration in signoff/, whole |
| `make test` | the tests: `make`, then pytest and the own checks (`make check-guards`) |
| `make em` | installs the optional group `em` (gds2palace, palace-solver, gmsh) and solves the drawn spiral at spiral_ct's and the pulser's sizes with Palace in both metal models, then again at a 2 um mesh at the pulser's; prints L, R and Q at 1, 3 and 8 GHz and writes build/em/spiral_em.csv, whose committed copy is tests/cases/spiral_em.csv. The spiral model reads the family of geometries it trusts from that copy and refuses any other. About 12 minutes and up to 7 GB on 3 cores, outside CI |
| `make blocks` | writes the drawn blocks' GDS into build/gds (tune_dac so far, by `python3 -m howspark.blocks.tune_dac OUT.gds`) |
| `make check-guards` | requires every npn13G2 and every matched MOS pair in the built GDS to sit in a closed ring of its tap |
| `make check-estimate` | after `signoff run signoff/pulser.toml`: each pulse bench's FFT peak against equation (3) with that corner's tank capacitance and the spiral model, and each long-mode bench's 10 dB band against 1.137 / FWHM, corner by corner from spec/values.csv. It reads the netlist that signoff simulated for each bench and corner, and fails when its varactors are not the sizing's or when values.csv is older than it |
| `python3 -m howspark.bench CASE` | a pulse bench as signoff runs it (CASE short, long_low, long_high, short_high, prf or sens): tune_dac's operating point at the case's code, then uwb_pulser's transient with vtune fed through the DAC's output resistance; it reads signoff's SIGNOFF_* settings. At a corner (not in a mismatch sample) it also prints tank_cap_ff, the tank's capacitance from an operating point of the simulated netlist's own instances on the tank nets (`howspark.tankcap`) |
| `python3 -m howspark.sizing schematics` | writes the sized schematics (schmitt, spike, uwb_pulser, tune_dac) into xschem/ and the spike and static benches into benches/ |
| `python3 -m howspark.sizing.dac switches` | runs one tune_dac switch at every tap's voltage at the three corners, prints the on-resistance table and the switch choice it gives |
| `python3 -m howspark.sizing.dac static` | runs the static bench (`benches/static.sp`) on the tune_dac netlist at the three corners |
| `python3 -m howspark.sizing report` | runs the sizing studies (solver, trigger, spike schemes, CB3, timing) and writes doc/sizing.md |
| `python3 -m howspark.sim DECK [NETLIST ...] --corner tt` | runs one bench deck at a locked corner and prints its figures, for characterisation outside signoff |
| `python3 -m howspark.sizing.cb3` | runs the CB3 study (`benches/cb3.sp`) at the three corners and prints each candidate's charge over T3's base swing and its charging time through RB |
| `python3 -m howspark.analysis FILE --vdd V --netlist NETLIST` | reads a pulse bench's wrdata file (v(outp), v(outn), isup, then c_ and e_ of each npn13G2) and prints the pulse figures of its last 16 periods of 10 ns as `name = value`; the file must hold the columns of exactly the npn13G2 that uwb_pulser holds in NETLIST |

The guard-ring check finds an npn13G2 by its PCell's cell name and a MOS device by its gates
(GatPoly over Activ), grouped by the cell that draws them, and the cells below it are judged as
well. The cell's name plays no part. The MOS
generator records each block's role on its GatPoly shapes as a GDS property (attribute 1):
`matched` for a pair or mirror, `single` for one device such as the guard_ring test cell's, and
`capacitor` for a gate capacitor. A cell whose gates all belong to a gate capacitor is not judged.
Every other cell with gates is, and gates with no role, drawn by hand or by a generator that
records none, are judged as a matched pair. Magic and the kit's DRC and LVS decks give the same
results with and without the property. A ring counts when it is a closed loop of Activ,
Metal1 and the tap's implant with contacts on all four sides, its hole holds the device, and no
side of the hole lies more than 1.0 um from the device's gates, diffusion and upper metal.

The package runs from the project's folder (`python3 -m howspark...`) and is not installed, so a
copy of the project, such as the one signoff plants a fault in, runs its own code.

`doc/design_review.rst` tracks each finding of the design review, and `doc/budget.md` the time
that CI and each signoff run take.

The specification is `signoff/*.limits.toml`, an exact copy of the locked files, included by the
configurations. It is never edited here.
