Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirement and the plan.
They worked concrete cases by hand from the kit's model cards and nothing was simulated at that
stage. A second reading of the plan added S1. Each row below names the test or run that now covers
the case; the column "Status" says what that run showed at the time of writing.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 10 mA a 6 uA tail and 10 uA in Mb push M6b past cut-off (1.6 It). The adaptive loop's
       return ratio then reaches 0.83 at the main loop's crossover and the phase margin falls to
       25 to 35 deg with under 2 dB of gain margin.
     - serious
     - A = 2 gives a tail near 21 uA at 10 mA. RF and CF low-pass the M10 gate with a corner at
       most a fifth of the 10 mA crossover. I(Mb) is held at or below 0.8 It.
     - stab bench (pm_deg, gm_db, t_abl at each load), step bench
   * - R2
     - The load budget took Ib / Gm as 3 mV where it is 10 mV. With M6b off the input error at
       10 mA is 11 to 14 mV and the trimmed output misses by up to 17.6 mV.
     - serious
     - Accuracy is budgeted from Vid = 2nVt atanh(I(VG) / 11.2 It) with the larger tail. The trim
       aims at a centring target taken from the typical load window.
     - reg bench (output at each load), trim bench, unit test of the target
   * - R3
     - At 10 uA the VG pole and the crossover both scale with R_g, which forced short M6b and M7b.
       Their DIBL then gave 4.7 mV of line error at 10 mA. A 3 mm Mp doubled C_g.
     - serious
     - RG from VIN to VG sets R_g near 1 MOhm. M6 and M7 stay long. Mp is about 1.5 mm.
     - stab at 10 uA at every corner, trim bench over 1.5 and 2.0 V
   * - R4
     - A trim switch passing 0.9 V from a 1.5 V rail at ss and -20 C is 0.4 to 1.7 MOhm. With
       0.17 pF on FB the pole drops to 0.4 to 0.9 MHz and costs 7 to 20 deg.
     - serious
     - CFF of about 3 C(FB) from VOUT to FB. PMOS-led switches with their n-well on FB.
     - stab at slow_cold, divider_dc bench (on-resistance)
   * - R5
     - The plan's runs add up to 7,800 CPU seconds, over twice the CI budget, before any planted
       fault.
     - serious
     - A 3,600 CPU second budget with faults. Short decks (stab about 2 s, trim about 8 s, step
       ending 20 us after each edge). Faults only on rows with few runs.
     - .ci/run prints the elapsed time; the README records each bench's time
   * - R6
     - An ideal current sink in the start-up deck has no valid state at VIN = 0 and drags VOUT
       below ground through the divider's junctions.
     - moderate
     - Start-up and quiescent decks load VOUT with 120 kOhm and 120 Ohm.
     - startup and iq benches
   * - R7
     - The trim as planned clamped a reading it cannot correct. A die at 1.150 V would ship at
       1.1845 V and a shorted pass device reading 1.80 V would get code 0.
     - moderate
     - A die whose reading is outside the span, or whose best code leaves more than half an LSB,
       is rejected with its reason.
     - tests/test_trim.py (both span ends, 1.150 V, 1.80 V)
   * - R8
     - A phase margin alone passes a loop whose adaptive term leaves 3 to 4 dB of gain margin
       (T_ABL = 0.6 still shows 53 deg).
     - moderate
     - The stab bench prints gain margin and T_ABL beside the phase margin, with targets of
       10 dB and 0.4.
     - stab bench (gm_db, t_abl), README table
   * - S1
     - The start-up figure passed when the output settled at a wrong value. A part that never
       starts, hangs at 0.8 V or follows VIN is flat at the end, so every sample lies within
       10 mV of the last one and settle_us reads near zero.
     - serious
     - The start-up bench settles against the regulated operating point at the same corner and
       code. It reports no start-up (the whole 2 ms window) unless the final output lies within
       10 mV of that point and the point within 36 mV of 1.200 V.
     - startup bench with the project's rows startup_final and startup_regulated;
       tests/test_measure.py (dead, hung and rail cases)

The review found these sound: the polarity of both loops, the quiescent budget, the offset
budget, pass-device leakage at 85 C, and the adaptive loop's inability to latch in steady state
(its DC return ratio stays below 1 while If is above zero).

Review of the changes
---------------------

Two changes made during the first circuit were reviewed the same way, by a reviewer who had no
part in them and worked from the requirement, the plan and the changed cells. Change A splits the
adaptive loop's M10 into a filtered part (1.6 units, corner near 10 kHz) and an unfiltered part
(0.4 unit). Change B replaces the 5-to-32 decoder and its 32 gates with a five-level tree of
transmission gates. No fault that misses a limit was found.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - RF was ten strips of 205 um (rhigh's l is one strip), longer than the planned core is wide.
     - minor
     - The same resistance in twenty strips of 102.15 um.
     - the layout of the core, when drawn
   * - A2
     - The worst phase margin lies between the loads that stab runs. At fast_hot and 300 uA, 40
       seeds gave 62.2 deg at worst against 64.0 deg over 10 uA, 1 mA and 10 mA.
     - minor
     - None. The row's loads are the specification's, and an extra load with 40 seeds at three
       corners would cost about 500 CPU seconds. The 300 uA case is recorded here.
     - stab at fast_hot, iload=300u, 40 seeds, run once outside CI
   * - B1
     - The tree did not remove gmin stepping from the regulator's operating points, and its 144
       devices take 75 to 80 % of each stab run. The whole sign-off run is at 3,030 of the
       3,600 CPU seconds budgeted, with the model and the extracted core still to come.
     - moderate
     - Open. Operating-point hints set from the load, or fewer operating points a stab run.
     - .ci/run's elapsed time; listed in signoff/pending
   * - B2
     - CFF left out the FB wire load and the two n-wells on FB. The gain from VOUT to FB was
       0.960 of the ratio at 300 kHz at fast_hot.
     - minor
     - CFF counts 20 fF of wire and an 18 fF well estimate, 1.66 pF in all.
     - divider_dc at fast_hot; the extracted stab run, later

Review of the first circuit
---------------------------

The first circuit was run at tt, at the three corners and at crossings of process, supply,
temperature and passives, with 40 further mismatch draws. No binding row failed on the
schematic. The rows below are the circuit and bench cases of that review, each with the run that
now covers it. Every figure is a schematic figure.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At 10 mA the gain margin was 10.9 to 11.7 dB over 40 seeds at tt, set near 1 / T_ABL by
       the unfiltered XM10F path. No row held it, and stab_post printed no figure when the
       phase stayed above -180 deg.
     - moderate
     - The project's row gain_margin, at least 10 dB at the three loads, three corners and 40
       seeds, on the phase margin's runs. XM10F is cut to 0.3 unit. Where the phase never
       reaches -180 deg, gm_db is -20 log |T| at 100 MHz and the output says it is a bound.
       The least margin over the 360 runs is 12.21 dB (fast_hot, 10 mA), with 12.7 dB or more
       at nominal.
     - stab bench with rows phase_margin and gain_margin; tests/test_stab_post.py
   * - C2
     - The load fell 20 us after the rise, before the output had recovered to 1 mV (46 us), and
       the overshoot was the climb from that unsettled level.
     - moderate
     - 60 us at 10 mA, then 40 us at 10 uA. step_post takes the edge times from the deck's
       ILOAD line and prints the recovery to 1 mV after each edge and the overshoot from the
       level before the step (1.22 mV at tt, recovery 44.7 us and 24.3 us).
     - step bench (row undershoot); tests/test_step_post.py
   * - C3
     - At slow_cold and 10 mA TAIL sat 22 mV above XM10's vdss and the tail was 8 % short.
     - moderate
     - M8b and M10 at L = 1 um, input pair unit 48/0.5 um, CFF regenerated. At slow_cold and
       10 mA the margins are 86.8 mV (XM10S, XM10F) and 101.4 mV (XMT).
     - headroom bench with the rows headroom_m10s, headroom_m10f and headroom_mt in
       benches/blocks.toml; make crossings
   * - C4
     - The start-up inrush, 55 to 60 mA at tt, was printed nowhere.
     - moderate
     - The start-up bench prints peak_iin_ma for both loads: 56.1 and 60.8 mA at tt, 68.8 mA at
       ff, -20 C, 2.0 V.
     - startup bench; tests/test_startup_post.py
   * - C5
     - At ff, -20 C, 2.0 V the start-up and quiescent transients stopped with 'timestep too
       small' at VREF, and one mismatch draw left a trimmed sweep point with no operating point.
     - serious for CI
     - The supply ramp has a corner every 1 us. The start-up bench reaches its regulated
       points by a dc sweep of the supply up from 1.45 V. The trim bench walks supply and load
       along one path per temperature. No simulator option was changed.
     - make crossings (startup, iq and trim at ff_cold_2v0)
   * - C6
     - The trim procedure passed a file with VOUT in mV or above VIN and then rejected every die.
       Its half-LSB bound rejected 0.8 % of readings inside the span, all above 1.2 V. A last
       line cut inside a number was trimmed, a die shorted to 0 V refused the whole lot, and a
       byte-order mark, a Latin-1 byte or a UTF-16 file gave a misleading error or a
       traceback. A refusal left the old table in place. Seven changes to the rules passed the
       tests.
     - serious
     - Readings no die can give refuse the file, and a die within 50 mV of 0 V or of VIN is
       rejected alone. The bound is half of the die's own step. The file must end in a newline
       and is read as UTF-8 with or without a byte-order mark. A refusal removes the old table,
       and an output path equal to the input is refused. Cases stand on both sides of every
       bound, and each of the seven rule changes was applied to a scratch copy and failed a
       test.
     - tests/test_trim.py with the trim cases in tests/cases; trim bench (40 seeds a corner).
       The model's yield goes through the same procedure by a tester file, so a refused file
       fails the run and a rejected die counts as a fail (tests/test_trim_yield.py).
   * - C7
     - phase_margin accepted a sweep that ended above unity, the undershoot window was not
       pinned, gain_margin took the first -180 deg crossing, two worst-picks were untested, and
       PSRR and noise had no known-answer test.
     - moderate
     - A sweep ending with |T| at or above 1 is refused. The undershoot is taken between the
       edge and the stop only. The gain margin is the least over every -180 deg crossing from
       the crossover on. The worst-picks of the trim and start-up benches, PSRR and the
       integrated noise are tested functions of kaylo/measure.py, and the psrr and noise
       benches compute their figures through them.
     - tests/test_measure.py, tests/test_bench_post.py; psrr and noise at tt gave the same
       figures as the decks' own measures had before the change
   * - C8
     - Below 1.5 V the quiescent current ran away: 104 uA at 10 uA load and 162 uA at 10 mA (tt).
     - moderate, outside the range
     - Dropout bench from 1.5 V down to 1.1 V with stretch rows dropout (87 mV at tt) and
       dropout_iq (3.6 uA at 1.3 V and 10 uA). The tail is not bounded yet. A resistor in
       XM9B's drain collapsed the adaptive tail at slow_cold, and a cascode that held the drain
       near VOUT bounded it but left draws at fast_hot without an operating point (see the
       failures). Both were taken out.
     - dropout bench
   * - C9
     - The crossed mirrors were named against the reference paper, and the 1:1000 copy error
       was recorded nowhere.
     - minor
     - XM4a/XM4b and XM5a/XM5b swapped to the names of Section III of the CRCM-OTA paper, with
       the shunt diodes M4c and M5c on the drains of M1a and M2a. The copy error, now 1.16,
       1.07 and 1.04 at 10 uA, 1 mA and 10 mA (tt), is noted at XM9B.
     - ota_dc bench unchanged by the renaming

Review of the layout and model plan
-----------------------------------

The plan for the drawn core, its extraction and the model was read against the requirement and
the kit's PCells by a reviewer who had no part in it. The rows below cover that review.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Magic writes one device a finger. The drawn core comes back with 1,442 MOS instances
       (1,234 fingers and 208 shorted dummies) against 22 schematic devices, which would make
       every regulator run several times slower.
     - serious
     - layout/extracted.py merges parallel fingers of one device (same gate, bulk, model,
       length and pair of drain and source nets) into one instance with widths, fingers and
       junction areas summed by net, and keeps every capacitor. The core becomes 28 instances.
       Both configurations simulate this netlist, which signoff holds to the schematic and to
       Magic's capacitance. The core configuration's row runs without mismatch samples.
     - tests/test_extracted.py (a known reduction, areas on swapped fingers, garbled
       netlists); make extract; the stab runs' time in the README
   * - L2
     - With kaylo_core listed in place of its three cells, signoff finds no subcircuit of the
       OTA, the adaptive loop or the buffer for LVS.
     - serious
     - The core's cell entry names all four schematic files.
     - LVS of signoff/kaylo_core.toml (25 devices and 10 ports match)
   * - L3
     - The extraction drops the cells' .nodeset hints, without which an operating point of the
       regulator took about 700 gmin iterations.
     - serious
     - layout/extracted.py restates each hint of the instantiated cells on the extracted net
       name (xota_g7 for xota.g7), and fails when a hinted net is missing.
     - tests/test_extracted.py (hints restated, a missing net refused); reg, offset, psrr and
       stab at tt on the extracted core converged by gmin stepping without the transient
       fallback (make sim)
   * - L4
     - A first model would take the input error from I(Mb) alone, leave out the adaptive tail
       and could count the load effect twice.
     - serious
     - Input error from I(Mb) + I(RG) and It = If + I(ADAPT), both read from block runs held at
       the loop's own VG and TAIL at each load. The load effect lives in the input error alone,
       and the line term is a chord about the block runs' supply, zero there.
     - model bench and row model_match (0.0006 mV at tt, 0.0036 mV at slow_cold, 0.0001 mV
       at fast_hot); tests/test_model.py
   * - L5
     - A bound of 0.4 on T_ABL allows a gain margin of 8 dB, and 10.7 dB at nominal left too
       little against 40 seeds.
     - serious
     - The gain margin is the bound, 10 dB for every seed, with 12 dB or more at nominal.
     - stab runs with the project's row gain_margin (C1)

Review of the drawn core and the circuit at its limits
------------------------------------------------------

After the model landed, the drawn core, its reduced extraction, the model and the regulator at
the limits of the specification were read and run as at a design review. The rows below are
that review's findings (D) and those of the review of the protection and macro plan (P). The
column "Covered by" names the row, test or run that covers each case in this project, or the
step of the plan that will. D9 to D14 belong to the model and bench repairs, and D3, D4, D15,
D16, P4 and P5 to the macro drawn whole. Neither is built yet, and both stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The crossed mirrors were not common-centroid. M4a:M4b and M5a:M5b were 6.4 um apart,
       M4c:M6a and M5c:M6b 8.0 um, while the README said every crossed pair shared a centroid.
     - Each diode split into single fingers placed point-symmetrically in both rows.
     - row core_mirror_offset (centroids bench of signoff/kaylo_core.toml, mirror_offset_um at
       most 0.5 um), tests/test_centroids.py
   * - D2
     - Mb and M9b were single fingers on their own active areas while Mp's fingers share long
       diffusion strips. The kit's models have no stress or well-proximity terms, so no bench
       sees the copy error.
     - Mb, M9b, the limit's sense unit and the cascode units drawn as fingers of a pass-array
       strip between Mp-like neighbours and off dummies.
     - LVS of signoff/kaylo_core.toml; the layout script's pass strip (no simulation can see it)
   * - D3
     - No macro an integrator can place.
     - The macro drawn whole with edge pins, a SENSE pin and an abstract view.
     - macro step (pending key macro)
   * - D4
     - The core's power path drops about 1.3 mV a side at 10 mA, which no netlist carries.
     - SENSE pin, the estimate in the datasheet.
     - macro step (pending key macro)
   * - D5
     - No substrate ties inside the pass array and no guard rings.
     - p+ tap strips in the well gaps, a VIN n-well ring and a GND p+ ring around the array, a
       p+ ring around the input pair.
     - row core_latchup (rules bench), DRC and LVS of signoff/kaylo_core.toml
   * - D6
     - No output current limit: 144.5 mA into a shorted VOUT at tt and 2.0 V, 45 to 61 mA of
       inrush.
     - kaylo_ilim, 15 to 40 mA at every corner, capping the inrush too.
     - rows ilim_ma (ilim bench, 40 seeds), ilim_ripple_pct and recover_us (short bench),
       peak_iin_ma (startup bench); tests/test_ilim_post.py
   * - D7
     - In dropout Mp enters deep triode while M9b stays saturated, so the copy becomes 1:1 and
       the tail follows, 104 uA in all.
     - The cascode that holds M9b's drain at VOUT, with an always-on bias of 20 nA.
     - rows iq_dropout and iq_dropout_rise (dropout bench at every corner);
       tests/test_dropout_post.py
   * - D8
     - The stretch row dropout_iq is taken at 1.3 V, where the output still regulates.
     - The worst over the whole sweep as rows of their own, dropout_iq kept.
     - rows iq_dropout and iq_dropout_rise
   * - D9
     - The step bench judges recovery before the output has settled at slow_cold.
     - Hold the load until the output settles, judge against that point.
     - model and bench step (pending key bench_repairs)
   * - D10
     - A trim code change while regulating stops the simulator.
     - Codes static before the load, a code-change bench.
     - model and bench step (pending key bench_repairs)
   * - D11
     - model_match is met by construction and the model refuses unsampled points.
     - Equations that answer anywhere in the range, a validation figure.
     - model and bench step (pending key model_validation)
   * - D12
     - The yield's dies vary one offset and one divider scale, optimistic in the tail.
     - Resample whole seed vectors.
     - model and bench step (pending key model_validation)
   * - D13
     - The model's noise leaves the buffer, the adaptive loop and the pass device out.
     - Add them or say so.
     - model and bench step (pending key model_validation)
   * - D14
     - Hard points without an operating point on the extracted core, and in an integrator's
       deck.
     - Step into hard points, stab and step in the crossings, an op bench.
     - model and bench step (pending key bench_repairs); in this step every run gained a
       1e15 Ohm node shunt (doc/failures.rst, "Fresh operating points at -20 C and at 10 mA")
   * - D15
     - 3.66 uA of quiescent current against the 3.0 uA target.
     - XMT at about 7 units and a doubled string.
     - macro step (pending key iq_target)
   * - D16
     - VREF and TRIM0 to TRIM4 reach only gates and no antenna rule is run.
     - The kit's antenna diode on each gate-only pin.
     - macro step (pending key macro)
   * - P1
     - With VOUT shorted the adaptive loop latches, so a limit that pulls VG up would have to
       source 300 to 500 uA and would ring.
     - The limit diverts current from the sense node through its own sense unit, so the tail
       is starved.
     - row ilim_pm_deg (ilim_loop bench, VOUT shorted, broken inside the limit), rows
       ilim_ripple_pct and recover_us
   * - P2
     - A 25 uA bound at 10 mA lies below the regulator's own 73 uA there.
     - 25 uA at 10 uA load, and at 10 mA the rise over the 1.5 V point.
     - rows iq_dropout and iq_dropout_rise
   * - P3
     - A cascode bias sourced into the sense node is amplified into the tail, 75 nA costing about
       0.54 uA.
     - A 20 nA bias, with XMT cut from ten units to nine.
     - iq bench at tt (3.63 uA in the CI run, against 3.66 uA before the cascode)
   * - P4
     - A stability break at SENSE hides the adaptive loop's margin.
     - The regulator lists the drawn core and divider as leaves, with the break at the straps.
     - macro step (pending key macro)
   * - P5
     - CI time: step 4 adds 250 to 350 CPU s.
     - A CPU table before each step lands.
     - the CPU table by bench in doc/records.rst, from the .ci/run of this step

Review of the protection as built
---------------------------------

The current limit, the sense cascode, the dropout bounds and the repaired core were read against
their runs on the extracted core, with two clean-clone sign-off runs, a supply ramp at one
crossing and three layout builds at once run beside them. The rows below are that review's
findings and what this project did with each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - E1
     - A clean-clone sign-off run ended SIGNOFF FAIL with every row met. Two planted faults build
       the core at once, and the kit's PCell library writes and deletes its preprocessed modules
       under fixed names in the system temp folder (FileNotFoundError).
     - layout/draw.py imports the PCell library with a temp folder of its own.
     - tests/test_layout_builds.py (three builds at once, three equal GDS files); .ci/run on a
       clean clone
   * - E2
     - The limit's onset lay at 12.2 mA at tt. XMR (L = 1 um) copied XMB (L = 4 um), so its
       ratio moved with the threshold shift between lengths and with IBIAS.
     - XMR is 155 units of XMB at its length and finger, drawn in one block with it, and K is
       2.25. The onset is read against the output's own load line, because the loop alone
       droops 0.5 mV by 12.4 mA at slow_cold with no limit at all; the plain 0.5 mV drop is
       printed as ilim_drop_ma. The core grew from 177 x 183 um to 177 x 280 um, past the
       plan's 200 x 200 um.
     - rows ilim_onset_ma (at least 15 mA) and ilim_ma (15 to 40 mA), ilim bench, 40 seeds at
       three corners; ``make ilim-bias`` (IBIAS at 80 and 120 nA, doc/records.rst); the IBIAS
       range in the datasheet
   * - E3
     - Into a short from 10 mA the supply current peaks at 50 to 125 mA before the limit holds.
     - The short bench prints the peak and the time above 40 mA, and the datasheet shows the
       transient.
     - short bench (peak_iin_ma, iin_over_40ma_us), plot short.png
   * - E4
     - An integrator's deck with the simulator's own options finds no operating point at ss,
       1.5 V, -20 C and falls back to a transient that leaves VOUT near 0.14 V.
     - Not fixed. Three recorded attempts found no fold or second state and no cell hint that
       holds at every corner, and traced source stepping's failure to the trim inverters'
       outputs, which only a resistor to GND steadies near zero supply, at 0.9 uA more Iq
       (doc/failures.rst). rshunt stays in both configurations, with the runs that show why in
       doc/records.rst.
     - row op_fallbacks (op bench, the plain deck with the configuration's options taken out),
       unmet at slow_cold and listed in signoff/pending; crossing_op_fallbacks in
       benches/crossings.toml
   * - E5
     - The cascode replica XMD carried 50 nA while each cascode unit carried about 1 uA at
       10 mA, so the copy fell to 0.92 of 1:1000 at slow_cold.
     - XM8R, an eighth of an XM8B finger, adds an eightieth of the sense current to XMD. A
       larger XM8R held the drain closer to VOUT but let the tail follow XMP in dropout, so the
       drain still sits about 60 to 75 mV above VOUT at 10 mA and the cell says so.
     - row abl_copy (copy bench, at least 0.95 at three corners); dropout with 40 seeds a corner
       in doc/records.rst
   * - E6
     - The sign-off run took 1,657 s of wall time on 8 cores, within 2.5 minutes of the budget.
       The ilim bench took 16.6 to 19.8 s a run, and the limit's planted fault reran its 120
       runs.
     - The ilim sweep follows the output through the fall and closes the short by continuation
       (about 5 s a run). The limit's planted fault is aimed at function_tt (one reg run).
     - the CPU table by bench in doc/records.rst and the test line of the README, from the last
       .ci/run

The dropout bench was also run with mismatch (doc/records.rst). XMT's cut by a whole unit for
40 nA of cascode bias was not revisited here; it belongs with the quiescent current of the macro
step.
