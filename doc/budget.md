# Time budget

CI must end within 60 minutes. This page records what each part took when it was last timed,
and names the run that gave each figure.

## Unit 1 (Primitives I), 2026-12-22

Run: `.ci/run` on a clean clone of main at commit 3c8d6c8, with HOME empty and `nproc` = 8.
The machine kind is set to 2 cores, so CI may run on fewer cores than this run had.

| Step | Wall time, 8 cores |
|---|---|
| `make test` (dependencies, 4 GDS, 4 netlists, pytest with 43 tests, guard check) | 6 s |
| `signoff run signoff/primitives.toml`, whole | 11 s |
| of which drc (kit KLayout deck, 4 cells) | 8 s |
| of which spec (npn_dc at 3 corners, pair_offset with 30 mismatch samples) | 4 s |
| of which faults (guard_removed) | 2 s |
| of which lvs and pex | 1 s each |
| `.ci/run` in all | 17.6 s (39 s user and 4 s system CPU time) |

On 2 cores the whole run would take about 25 s if its CPU time spread evenly; that is an
estimate from the CPU time, not a run on 2 cores.

The signoff checks run side by side, so the parts add up to more than the whole.

## Unit 2 (Primitives II), 2026-12-22

Run: `.ci/run` on a clean clone of main at commit 7285d92, with HOME empty and `nproc` = 8.

| Step | Wall time, 8 cores |
|---|---|
| `make test` (9 GDS, 9 netlists, pytest with 127 tests including the tt benches, guard check) | 10 s |
| `signoff run signoff/primitives.toml`, whole | 11 s |
| of which drc (9 cells) | 7 s |
| of which spec (6 benches at 3 corners, pair_offset with 30 samples) | 4 s |
| of which faults (guard_removed) | 3 s |
| `.ci/run` in all | 21.8 s (45 s user CPU time) |

## Unit 3 (Primitives III), 2026-12-22

Run: `.ci/run` on a clean clone of main at commit 57d3bf3, with HOME empty and `nproc` = 8.

| Step | Wall time, 8 cores |
|---|---|
| `make test` (10 GDS, 10 netlists, the model, our spiral netlist, pytest with 282 tests, guard check) | 59 s |
| of which pytest (the kit's LVS runs on the spiral take most of it) | 41 s |
| `signoff run signoff/primitives.toml`, whole | 27 s |
| of which faults (guard_removed, tm2_spacing) | 15 s |
| of which drc (10 cells) | 11 s |
| `.ci/run` in all | 86 s (150 s user CPU time) |

An earlier run of the same steps, at commit 801c42e with 279 tests, took 62 s in all, so the
times move by a third from run to run on this machine.

## Unit 4 (repairs from the review of the primitives), 2026-12-22

Run: `.ci/run` on a clean clone of main at commit 41e4ee1, with HOME empty, the shared folder
beside it and `nproc` = 8.

| Step | Wall time, 8 cores |
|---|---|
| `make test` (11 GDS, 11 netlists, the model, our spiral netlist, two RF netlists, pytest with 397 tests, guard check) | 38 s |
| of which pytest | 27 s |
| `signoff run signoff/primitives.toml`, whole, with the varactor's 8 GHz bench at 3 corners | 16 s |
| of which faults (guard_removed, tm2_spacing) | 9 s |
| of which drc (11 cells) | 6 s |
| `.ci/run` in all | 55 s (88 s user CPU time) |

## Unit 5 (Sizing I), 2026-12-22

Run: `.ci/run` on a clean clone of main at commit 11bf360, with HOME empty, the shared folder
beside it and `nproc` = 8.

| Step | Wall time, 8 cores |
|---|---|
| `make test` (11 GDS, 13 netlists, our spiral and RF netlists, pytest with 494 tests, guard check) | 78 s |
| of which pytest (the spike bench, the CB3 study and the trigger bench at tt take most of the growth) | 65 s |
| `signoff run signoff/primitives.toml`, whole | 22 s |
| `.ci/run` in all | 101 s (141 s user CPU time) |

`python3 -m howspark.sizing report` is not part of CI. It took about 10 minutes on 8 cores with six
workers, most of it the solver study's runs at a tenth of the step. One spike-bench transient of 18
periods takes 27 to 30 s on one core (doc/sizing.md), on a tank stand-in of fixed capacitors.

## Sizing II, 2026-12-22

From `python3 -m howspark.sizing report` at commit 72226fe (doc/sizing.md), run with eight workers
on 8 cores: one pulse transient of the written uwb_pulser, 18 periods at the chosen 2 ps step,
took 40 to 47 s with eight runs side by side, and 330 to 431 s at a tenth of the step. The report
as a whole took about 40 minutes. None of it is in CI.

One long_low transient alone on a core, with the pulse deck of 72226fe (`pulse.run` of
howspark.sizing.pulse, three runs at once on 8 cores, nothing else running but one
single-threaded ngspice):

| corner | seconds |
|---|---|
| slow | 39.5 |
| tt | 40.0 |
| fast | 40.5 |

In a probe on 2026-12-22 that is not recorded elsewhere, ngspice's own count for a 3-period run
at tt (`rusage all`) put 59 percent of the time in device
evaluation, with 3.1 Newton iterations a time point; the varactors' rfmode=1 and their finger
count made no measurable difference. The varactors are written as one instance of 58 fingers each.
Written as forty separate fingers, the way Magic extracts them, a three-period spike-bench
transient took 52 s against 1.5 s with fixed capacitors in their place, in a probe on 2026-12-22
that is not recorded elsewhere; our RF netlist should merge the fingers before the post-layout
benches.

## Pulse benches (issue 12), 2026-12-22

Run: `.ci/run` on a clean clone of main at commit 48a952c, with HOME empty, the shared folder
beside it, and the whole run held to two cores with `taskset -c 0,1` on an 8-core machine.

| Step | Wall time, 2 cores |
|---|---|
| `make test` (11 GDS, 15 netlists, pytest with 844 tests, guard check) | 109 s |
| `signoff run signoff/primitives.toml`, whole | 35 s |
| `signoff run signoff/pulser.toml`, whole | 2471 s |
| of which spec (static at 3 corners and 30 samples; short, long_low and long_high at 3 corners and 30 samples each; short_high, prf and sens at tt) | 2470 s |
| `make check-estimate` | not timed on its own; it is in the remaining 1 s |
| `.ci/run` in all | 2616 s, 43.6 minutes |

The same pulser run on 8 cores, at commit 48ef478, took 13 min 20 s of wall time and 83 minutes
of user CPU time. Each pulse bench run is tune_dac's operating point, then one 18-period transient
of about 40 s on a core, then the analysis; the 90 mismatch runs of the three polarity rows are
most of it. The spike bench joined the configuration after this run (commit bb67101) and adds
three runs of about 15 s.

This is 1.4 minutes under the 45 minutes allowed for a 2-core run, so there is no room for
another bench of this kind. What we tried to make the transients cheaper:

- Step control by truncation error (gear, trtol of 1, a 10 ps maximum step) made a run 1.5 to 3
  times faster, and held the solver check against a 1 ps run in nine of ten cases, but stopped
  with "timestep too small" in T3 at the fast corner in long mode (a probe on 2026-12-22, not
  recorded elsewhere). We kept the fixed 2 ps maximum step of the sizing.
- Saving only the analysed vectors with `save` made no measurable difference on a six-period run.
- Fewer settling periods would save about a ninth, but the plan's benches settle for two.

## Repairs of the sized pulser (issue 17), 2026-12-23

Run: `.ci/run` on a clean clone of main at commit f90d77d, with HOME empty, on all 8 cores while
EM solves and a sizing report shared the machine, so the times only bound an idle run from above.

| Step | Wall time, 8 cores, shared |
|---|---|
| `make test` (pytest with 938 tests, guard check) | 137 s |
| `signoff run signoff/primitives.toml`, whole | 17 s |
| `signoff run signoff/pulser.toml`, whole | 1089 s |
| `.ci/run` in all | 20.7 minutes |

The unit added about 90 tests and one operating point a corner for each pulse bench's tank
figure (a second or two), and no transient. It was not timed on 2 cores.

## EM solve (issue 18), 2026-12-23

`make em` at commit d9e4948 on 3 MPI processes of one thread, with a signoff run and a sizing
report on the other cores: 12 minutes in all for six solves.

| Solve | Wall time | Memory, Palace's count over its 3 processes |
|---|---|---|
| spiral_ct at 3 um, surface and volume | 85 and 98 s | 2.8 and 3.5 GB |
| pulser's spiral at 3 um, surface and volume | 96 and 109 s | 3.4 and 4.2 GB |
| pulser's spiral at 2 um, surface and volume | 155 and 188 s | 5.7 and 7.1 GB |

The install of the group (gds2palace, palace-solver, gmsh and what they pull in) takes about
20 s and 700 MB. It stays out of CI.

## Bench cost (issue 19), 2026-12-23

The pulse benches first ran at gear 2 with a 3 ps maximum step (the sizing report at f23c1de),
which missed its own tenth-step check in two cases. At 2.5 ps the ten cases hold against the
0.2 ps reference (worst 1.46 percent) and against their own tenth step (worst 1.56 percent), at
1.23 times fewer Newton iterations than 2 ps (the sizing report at 9a93d8d, section Solver on the
whole schematic). In the crossing study that setting stopped with "timestep too small" in T3 in
long_low at ss MOS, bcs HBT, wcs RES, bcs CAP, 125 C and 1.32 V, where 1, 2 and 3 ps ran through
and 2.4 ps stopped too. With abstol 1e-10 and vntol 1e-5 added, 2.5 ps ran through there, so the
pulse benches now use gear 2, 2.5 ps, abstol 1e-10, vntol 1e-5. A sizing report on that setting
was started at 98c0dba and stopped before it finished, to free the cores for the crossing study.
Its ten candidate runs, analysed again from their waveforms, held against the reference (worst
1.46 percent, one line) at 1.41 times fewer Newton iterations than 2 ps, but that is no committed
run, and the setting's own tenth-step check has not been run. The same setting later stopped once
in the crossing study (doc/crossings.md, section Runs that stopped).

The figures below were measured with the 3 ps setting.

Run: `.ci/run` on a clean clone of the issue19 branch at f23c1de, HOME empty, held to two cores
with `taskset -c 0,1` while a sizing report ran on the other six.

| Step | Wall time, 2 cores |
|---|---|
| `make test` (pytest with about 1130 tests, guard check) | 130 s |
| `signoff run signoff/primitives.toml` | 31 s |
| `signoff run signoff/pulser.toml` | 1740 s |
| `.ci/run` in all | 1902 s, 31.7 minutes |

The pulser run held 112.7 transient equivalents (one 18-period transient of 181 ns each): 99 of
short, long_low and long_high at 3 corners and 30 samples, short_high at tt, 4.15 for prf (seven
short and three long rates, 752 ns in all), 7 for sens, and 1.5 for the spike bench's six
three-period runs at 2 ps. That is 15.4 s of wall time a transient equivalent on two cores.

### Projection

Every transient that signoff/pulser.toml will run once the crossing study adds four corners (seven
in all), with the spec faults at every corner:

| Runs | Now | 7 corners, 2 faults of one row | 7 corners, 3 faults of two rows |
|---|---|---|---|
| short, long_low, long_high at the corners | 9 | 21 | 21 |
| their mismatch samples at tt | 90 | 90 | 90 |
| short_high, prf and sens at tt | 12.2 | 12.2 | 12.2 |
| spike bench | 1.5 | 3.5 | 3.5 |
| fault runs | 0 | 14 | 42 |
| in all | 112.7 | 140.7 | 168.7 |
| pulser run on 2 cores at 15.4 s each | 29 min | 36.1 min | 43.3 min |
| with the extracted netlist (1.09 times, below) | | 39.4 min | 47.2 min |
| `.ci/run` with 2.7 minutes for the rest | 31.7 min | 42.1 min | 49.9 min |

The extracted netlist's cost comes from the report's section The extracted netlist's cost: with
5 fF on every net and 1 fF between every two nets at a device, Newton iterations and time points
move by under 1 percent and CPU seconds by 1.01 to 1.09 times. With the varactors' 58 fingers a
side apart, a transient took 13.95 times the CPU, which is why our RF writer merges them.
At 2.5 ps with the looser abstol and vntol (1.41 times fewer iterations than 2 ps instead of
1.44), the cost a transient grows by about 2 percent over these figures.

## Crossing study (issue 20), 2026-12-23

`python3 -m howspark.sizing crossings` runs 195 pulse transients over the factorial and tt,
123 more for the reruns of each row's worst, tune_dac's static bench at the 106 corners (seconds
each), and the three cases again at a tenth of the step at each added corner (24 runs of about
330 s on a core). The pulse runs of the committed page were made at a9c770f with four workers on
8 cores beside a sizing report, and took 55 minutes. The page's own run at 29f9f26 read them back
and made the static and fine runs in 33 minutes with eight workers, beside a signoff run. The
study is not part of CI.

The eight added corners bring the pulser's sign-off to eleven corners. `signoff run
signoff/pulser.toml` at 5f5e241 took 25.8 minutes of wall time and 105.5 minutes of user CPU time
on 8 cores, beside the study's fine runs.

Run: `.ci/run` on a clean clone of main at 269f23f, HOME empty, held to two cores with
`taskset -c 0,1`, while a second clean clone ran on the other six cores.

| Step | Wall time, 2 cores |
|---|---|
| `make test` (pytest with 1198 tests, guard check) | 207 s |
| `signoff run signoff/primitives.toml` | 40 s |
| `signoff run signoff/pulser.toml`, eleven corners | 2824 s |
| `.ci/run` in all | 3072 s, 51.2 minutes |

The clone on six cores took 20.1 minutes at 269f23f and 21.2 minutes at 0332e62. The eight added
corners bring the pulser run to about 140.7 transient equivalents, 20.1 s each on two cores
(15.4 s at 3 ps before), so they added about 19.5 minutes to CI on two cores.

## Margin

CI took 51.2 minutes on 2 cores at 269f23f, against 60 minutes. The spec faults at eleven corners
(22 runs for two faults of one row, 66 for two of two rows) would add 7.4 to 22 minutes at 20.1 s
a run, and the extracted netlist about 9 percent, so the full count reads 63 to 80 minutes and
does not fit. That is a listed miss of the bench cost unit.
