Design review
=============

This table is the project's record of the design review of the plan. It has one row for each finding in its sections Ordinary operation (O1 to O5), Limits, errors and mode changes (L1 to L5), Budgets (B1 to B4) and Also noted (N1 to N6), one row for each of the two cases of the second review in issue 6 (R1 and R2), and one row for each finding of the Review at the primitives' landing (P1 to P8), the Review of the unit plan (U1 to U5), the Review of the sized pulser (S1 to S5, M1, M2, Q1 and Q2) the Review of the plan for the layout (V1 to V5) the Review at the landing of the repairs and the EM check (H1, Q3 and Q4), the findings of our own crossing study (C1 to C3), and one row for issue 35 (T1). Every row names the unit of the Howspark architecture's Order of work, or the run, that will cover it. A row stays open until that unit or run exists and passes, so a fix that is only written into the plan still counts as open. The rows O1 to R2 use the unit numbers of the plan as it stood when they were written; the later rows name each unit and its issue.

.. list-table::
   :header-rows: 1
   :widths: 14 28 7 25 18 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Status
   * - O1, spike circuit gives no spike
     - With T4 copying a diode-connected T3, T4 carried 0.8 mA for the whole 4 ns of trig high, so every pulse lasted about 5 ns.
     - high
     - T4's base is driven through T3's collector node and T3's base through RB, so T3 turning on ends the spike.
     - Sizing I (issue 9): in the sizing report T4's current 4 ns after the edge is at most 1.7 percent of its peak at every corner in both modes (the nmos scheme reached 14 percent at slow), and tests/test_sizing.py holds it below a tenth at tt
     - closed
   * - O2, our extraction breaks npn13G2
     - Magic finds one unconnected emitter and swaps le and we. It cannot extract sg13_hv_svaricap either.
     - high
     - The extraction writer repairs every npn13G2, and the varactors are sg13_lv gate capacitors.
     - unit 8, writer device list compared with the schematic
     - open
   * - O3, spiral capacitance counted zero times
     - With the spiral cut out and the model's shunt branch off, about 70 fF was in neither netlist.
     - high
     - The writer adds the spiral's extracted capacitance as explicit capacitors at LA, LB and LC.
     - unit 3: howspark.extract writes spiral_ct's netlist with the shunt branch off and Magic's 87.7 fF at LA, LC and LB, within 30 percent of the model's 81.3 fF (tests/test_extract.py). Magic reads a copy without the fill-blocking markers, under which it found no substrate and only 31 fF. The whole signoff run passes pex on it, and a wrong nr_r or d fails the kit's deck (tests/test_spiral_layout.py). Unit 8, extracted uwb_pulser
     - open
   * - O4, DAC slows every transient
     - With tune_dac's 124 switches in the deck, a 200 ns run took 60 s instead of about 4 s.
     - medium
     - The benches run tune_dac's operating point first and feed vtune from its output voltage and resistance.
     - pulse-bench unit (issue 12): python3 -m howspark.bench runs tune_dac's operating point at the bench's code and feeds uwb_pulser's transient through its output voltage and resistance; the whole pulser configuration ran in 13 minutes on 8 cores at 48ef478
     - closed
   * - O5, estimate check blind to a factor of 2
     - Short pulses measure 1.48 times the Gaussian bandwidth estimate and an exponential burst 0.58 times, so a factor 1.5 window judges both ways wrongly.
     - medium
     - The bandwidth estimate runs on long-mode benches only, and each window is set from the ratio measured at tt.
     - pulse-bench unit (issue 12): howspark/checks/estimate.py compares the bandwidth on the long-mode benches only, its windows come from the tt ratios of the signoff run at 48ef478 (peak 0.966 to 1.041, band 0.792), and tests/test_estimate.py plants a factor of 2 in each input, the 1.48 and 0.58 shapes and swapped corners
     - closed
   * - L1, polarity 0 for a correct long pulse
     - With a quarter-peak threshold, a growing burst that always starts positive at 0.1 of its peak read polarity 0.
     - medium
     - The locked threshold is a twentieth of the peak, the design aims at a first lobe of a tenth, and first_lobe_min is printed.
     - tests/test_analysis.py (a growing burst, first lobes at 0.049 and 0.051 of the peak); on the written uwb_pulser the first lobe is 0.18 to 0.30 of the largest excursion and polarity 1 in every case at every corner (the sizing report at 72226fe)
     - closed
   * - L2, layout faults crash the benches
     - Under a layout fault the VCE figure probes inner npn13G2 nets, and a changed schematic would stop ``make``.
     - medium
     - Every probed net is labelled in the top cell, and the schematic comparison is a pytest test.
     - unit 4, schematic test. Unit 9, layout faults under ``signoff run``
     - open
   * - L3, wide pending rows hide regressions
     - A row covering a whole check keeps a met item's new failure open, so CI stays green.
     - medium
     - Once an item of a check passes, the wide row gives way to one row per failing item.
     - partly, unit 1: signoff/pending. Later units as each check narrows
     - open
   * - L4, no FFT peak for the estimate check
     - No bench printed a peak, so the 15 percent comparison had nothing to read.
     - low
     - Every pulse bench prints peak_ghz, and a missing figure fails the check.
     - pulse-bench unit (issue 12): every pulse bench prints peak_ghz into a stretch row, and a missing row or corner fails the estimate check (tests/test_estimate.py)
     - closed
   * - L5, long-mode FWHM window too tight
     - With a cap_cmim CB3, tau2 moves by 1.235 and 0.80 over the corners, so 2.0 ns reaches 2.47 ns against the specification's 2.5 ns.
     - high
     - CB3 is an sg13_lv gate capacitor (tau2 moves by about 1.08 and 0.93), and the budget covers every contributor.
     - Sizing I (issue 9): CB3 is an nmos gate capacitor, and the budget in the sizing report gives every term of tau2 at three corners; on the spike bench's tank stand-in the long-mode envelope is 2.02, 2.02 and 2.14 ns at slow, tt and fast, inside 1.65 to 2.25 ns. Sizing II (issue 10): on the whole schematic the long-mode FWHM is 2.04 to 2.12 ns at both codes and three corners (the sizing report at 72226fe)
     - closed
   * - B1, one transient costs 60 s
     - At 60 s a run, the 90 mismatch runs alone take 45 minutes on 2 cores.
     - medium
     - The DAC leaves the transient, step control is fixed (20 ps maximum, breakpoints at the edges) and few vectors are saved.
     - pulse-bench unit (issue 12): with the DAC out of the transient a run takes about 40 s on a core at the sizing's fixed 2 ps step (a 20 ps step was 3 to 6 percent off, and step control by truncation error stopped at fast), so 10 s a run is not met; the whole CI run took 43.6 minutes on 2 cores at 48a952c (the time budget page), under the 45 minutes allowed
     - closed
   * - B2, CI work undercounted
     - Six pulse benches at three corners, a prf sweep of 16 transients and a sensitivity search were left out of the count.
     - medium
     - short_high, prf and sens run at tt only as stretch rows, and prf stops at its first failing rate.
     - pulse-bench unit (issue 12): short_high, prf and sens run at tt only, prf stops at its first failing rate, and every bench is in the 2-core CI time of 43.6 minutes at 48a952c
     - closed
   * - B3, units too large, CI timed too late
     - The work was not cut into three-hour units, and CI time was first measured after the layout.
     - low
     - Twelve units, a timed stand-in bench in the sizing unit, and a partial run at the close of each unit.
     - unit 4, timed stand-in bench
     - open
   * - B4, ``make mc`` too long for the foreground
     - 900 runs at 60 s are 15 core-hours.
     - low
     - Without the DAC a run takes about 5 to 10 s, and each bench's 300 samples run as a background job.
     - unit 11, ``make mc``
     - open
   * - N1, tank-open patch opens nothing
     - Removing one via of a multi-cut array leaves the tank connected.
     - medium
     - The patch removes the whole connection, via array and wire.
     - unit 9, tank-open fault under LVS of uwb_pulser
     - open
   * - N2, quench fault may not fail
     - Raising R2 fourfold may leave a 330 ps FWHM below the specification's 500 ps.
     - medium
     - The patch raises R2 tenfold. A miss is listed and never hidden by weakening the design.
     - unit 9, quench fault against the short-mode FWHM row
     - open
   * - N3, layout asymmetry starts an equal pair
     - With T5 and T6 equal, small asymmetries of the extracted layout could still start the oscillation.
     - medium
     - The pair and the tank are laid out symmetrically.
     - unit 7, uwb_pulser layout. Unit 9, T5 and T6 equal fault
     - open
   * - N4, Schmitt trigger misses a weak input
     - A CMOS Schmitt trigger does not fire on a -16 dBm sinusoid without a biased, AC-coupled input.
     - low
     - No input stage in this release, because the sensitivity row is a stretch row.
     - pulse-bench unit (issue 12): the sens bench finds -20.25 dBm at tt, under the stretch row's -16 dBm, in the signoff run at 48ef478
     - closed
   * - N5, fixed 1 ps step too heavy
     - A fixed 1 ps step writes about 64 MB of waveform a run and holds every node in memory.
     - low
     - The benches use ngspice's step control and save only the vectors the analysis reads.
     - unit 4, timed stand-in bench. Unit 5, benches
     - open
   * - N6, CB3 loads T3's base in short mode
     - With T7 off, CB3's bottom plate and T7's drain still load the T3 base node and lengthen tau1.
     - medium
     - The sizing counts both in tau1.
     - Sizing I (issue 9): tau1 in the sizing report counts the short-mode gate capacitor and T7's drain on T3's base
     - closed
   * - R1, power rows leave out tune_dac
     - Only the pulser's current is saved. A 3.2 kohm string adds 0.54 mW at the fast corner, so 5.7 mW printed is 6.2 mW against the specification's 6 mW.
     - high
     - The benches save tune_dac's vdd current in its operating point for each corner, code and sample, and add it before power_mw and energy_pj.
     - pulse-bench unit (issue 12): the bench adds vdd times tune_dac's supply current from its operating point (11 to 17 uA) to power_mw and energy_pj in every corner and sample; short_power is at most 3.46 mW at fast in the signoff run at 48ef478
     - closed
   * - R2, spiral model has only DC resistance
     - Skin depth of aluminium at 8 GHz (about 0.9 to 1 um) is a third of TopMetal2's 3 um, so R is 1.5 to 2 times the DC value and 1.4 times more at 125 C. A 220 mV slow-corner swing can fall to about 160 mV.
     - high
     - The series resistance carries skin and proximity effects at the operating frequency and a metal temperature coefficient, in sizing and every bench.
     - unit 3, the inductor3 model and its tests: at the pulser's spiral R is 1.52 times the DC value at 8 GHz (1.98 before the slab skin factor of commit 167b3f9), and ngspice gives 1.35 times the 27 C value at 125 C (1 + 98 tc1). Unit 4, sizing. Unit 5, benches
     - open
   * - P1, spike current follows the supply
     - With a plain T4 the spike peaked at 5.2, 9.5 and 13.8 mA at slow, tt and fast, short mode gave 161 mV at slow, and at fast the envelope broke up.
     - high
     - The spike current is defined by the design, with a spread of at most 1.5 over the corners.
     - Sizing I (issue 9): a degenerated npn mirror, spread 1.23 over the corners on the spike bench in the sizing report, against 2.35 for an nmos mirror
     - closed
   * - P2, gate capacitor is no 8 GHz varactor
     - With the kit's RF model, eight 2 um fingers of 1 um gates went from 128 to 20 fF at a Q of 1.2 to 1.9 at 8 GHz.
     - high
     - A varactor of forty 2 um fingers of 0.2 um gates, biased in inversion, with rfmode=1 in its schematic and in our own RF netlist, which signoff signs it off on.
     - repair unit (issue 8): the varactor_rf rows of ``signoff run signoff/primitives.toml`` at commit 78d6ade give Q of 11.7 to 76.6 at tt and at least 11.7 at every corner (the primitives page, section varactor), and tests/test_varactor.py holds C against the oxide and Q against 1 / (omega R C)
     - closed
   * - P3, gates fed from one end
     - One poly contact at the end of the gate bar put about 260 ohm behind eight fingers, which Magic does not extract.
     - high
     - Every gate capacitor is a gate comb with a poly contact at both ends of every finger, joined by Metal1 spines.
     - repair unit (issue 8): tests/test_varactor.py counts the contacts at both ends of every finger of mos_cap and varactor and holds the comb's gate resistance against the drawn poly and contacts. drc and lvs pass in the same run
     - closed
   * - P4, CB3 characterised at the wrong bias
     - mos_cap's figures hold the gate 1.2 V below the well, while CB3 swings with T3's base from 0 to about 0.85 V, where its capacitance changes fourfold.
     - medium
     - CB3 is characterised at its real bias in both orientations, and the long-mode FWHM budget uses it.
     - Sizing I (issue 9): the CB3 study in the sizing report gives each candidate's charge over the real swing in both orientations and as cap_cmim at three corners; CB3 is an nmos gate capacitor with its gate on the base
     - closed
   * - P5, default solver fails, 20 ps step inaccurate
     - Trapezoidal integration stopped at tt and fast, only backward Euler ran, and a 20 ps step put vpp 6 percent high.
     - high
     - Method, tolerances and step are chosen on purpose and checked at every corner against a ten times finer step.
     - Sizing I (issue 9): gear of order 2 at a 2 ps step holds 2 percent on the spike bench at every corner. Sizing II (issue 10): with the pair of 2 and 4 emitters the whole schematic missed the finer run in 6 of 9 cases, because T4 ran into saturation in long mode. With 4 and 8 emitters the same setting holds in all 10 cases (short, long_low and long_high at three corners, short_high at tt): at most 1.93 percent and one spectral line, in the sizing report at 72226fe
     - closed
   * - P6, drawn spiral too small, inductance reads high
     - At 1.05 nH the tank needs about 900 fF a side, and a partial-inductance sum put the current-sheet value 5 to 7 percent high at two turns.
     - medium
     - A second inductance method over the drawn segments checks the model. The sizing picks the geometry.
     - repair unit (issue 8): the partial-inductance sum and its tests. Sizing II (issue 10): the tank's spiral is 2 turns of 8 um at 3 um round 161 um, 1.49 nH in the model
     - closed
   * - P7, skin factor wrong at low frequency
     - x / (1 - exp(-x)) is 1.28 at one skin depth, where a slab rises by about 1 percent, so R read 30 percent high at 1 to 3 GHz.
     - medium
     - The skin factor of a slab fed from both faces, which tends to 1 at low frequency.
     - repair unit (issue 8): tests/test_spiral_model.py against the exact slab solution at t / delta of 0.5, 1 and 3, with R and Q at 8 GHz before and after in the spiral model page
     - closed
   * - P8, own code fails on bad input
     - A garbled schematic or layer map gave a traceback, the extraction writer took a stale netlist, PDK=nokit passed, and the guard check found pairs by cell name only.
     - medium
     - Clear errors that name the file, the kit from PDK, only the cell's own netlist read, and devices judged from what the generators record.
     - repair unit (issue 8): one test for each case of the issue's table in tests/, and the diffpair case in tests/test_guards.py
     - closed
   * - U1, accumulation varactor charges through the well
     - With the gate on the tank and the well on vtune the pmos never inverts, and its charge comes through an n-well path that neither the model nor Magic sees.
     - high
     - The varactor is biased in inversion, gate on vtune and source, drain and well on the tank, and our netlist keeps rfmode=1 and adds the well junction that Magic leaves out.
     - repair unit (issue 8): the primitives page, section varactor, tests/test_varactor.py (source, drain and body of every finger on one net)
     - closed
   * - U2, estimate check reads figures report.json lacks
     - report.json keeps one worst figure per row and none for a figure without a row, so peak_ghz was missing and a bandwidth from two corners' edges read 2.3 times the estimate.
     - medium
     - Stretch rows for peak_ghz, vtune and the tank capacitance, and the check reads spec/values.csv corner by corner.
     - pulse-bench unit (issue 12): stretch rows B_peak, B_vtune and B_tank_cap for every pulse bench, and the check reads spec/values.csv corner by corner; it passes on the signoff run at 48ef478 and runs in CI after signoff
     - closed
   * - U3, 10 s transient cannot hold the 2 percent check
     - The 10 s rested on a 20 ps step that is 3 to 6 percent off, and backward Euler at 1 ps damps the tank by about 7 percent.
     - medium
     - The solver is chosen under the accuracy check and a 20 s cap, and accuracy wins where both cannot hold.
     - Sizing I (issue 9): the chosen solver holds the accuracy check but an 18-period transient takes 27 to 30 s on the stand-in (Cost in the sizing report), over the 20 s aimed at, so accuracy stays and the cost goes to the bench unit. Pulse-bench unit (issue 12): the whole pulser holds the accuracy check at that setting and a transient takes about 40 s on a core; CI is to be timed again with the extracted netlists
     - open
   * - U4, spec faults may barely move their rows
     - With equal T5 and T6 the sign is mostly lost within 40 ps, and a tenfold R2 adds about 80 ps to a 350 ps pulse.
     - medium
     - Sizing II simulates both patches at three corners and records which rows move. A miss is listed.
     - Sizing II (issue 10): both patches studied on planted copies at three corners (the sizing report at 72226fe). Equal T5 and T6 give polarity 0 in short mode at every corner, but long mode keeps polarity 1 at five of six corner runs; a tenfold R2 takes short-mode FWHM to 516 ps at slow and moves the long-mode band below 6 GHz. They become [[fault]] entries with the post-layout benches
     - open
   * - U5, corner study before a working solver
     - Only backward Euler ran at fast in the probe, and it understates the swing that the tail node and VCE figures need.
     - medium
     - The solver choice and its finer-step check move into Sizing I.
     - Sizing I (issue 9): the solver study comes first in the sizing report, and every corner study uses its setting
     - closed
   * - S1, varactor gate oxide overstressed
     - With vtune at 0 and the well on the tank, the tank's 1.80 V peak at the fast corner in long_low puts 1.75 V across the thin oxide, above the 1.65 V at which the kit's Process Specification (section 2.2) states its MOS figures, and stays above 1.65 V for 9 percent of the time. At tt it reaches 1.60 V and stays above 1.32 V for 17 percent of the time.
     - high
     - The varactors' \|VGS\| is held at most 1.32 V at every sign-off corner by a shifted tuning range, thick-oxide varactors or AC coupling with the well biased below vdd. The pulse benches print the largest \|VGS\| of every varactor, with a row of its own at 1.65 V.
     - crossing study (issue 20): the pulse benches print varactor_vgs_max_v from both terminals of each varactor, and the pulser's sign-off gains a row of our own at 1.65 V that stays pending until met. Varactor bias unit (issue 22): the route chosen by a study at every sign-off corner, whatever it changes signed off again, and the row met at every sign-off corner with the 1.32 V aim met or listed with its figure
     - open
   * - S2, spike current rises with temperature
     - The reference current (vdd - VBE) / R_C is lowest at -40 C, and the locked fast corner is cold. At ff models, bcs, 1.32 V and 125 C the pulse draws 17 mA against 12.4 mA at the fast corner, the pair's base-collector junctions are forward-biased by 0.87 V, and long_low reads 6.75 mW against the 6 mW row with a 10 dB band of 5.54 to 17.9 GHz. At 37 C it already reads 6.01 mW.
     - high
     - A spike current that holds over temperature as well as process and supply, and a crossing study whose worst combinations join the sign-off corners.
     - crossing study (issue 20): the two-level factorial over MOS, HBT, RES, CAP, temperature and supply with its reruns, and its worst combinations added to the pulser's sign-off as corners of our own. Sizing III (issue 21): the scheme study of the sizing report at every sign-off corner, with a peak spread of at most 1.5, base-collector forward bias of at most 0.4 V and at most 5.4 mW in every mode
     - open
   * - S3, T7's cut-off sets the long-mode width
     - T7 passes CB3's charge only until its source is a threshold below vdd. The locked slow corner pairs ss MOS (less of CB3) with wcs RB (longer), and the two cancel. With ff MOS under the slow corner's RC, hbt, 1.08 V and 125 C, long_low reads 2944 ps and long_high 2893 ps against the 2500 ps row.
     - high
     - CB3 is switched at its grounded side or by a transmission gate, so tau2 is set by RB and CB3 alone, and the width is held over the crossings.
     - Sizing III (issue 21): CB3's far plate switched to vss, with the long-mode envelope inside 1.5 to 2.5 ns with 10 percent margin at every sign-off corner and in the MOS-skew reruns of the crossing study (issue 20)
     - open
   * - S4, T3's base node has about 10 fF to spare
     - Short-mode FWHM at slow reads 385 ps as written, 436 ps with 5 fF more on s_b3, 501 ps with 10 fF and 863 ps with 40 fF, against the 500 ps row. A drawn RB, T3 base and CB3 switch will add more than that. The tank sides take about 98 fF each before high_band_low fails at slow, but about 40 fF of that is the varactors' n-well junction, which the schematic does not hold yet.
     - high
     - RB is halved and the short-mode capacitor doubled (tau1 unchanged), or the node otherwise gets at least 30 fF of budget at the worst corner. A budget for every sensitive node is published before layout.
     - Sizing III (issue 21): s_b3 and the RB node take at least 30 fF more at the worst sign-off corner before short_fwhm passes 450 ps, printed in the sizing report. Sizing IV (issue 23): the budget table for every sensitive node in the sizing report, with the n-well junction counted once. Trigger and spike layout (issue 24): a test holds the extracted wiring capacitance of each budgeted node under its budget, and the oscillator layout (issue 25) does the same for each tank side
     - open
   * - S5, estimate check reads its own tank deck
     - The check takes the tank capacitance from the sizing's tank_op deck, not from the netlist that signoff simulates. With rfmode=0 in that netlist long_low at tt peaks at 8.0 GHz against an estimate of 7.34 GHz, a ratio of 0.918 inside the 0.833 to 1.2 window, so a lost RF flag passes.
     - medium
     - The estimate takes C1, C2 and Cpara from the netlist named by SIGNOFF_NETLIST (the extracted one once it exists) and fails when the varactor instance there differs from the sizing's.
     - Repairs of the sized pulser (issue 17): the bench's tank_cap_ff comes from an operating point of the simulated netlist's own instances on the tank nets (howspark.tankcap), and the estimate check reads the cells.spice that signoff wrote for each bench and corner and fails when its varactors differ from the sizing's in model, fingers, size or rfmode (tests/test_estimate.py, with rfmode=0 among six changes). After signoff run signoff/pulser.toml in the CI run at f90d77d, ``make check-estimate`` passed and a copy of the netlist with rfmode=0 failed
     - closed
   * - M1, spiral inductance 7 to 9 percent high
     - A Palace finite-element solve of the drawn spiral_ct gives 0.97 to 0.99 nH from 1 to 8 GHz against the model's 1.055 to 1.084 nH, and our partial-inductance sum gives 0.990 nH with leads. At the pulser's spiral every centre frequency moves up by about 3.5 percent, so short_band_high at fast would read about 10.2 GHz.
     - high
     - The model's inductance comes from a stated method that agrees with the EM solve within 3 percent, the EM solve becomes a project target (``make em``), and the tank is re-centred.
     - EM unit (issue 18): ``make em`` at commit d9e4948 solved both sizes in both metal models (tests/cases/spiral_em.csv); the model's c1 is fitted to it (0.981), and tests/test_spiral_model.py holds the model within 3 percent of every EM point (worst 1.6 percent) and fails on a 5 percent change. Sizing IV (issue 23): the tank re-centred on the mended model, every band row inside its window with 10 percent margin at every sign-off corner
     - open
   * - M2, spiral R(f) has the wrong shape
     - Against the EM reference held outside the project the model's R is 9 percent high at 1 GHz and 23 percent low at 8 GHz, so the tank's Q at 8 GHz reads about 40 percent high. At the pulser's spiral the EM solve's two metal models give 2.41 and 3.38 ohm at 8 GHz against the model's 2.69 ohm.
     - medium
     - The model's R at 8 GHz lies inside the bracket of the two EM metal models, and the sizing reports the rows at both ends of it.
     - EM unit (issue 18): the model's R with its shunt branch lies between the two metal models at 8 GHz and within 10 percent of the nearer one (the meshed volume) at 1 and 3 GHz at both sizes, with no change to the resistance (tests/test_spiral_model.py against tests/cases/spiral_em.csv). Sizing IV (issue 23): the band rows run again with the spiral's R at both ends of the bracket
     - open
   * - Q1, own scripts break on bad input
     - Sixteen of 94 bad inputs broke the rule, from seven causes. Bad run folders and an unwritable stdout gave tracebacks, a stale pulse.dat was read as this run's with exit 0, a full disk left a partial GDS that make took as built, a file without two npn13G2 columns reported a VCE of 1.028 V instead of 1.268 V, the estimate check passed a values.csv older than the netlist, and sim printed half the figures of a deck cut in its first echo.
     - medium
     - Each case becomes a test, and each cause is mended.
     - Repairs of the sized pulser (issue 17): each case is a test that failed on the code before the repair (tests/test_sim.py, test_pulse.py, test_bench.py, test_analysis.py, test_estimate.py, test_layout.py and test_tune_dac_layout.py). Run folders are checked before use, a run removes its outputs first and fails when ngspice did not write them, a deck must close its .control blocks and end with .end, stdout errors are reported, GDS files are written under another name and renamed, the analysis takes the npn13G2 list from the netlist, and the estimate check refuses a values.csv older than its netlist. The permission cases run with root's override dropped by setpriv
     - closed
   * - Q2, tank figure of the bench untested
     - Of 40 mutants (seed 20261223), 34 were killed. The bench's tank capacitance ``varactor / 2 + cpara`` became ``- cpara`` and no test noticed, because only the estimate check after a whole signoff run reads it.
     - low
     - A hand calculation of tank_cap_ff at one point.
     - Repairs of the sized pulser (issue 17): tests/test_bench.py computes tank_cap_ff at tt and code 0 by hand from the sizing's operating point (varactor over 2, the pair's Cbe over 4 and Cbc whole, the loaded output capacitor over 2, the spiral's shunt over 4), 315.4 fF, and holds the bench's figure (315.1 fF) within 2 percent
     - closed
   * - V1, CI budget broken by its own figures
     - The budget table assumed 20 s a transient and about 130 transients, while the benches measure 40 to 47 s and CI took 43.6 minutes on 2 cores. Two to four crossing corners add about 150 core-seconds each and the two spec faults at seven corners add 14 to 28 runs, so CI would reach 59 to 76 minutes at schematic speed before extraction.
     - high
     - The bench cost unit comes before the crossing corners and projects the full count, and the budget table carries the measured figures. A unit that adds runs closes with .ci/run timed on 2 cores, and no corner, sample or row is dropped to fit.
     - bench cost unit (issue 19): the cheapest solver setting that holds the ten-case accuracy check, merged varactor fingers in every writer, and the time budget page's projection of every transient against 60 minutes on 2 cores, with .ci/run timed under taskset. The crossing study (issue 20), Sizing IV (issue 23) and the pulser layout (issue 26) each record .ci/run held to 2 cores. At 269f23f, with the eight corners of the crossing study, CI took 51.2 minutes on 2 cores, and the spec faults and the extracted netlist would bring it to 63 to 80 minutes (the time budget page, section Margin)
     - open
   * - V2, oxide aim out of reach of the tank re-sizing
     - The largest \|VGS\| is vdd plus the swing per side minus vtune at code 0, and code 0 is vss, so at fast it is 1.32 + 0.48 - 0 = 1.75 V. Even 1.65 V needs a swing under 0.33 V. Every route changes a signed-off part (tune_dac's range, a new thick-oxide primitive or an added bias).
     - high
     - A unit of its own chooses the route and signs off again what it changes. Sizing IV keeps the re-centring and the budgets.
     - varactor bias unit (issue 22): the route study at the locked and added corners in both modes at codes 0 and 31 in the sizing report, the block or primitive it changes re-drawn and signed off again, and varactor_vgs_max_v at most 1.65 V at every sign-off corner
     - open
   * - V3, n-well junction would fail lvs
     - Our RF netlist carries the junction as an ideal capacitor, and the written netlist is the LVS schematic, which signoff's lvs refuses with an ideal element in it. The kit has no n-well diode.
     - high
     - The pulse benches add the junction in their own deck on the schematic netlist, our RF writer adds it to the extracted one, and the LVS schematic holds no ideal element.
     - Sizing IV (issue 23): the junction kept out of the written schematic, and a test that each netlist carries it exactly once, from the bench deck or from the RF writer. Oscillator layout (issue 25): the RF writer adds it and lvs passes
     - open
   * - V4, stress figure voids post-layout runs
     - varactor_vgs_max_v probes vtf, an internal net, while the layout labels only ports and npn13G2 nets. After extraction the vector is missing and every run of short, long_low and long_high is void.
     - high
     - The probed-net list gains both terminals of each varactor and any bias node, and the layout units label every net of it.
     - crossing study (issue 20): the figure read from both terminals of each varactor, which join the probed-net list, and a hand check on a short deck of known \|VGS\| (done in tests/test_analysis.py). Varactor bias unit (issue 22): any bias node it adds joins the list. Oscillator layout (issue 25) and pulser layout (issue 26): every net of the list labelled on metal in the top cell, and every pulse bench run on the extracted uwb_pulser at every sign-off corner
     - open
   * - V5, tune_dac never run at the crossings
     - tune_dac's static deck runs at the locked corners only, while the pulse benches use it as an operating point at codes 0 and 31.
     - medium
     - The crossing study also runs tune_dac's static deck over the same combinations and lists every miss.
     - crossing study (issue 20): tune_dac's static deck at the 64 combinations and the reruns, printing monotonicity, DNL and the output voltage and resistance at codes 0 and 31, with every miss listed. The run at 29f9f26 (doc/crossings.md, section tune_dac) ran it at 106 corners and found no miss
     - closed
   * - H1, fitted spiral model trusted beyond its solves
     - With c1 fitted to our Palace solve of two turns of 8 um track, L of a held-out EM reference at 12 um tracks and 200 um inner diameter lies within 1.5 percent, but against the partial-inductance sum the model spreads by about 10 percent over geometry, and its R at 8 GHz is 15 to 23 percent low at 12 um tracks.
     - medium
     - The model is trusted only at the geometries of the committed EM table. Every other geometry is refused with an error that names ``make em``, until that table holds rows for it and the fit is made again.
     - Repairs at the EM landing (issue 29): howspark.spiral refuses a geometry outside the solved family, a test holds every inductor3 of the committed schematics and built netlists inside it, and a test sees 12 um at 200 um refused. Sizing IV (issue 23) and the oscillator layout (issue 25) own any new solve and refit
     - open
   * - Q3, study commands break on bad input
     - Seventeen of 74 new bad inputs broke the rule. The sizing studies cb3, dac and schmitt gave tracebacks on a run folder that is a file or not writable, six commands gave tracebacks on a stdout that cannot be written, the estimate check judged staleness by file times, tankcap returned inf for a 1e400 F capacitor, and ``python3 -m howspark.tankcap`` took any argument and printed nothing.
     - medium
     - Each case becomes a test, and each cause is mended. The studies make their run folders through the shared ``sim.prepare``, every command writes through ``sim.emit``, each pulse bench records the SHA-256 of the netlist it ran on and the estimate check compares content, tankcap refuses a part that is no capacitance, and tankcap has a command line.
     - Repairs at the EM landing (issue 29): tests in tests/test_cb3.py, test_dac.py, test_schmitt.py, test_greenhouse.py, test_guards.py, test_tankcap.py, test_estimate.py and test_bench.py, each seen to fail on the code before its mend
     - closed
   * - Q4, two surviving mutants
     - tankcap's 50 ohm load halved moved tank_cap_ff by 1.2 percent and passed the hand test, and the netlist reader raised an IndexError on an element with two nets and no value.
     - medium
     - The hand test holds the figure within 0.5 percent and the load's share term by term. The hand tests compared farads and henries with pytest.approx's default absolute floor of 1e-12, which hid any error, so every such comparison now sets no floor. The reader refuses the element by name.
     - Repairs at the EM landing (issue 29): tests/test_bench.py fails with the load at 25 ohm, and tests/test_netlist.py feeds tests/cases/netlist_no_value.spice
     - closed
   * - C1, T3 stops the transient at some crossings
     - With the VBIC model of T3, ngspice reports "The temperature limiting function received NaN" and stops with "timestep too small" in T3 at two combinations that the locked corners do not reach: long_low at ss MOS, bcs HBT, wcs RES, bcs CAP, 125 C and 1.32 V at 2.5 ps (2.4 ps stops too, 2 and 3 ps run through), and short at ff MOS, bcs HBT, wcs RES, bcs CAP, 27 C and 1.32 V at 2.5 ps with abstol 1e-10 and vntol 1e-5.
     - high
     - A run that stops is a failed run, never skipped. The crossing study lists it and fails. T3's turn-on is re-sized in Sizing III, and the solver check runs again there.
     - Sizing III (issue 21): the crossing study runs through at every combination, with the solver check at every added corner
     - open
   * - C2, the crossings break rows that the locked corners meet
     - At the combinations of the crossing study, 12 of the 23 binding rows fail on the schematic, among them low_band_high at 20.2 GHz and high_band_high at 24.9 GHz (a second hump in the spectrum), low_power at 7.21 mW and low_fwhm_max at 2949 ps (doc/crossings.md).
     - high
     - The worst combinations join the sign-off as corners of our own, and every failing item is on the pending list until Sizing III and IV meet it.
     - crossing study (issue 20): eight corners added to signoff/pulser.toml. Sizing III (issue 21) and Sizing IV (issue 23): the rows met at every sign-off corner
     - open
   * - C3, npn probes named after devices
     - The pulse benches' collector and emitter columns are named after the npn13G2 devices (c_q5), while signoff renumbers devices in an extracted netlist, so vce_max_v may not run after extraction. The varactor columns are named after nets.
     - medium
     - The npn probes are taken by net, as the varactor probes are, and the probed-net list is labelled in the layout.
     - Pulser layout (issue 26): every pulse bench run on the extracted uwb_pulser at every sign-off corner
     - open
   * - T1, tune_dac overstated, long's timing unstated
     - Mid-scale paths exceed 50 kohm at slow, settling exceeds tens of nanoseconds, and raising long while trig is high adds a burst.
     - low
     - The tune_dac page and README corrected.
     - issue 35
     - closed
