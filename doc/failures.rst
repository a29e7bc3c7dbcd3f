Design failures
===============

Each entry is a failure met in simulation or in the layout checks, with its cause and the fix.
Every simulated figure here comes from schematic runs of the named bench unless the entry says
extracted; none is from the model. The layout entries come from the kit's DRC deck and LVS run
by signoff.

Pass device too small at slow_cold
----------------------------------

The planned Mp of 1.5 mm at L = 0.45 um delivered only 10.0 mA at ss, -20 C and 1.5 V with
Vsd = 250 mV and VG at 0.35 V (buffer_dc bench), against 15 mA needed. The hv PMOS threshold at
ss and -20 C is higher than the plan assumed. Mp is now 1000 units of 2.1/0.4 um (the kit's
least hv PMOS length), which gives 16.2 mA there and a 204 mV dropout at 15 mA. C_g is 3.3 pF at
10 mA and 1.9 pF at 10 uA, where Mp is in weak inversion.

OTA offset over budget in the first cut
---------------------------------------

The first OTA with 40 um2 of input gate a side gave an offset sigma of 2.78 mV over 40 seeds
(ota_dc bench, tt). The single-unit M1b and M2b and the crossed mirrors reach the input at 0.4
to 0.6 of their own threshold mismatch, because M4c and M5c carry only the difference current,
so the plan's 0.8 mV share for the mirrors was optimistic. The input unit was widened to
24/0.5 um (60 um2 a side), which gives 2.43 mV, and the bias unit to 8/4 um.

OTA transconductance at full tail
---------------------------------

At a 21 uA tail the OTA's Gm is 0.72 to 0.78 of 11.2 It / 2nVt (ota_dc bench, three corners).
The input units run at 2.1 uA each and are in moderate inversion there. This is kept as it is:
the accuracy budget's 10 mA input error grows from about 3.3 mV to about 4.4 mV, which the trim
window absorbs. The OTA's internal poles sit near 7 MHz at the same tail.

Decoder stalled every operating point
-------------------------------------

With a NAND5 decoder in front of 32 transmission gates, every operating point of the regulator
needed about 700 Newton iterations of gmin stepping and a stability run took 21 s of CPU against
a budget of 2 s. The internal nodes of the off NMOS stacks are set by leakage alone, and three
kaylo_and5 instances were enough to defeat direct Newton iteration. The decoder was replaced by a
five-level tree of transmission gates driven straight from the TRIM bits, in which every node is
held by an on gate. The tree nodes also get a 0.9 V nodeset, because the inverter outputs swing
far in the first iterations. The divider alone now converges in 16 to 59 iterations.

Operating point fell back to a short transient
----------------------------------------------

One mismatch sample of the stability bench at 10 mA (tt, seed 13) reported a phase margin of
302 deg. Its operating point had failed gmin and source stepping, and ngspice then ran its 10 us
transient operating point, which is far too short for the 1 uF output and still counts as a
success. VG was left at 0.33 V and the loop was not regulating. Three changes cover this. The
stability bench refuses an operating point whose output is more than 36 mV from 1.200 V. The
phase margin is refused when the loop is not negative feedback at the lowest frequency. Every
bench refuses a run whose log shows the transient fallback.

Ideal load sink found a second solution
---------------------------------------

With an ideal 10 mA sink on VOUT, some operating points converged to VOUT = -5.4 V, where the
sink pulls the output below ground through the pass device's drain junction. The benches now
load VOUT with a sink that gives way below 0.4 V. At 1.2 V it draws exactly its set current and
adds no conductance. The load is set in decades above 10 uA, so one dc sweep takes the loop from
light to full load, and the light-load point starts from the cells' nodesets.

Feed-forward capacitor too small
--------------------------------

With CFF sized at 3 C(FB) from the OTA gate and the tree alone, the gain from VOUT to FB sagged
to 0.82 of the tap ratio near 1 MHz with 5 deg of lag at 300 kHz (divider_dc bench, tt). The
rhigh model's own area and edge capacitance adds about 182 fF at FB. Counting it gave 1.55 pF,
which held the gain within 2.5 % of the ratio and the phase within 0.8 deg at tt, but only
within 4 % and 1.7 deg at fast_hot. CFF now also counts the 20 fF wire estimate on FB and an
18 fF estimate of the two n-wells on FB, which PSP does not model, and is 1.66 pF. At fast_hot
the gain is then 0.971 of the ratio with 1.1 deg of lag at 300 kHz.

Phase margin at 1 mA, fast_hot
------------------------------

The first full sign-off run missed phase_margin in 11 of 40 mismatch samples at fast_hot and
1 mA (worst 40.6 deg, mean 45.9 deg), with gain margins down to 7 dB. At 1 mA the adaptive tail
is already twice the fixed one, so the adaptive loop's DC return ratio is 0.67, and its filter
corner (40 kHz at tt, 67 kHz at fast_hot) sat on the 40 kHz crossover. The measured T_ABL at the
crossover was 0.6 to 0.75. The plan's rule placed the corner against the 10 mA crossover only.

- Attempt 1: RF and CF raised 2.5 and 2.0 times for a 10 kHz corner. The phase margin at
  fast_hot and 1 mA rose to 77 deg, but the undershoot grew from 49 to 104 mV at slow_cold,
  because the OTA slews on If alone until the filtered tail catches up.
- Attempt 2: the slow filter with M10 split into a filtered half and an unfiltered half. The
  undershoot fell to 12 mV, but the unfiltered half set T_ABL to 0.4 at the 10 mA crossover and
  the phase margin there fell to 41 deg with 3 dB of gain margin.
- Fix: the slow filter with 0.4 of the two units unfiltered (XM10F) and 1.6 filtered (XM10S).
  Nominal phase margins are 66 to 82 deg with gain margins of 10.7 dB or more over the three
  loads and corners, T_ABL at the crossover is at most 0.32, and the undershoot is 26 to 28 mV.

Tail sinks near triode at slow_cold
-----------------------------------

At ss, -20 C, 1.5 V and 10 mA the OTA tail sat at 0.176 V while XM10S and XM10F needed a vdss
of 0.154 V, which left them 22 mV from triode and the tail 8 % short (headroom bench). M10 ran
at W/L = 2 in moderate inversion, and the cell's comment still claimed 0.25 V.

- M8b and the two M10 were halved in length to 1 um at twice the width, which keeps their gate
  area. vdss fell to 107 mV, for a margin of 70 mV, still short of the 80 mV rule.
- The input pair's unit was doubled to 48/0.5 um. Its lower Vgs lifts TAIL by 17 mV to 0.194 V,
  which gives margins of 86.8 mV for XM10S and XM10F and 101.4 mV for XMT. XMT runs in weak
  inversion, and its vdss of about 93 mV cannot be cut further, so TAIL had to rise.
- The wider pair doubles the OTA's input capacitance (0.43 to 0.70 pF over the corners, ota_ac
  bench). CFF was regenerated from 0.65 pF of gate and is now 2.56 pF. The divider_dc bench's
  stand-in load on FB followed, and its gain from VOUT to FB lies within 3.7 % of the ratio at
  the three corners.

Gain margin lost with the wider pair
------------------------------------

With the new sizes and XM10F still at 0.4 unit, the nominal gain margin at 10 mA fell to
10.8 dB at tt and 10.3 dB at fast_hot (stab bench), against 12 dB wanted at nominal. Above the
crossover only the unfiltered XM10F path acts, so the margin follows its share of the tail.

- Attempt 1: XM10F at 0.2 unit (two fingers against eighteen). The gain margin rose to 15.9 dB
  at fast_hot, but the undershoot reached 52.2 mV at slow_cold, since the tail now rises mostly
  through the slow filter.
- Fix: XM10F at 0.3 unit (three fingers against seventeen). The nominal gain margin is 13.1 dB
  at tt and 12.7 dB at fast_hot, and over 40 seeds at the three corners and loads the least is
  12.21 dB (fast_hot, 10 mA). The undershoot is 39.1 mV at slow_cold, up from 27.9 mV.

Start-up stopped at ff, -20 C and 2.0 V
---------------------------------------

The start-up transient stopped with 'timestep too small' at VREF near VIN = 0.5 V (26 us into
the ramp with the present sizes) at ff, -20 C, 2.0 V. The same run passed with a corner in the
ramp every 0.5 us and every 1 us. The ramp now has a corner every 1 us (benches/ramp.inc), shared
by the start-up and quiescent benches, so the time step is bounded on the ramp alone.

With the transient mended, the light-load run reported no start-up: its regulated operating
point at 2.0 V failed gmin and source stepping, and the 2 ms transient fallback solved the deck
with the supply at the ramp's own start, VIN = 0, so the reference point was 0 V. The start-up
post script caught it. Each regulated point is now reached by a dc sweep of the supply up from
1.45 V, and the post script checks that the sweep ended at the corner's supply. The start-up then
settles in 78.7 us at that crossing.

Trimmed sweep point without an operating point
----------------------------------------------

For one mismatch draw outside the 40, the review found that the trim bench's point at -20 C,
2.0 V and 10 uA failed every operating-point method, although a solution exists there. Each
supply and temperature started a fresh operating point at 10 uA. The trim bench now walks supply
and load along one path per temperature, from the trim point through every sweep point, in one
dc sweep, so each point starts from its neighbour. That draw was not reproduced here, because
the circuit changed under it. The trim bench at tt takes 9.6 s of CPU, the same as before.

Adaptive tail in dropout
------------------------

Below 1.5 V the quiescent current runs away because XM9B copies XMP at a much larger Vsd once
XMP is in triode: up to 104 uA at 10 uA load (near VIN = 1.15 V) and 162 uA at 10 mA (near
1.25 V) at tt (dropout bench).

- Attempt 1: a 49 kOhm rhigh in series with the drain of XM9B. At tt the peaks fell to 66 uA and
  93 uA, but at slow_cold, 1.5 V and 10 mA XM9B left saturation, T_ABL fell from 0.19 to 0.02
  and the crossover from 283 to 213 kHz. The adaptive tail collapsed inside the specified range,
  so the resistor was removed.
- Attempt 2: XM9B's drain held near VOUT by a PMOS cascode XMC (ten pass units), whose gate came
  from a one-unit replica diode XMD with its source on VOUT, biased at 100 nA by XMN, a copy of
  the OTA's XMB. kaylo_abl gained the ports VOUT and IBIAS, and the three devices were drawn into
  the core (192.9 x 181.1 um, LVS 28 devices). The tail was bounded: the peak current beyond the
  load fell to 22.6 uA at 10 uA and 72.1 uA at 10 mA (tt, extracted), the copy ratio went from
  1.16, 1.07 and 1.04 to 1.03, 1.00 and 0.99, and the margins held (gain margin 12.31 dB worst
  over 40 seeds at slow_cold and fast_hot). The dropout rose to 114 to 125 mV. In the sign-off
  run, however, five of 40 trim draws at fast_hot found no operating point by any method, and one
  stab draw at tt and 1 mA failed likewise. Hints on CASC and DRAIN only moved the failures
  between runs. A 1e15 Ohm node shunt cured those draws but moved others, and a fallback
  transient with ramped supplies brought 16 of 40 trim sweeps at fast_hot to a second solution
  near 0 V. A cascode node that carries no current while the loop starts is the likely cause,
  but it was not shown. The change was taken out of the cell and the drawn core.
- Attempt 3: the same cascode, with an always-on bias that defines its node at zero copy
  current. XNB (a tenth of XMB) feeds the diode XPB, and XPA sources 20 nA into XM9B's drain.
  The bias reaches the tail doubled by XM10 and amplified by the OTA, so XMT went from ten units
  to nine. The limit's own sense unit has the same cascode and a 10 nA bias. At tt (schematic)
  the quiescent current is 3.64 uA, the worst input current beyond the load over 1.5 to 1.1 V is
  17.9 uA at 10 uA, and the dropout is 127 mV. Every trim and stab draw at the three corners
  found its operating point once every node had a 1e15 Ohm shunt (see "Fresh operating
  points at -20 C and at 10 mA"). The "second solution near 0 V" of attempt 2 was not a state of the circuit. It came
  from the ramped transient fallback, which left the bench's current sources short of their value
  (see "Ramped transient operating point").

Ramped transient operating point
--------------------------------

To rescue draws without an operating point, the fallback transient was given a 200 us source
ramp (optran's last value). At slow_cold sample 17 of the trim bench the run then reported an
operating point with IBIAS at 0.554 V, where XMB carries 10.7 nA instead of 106 nA, and later
sweep points that regulated to 0 V with VIN read back as 1.8 V at a 2.0 V point. ngspice 45 had
left the independent sources at a fraction of their value after the ramp and reported the
transient as a success. The same run without the ramp gives IBIAS at 0.629 V and the
current limit off. Every bench went back to an unramped 2 ms fallback, and
kaylo.measure.check_operating_points now refuses a deck whose optran ramps its sources
(tests/test_measure.py).

Fresh operating points at -20 C and at 10 mA
--------------------------------------------

With the cascode and the limit in the core, a sign-off rehearsal on the schematic cells lost
7 of 120 trim draws, 12 of 360 stab runs (six of them at slow_cold and 10 mA), 10 of 120 ilim
draws and the short bench at slow_cold. Newton iteration, gmin stepping, source stepping and
the 2 ms transient all failed, the last with the time step too small on a node of the divider
string near ground. A regulating solution exists at each of these points. Raising ngspice's
Newton limit (itl1=1000) rescued the trim draws but slowed every run that needs gmin stepping
(stab 9.4 s a run against 6.0 s in the same partial rehearsal with eight runs at once). A 1e15 Ohm shunt on every node (rshunt, 2 fA at 2 V against 10 nA in the weakest
branch) lets the transient fallback finish at each failed point, so both configurations set it
for every run and keep ngspice's default Newton limit.

The trim bench still lost 5 of 120 draws. Its supply was a behavioural source that source
stepping does not scale, so the fallback started from a full supply with the bias at zero. With
the supply scaled by an independent 1 V source, tt and slow_cold found every point, but 8 of 40
fast_hot draws then failed at the first point of the -20 C sweep (ff, -20 C, 1.8 V, 1 mA, a
fresh operating point). A temperature sweep at that point from 27 C to -20 C in 1 C steps
converged at every step with smooth node voltages, so the point is not a fold of the circuit.
Two ways into it did not cure every draw: a nested dc sweep with the temperature as its outer
step (3 of 40 still failed, at the jump back to the start of the path) and the same in four
temperature steps (2 of 40, and 4 of 40 with a path that walks back to its start). The bench
now writes the trim point's node voltages as .nodeset hints for its sweeps, and every fast_hot
draw then converges without a fallback.

Current limit sweep folds back at slow_cold
-------------------------------------------

The first ilim post required the output current to rise at every point of the load sweep up to
the 10 % fall. At slow_cold the limit folds back at the fall itself, so the last point before
it is lower than the one before, and the post refused a valid sweep. The rise is now required
up to the point before the fall (tests/test_ilim_post.py holds a folded sweep).

Planted limit fault judged as no value
--------------------------------------

The first CI run with tests/faults/ilim_threshold_fingers.patch (XMR with 18 fingers) did not
count the fault as caught. With the threshold near 2.5 mA the output cannot carry the sweep's
10 mA start, the bench's sink gives way at 0.40 V and 5.5 mA, and the ilim post refused the
sweep because it did not start at 10 mA, so all 120 runs gave no value instead of a failing
figure. An output already 10 % below nominal at the first point now gives that point's current
as the fall current, an upper bound that fails the row (tests/test_ilim_post.py).

Drawn core against the kit's rules
----------------------------------

The first drawings of the core (layout/kaylo_core.py) failed the kit's DRC deck in five places,
each mended in the script:

- M2.d: the 0.29 um Metal2 pad where the tie ring joins the GND spine was under the least area.
  It is now 0.45 um square.
- M2.b: a VIN track of the pass rows, run out to its spine, ended 0.02 um from a VIN track of the
  mirror rows. The pass rows' VIN and VOUT now keep their own tracks, the VG and SENSE spines come
  first, and the script refuses Metal2 tracks closer than 0.3 um.
- Sal.e, Rhi.a, Rhi.d and Rhi.f: dummy rhigh strips at the serpentine's own 0.18 um pitch merged
  their salicide block with it. The dummies now stand 1 um off.
- Slt.c.TM2: TopMetal2 plates over half the pass array were 52 um wide and needed slits. The
  supplies are now TopMetal2 bars 25 um tall.
- V2.a: two tracks of one net on one spine made overlapping Via2 cuts. They share one cut.

RG's body was on the wrong net
------------------------------

kaylo_buffer gave RG's third terminal as VIN, because the cell had no ground pin, but the drawn
rhigh lies on the substrate and Magic extracts its body on GND. LVS does not compare resistor
bodies, so the check passed. The buffer cell now has a GND pin and RG's body is on it, as drawn.

A latch-up slip that no check caught
------------------------------------

Taking the inner substrate taps out of the tail rows (worst distance 16.7 um) or the ABL row
(15.5 um) was tried as the planted layout fault, but the taps of the neighbouring rows still held
every N+ area within 20 um, so the own LU.b measurement rightly found nothing. The planted fault
is instead XM9B copied from XMB with its drain left on VG, which LVS catches.

Model bench operating points
----------------------------

The buffer with the adaptive loop, servoed to hold VOUT, found no fresh operating point at 10 mA
and -20 C, and none at 1.55 V, 10 uA and -20 C, by any of gmin stepping, source stepping or the
2 ms transient. The block run now walks one swept source from 10 uA up to 10 mA, back to 1 mA and
then to the line supply, as load.inc does for the regulator.

Values lost in an included control block
----------------------------------------

ngspice read ``$&var`` in a control block pulled in by .include as a comment, so every alter of
the model bench got no value. The bench writes its control blocks inline in each deck.

A parse error with exit status 0
--------------------------------

A vector named ``gt`` is a comparison keyword, so the model bench's noise run failed while
ngspice still exited 0. The vector was renamed, and the bench now fails on any error line in a
log.

Model bench too slow
--------------------

The first model bench took 81 s a corner, because two copies of the divider were solved at every
point of every OTA sweep. The divider has its own run now, and its string current is added to the
buffer's load, which brought the bench to about 30 s.

Model noise 11 to 16 % low
--------------------------

The first noise model gave 32.0 uVrms against 35.9 uVrms from the regulator's .noise at tt. The
gap lay between 16 and 100 kHz, where the adaptive loop's positive feedback near the crossover
had been left out. The loop gain is now Gm Ai / (Y (1 - Gt H)), with the tail gain Gt and the
loop's return H from the block AC runs, which gives 34.98 against 35.73 uVrms.

A planted divider fault that signoff could not judge
----------------------------------------------------

The divider's taps numbered from the bottom of the string were first planted as a [[fault]]
aimed at trim_yield, but trim_yield is a stretch row, which gates nothing, so the fault check
judged nothing and failed. The patch stays in tests/faults and is applied by
tests/test_divider_fault.py, which shows the yield falling below 50 %. The fault entry now plants
a divider that senses VOUT on the core's side of the bus, which the model bench catches through
model_match (1.999 mV at tt in the CI run, against 0.0006 mV clean).

The reversed taps and the untrimmed output
------------------------------------------

With the taps numbered from the bottom of the string, the trim steps the code the wrong way and a
die leaves about twice as far from its target as it came, measured from a code 16 reading that is
2.4 mV low. The model gives 10 to 21 % yield at the three corners, because the untrimmed output
reads 3 to 4 mV low at 1 mA. A die reading about 2.4 mV high would barely move, so a later design
whose untrimmed output sits 2 to 4 mV high would hide this fault from trim_yield.

Datasheet plots
---------------

Eighty antialiased trim curves (40 seeds at two loads) made a 101 kB PNG, so the line plot draws
the median with a band from the least to the greatest. The first point of 34 of the 360 trimmed
sweeps, the trim point itself, lies 0.14 to 0.31 mV off the smooth curve, likely from an
operating point converged only to reltol 1e-4, so the line plot leaves the 1 mA stretch out.

Layout builds side by side
--------------------------

One clean-clone sign-off run ended SIGNOFF FAIL with every row met. signoff builds the planted
faults of kaylo_core at once, and the kit's PCell library writes its preprocessed modules into the
system temp folder under fixed names and deletes them after import, so one build removed the
other's files and stopped with FileNotFoundError. Six builds of the core started at once here lost
one. layout/draw.py now points the temp folder at a fresh one of its own for the import and
removes it afterwards. tests/test_layout_builds.py draws the core three times at once in three
scratch folders and requires three equal GDS files, and eight builds at once gave eight equal
files.

Cascode replica at full load
----------------------------

XMD, the replica that sets the gate of the sense cascode XMC, carried only XMN's 50 nA, while at
10 mA each of XMC's ten units carries about 1 uA. XM9B's drain therefore sat 95 to 120 mV above
VOUT at 10 mA, and the copy ratio fell to 0.923 of 1:1000 at slow_cold (0.987 at tt, 0.991 at
fast_hot; copy bench, extracted core).

- Attempt 1: XM8R, one 4/1 um finger of XM8B, sinks a tenth of the sense current from CASC, so
  XMD runs at the density of each XMC unit plus 50 nA. The drain came within 5 mV of VOUT at
  10 mA and the copy to 0.9975 or better. In dropout, however, the quiescent current rose from
  18.4 to 29.5 uA at 10 uA load and its rise at 10 mA from 1.6 to 27.7 uA (fast_hot, dropout
  bench, extracted), against 25 uA for both rows. The drain's offset at full load had been what held the copy, and with it
  the tail, below XMP's current once XMP is in triode. At light load XMN still sets XMD's
  density, the drain sits below VOUT, and XM8R lowers CASC further as the sense current grows.
- Attempt 2 (schematic only): XMN taken off CASC as well. The density then matches at every
  load, and the light-load current in dropout fell to 14.6 uA, but the rise at 10 mA stayed at
  26.2 uA at fast_hot, because an exact copy keeps the tail at full strength in dropout. XMN is
  also drawn in the bias rows, which this change was not to touch.
- Fix: XM8R at a quarter of an XM8B finger (1/1 um), a fortieth of the sense current. At 10 mA
  the drain sits 36 to 49 mV above VOUT and the copy is 0.978 at slow_cold, 0.995 at tt and
  0.996 at fast_hot. In dropout the worst current at 10 uA load is 19.0 to 20.8 uA and the rise
  at 10 mA 4.8 to 12.6 uA (extracted). A half finger gave a copy of 0.986 at slow_cold but 22.9 uA in
  dropout at fast_hot (schematic).

The quarter finger then failed under mismatch. The dropout bench with 40 seeds a corner gave
24.9 uA at 10 uA load (fast_hot) and a rise of 22.7 uA at 10 mA (slow_cold), against 25 uA for
both rows, where the same run without XM8R had given 21.3 and 7.3 uA. XM8R is now an eighth of
a finger (0.5/1 um), an eightieth of the sense current. The copy is 0.959 at slow_cold, 0.99 at
tt and 0.995 at fast_hot (copy bench, extracted core), and over 40 seeds a corner the dropout
current reaches 22.3 uA at 10 uA load and its rise 11.9 uA (dropout bench, schematic core).

The ABL row gained a CASC track for XM8R, and the first layout build stopped in the Metal2 track
check: every row above moved up 0.8 um, and with them the resistors, whose VG terminal track
then lay 0.13 um from the last pass row's VG gate track at the VG spine. The analog stack now
starts 0.8 um lower, so only the ABL row moves.

Fresh operating point at 10 mA and -20 C
----------------------------------------

An integrator's plain deck (benches/op.sp: the macro at code 16 into 120 kOhm, 1.2 kOhm and
120 Ohm, ngspice's own options, no nodeset, initial condition or optran of its own) finds no
operating point at 10 mA and -20 C. Without rshunt, the schematic cells fall back to the 10 us
transient at ss_cold_1v5_bcs, ss_cold_2v0 and ff_cold_2v0 (op bench, crossings), and the
extracted core does so at slow_cold as well. Three more cold points run by hand (ff at 1.5 V,
ss at 2.0 V with best-case passives, ff at 2.0 V with worst-case passives) fail the same way on
both netlists. The fallback ends with VOUT near 0.14 V, because the 1 uF has not charged. With
rshunt=1e15 the extracted core converges at slow_cold. A resistor sweep from 1.2 kOhm down to 120 Ohm reaches the regulated point at
every one of these corners (VOUT 1.194 to 1.196 V), so the solution exists and the fault is one
of convergence. At 25 C and above every point converged.

- The cells' hints were set for 10 uA. At 10 mA the solution differs most in G7 (0.73 to 0.89 V
  against the 0.57 V hint), SENSE (0.54 to 0.73 V against 0.41 V), both DRAIN nodes (1.29 to
  1.32 V against 1.15 V) and TAIL (0.20 to 0.38 V against 0.35 V). IBIAS lies between 0.41 V
  (ff, 85 C) and 0.63 V (ss, -20 C).
- Hints at the exact 10 mA solution of ss_cold_2v0 on every node led direct Newton iteration
  there. Taking one hint away at a time left G7, IBIAS, TAIL, SENSE and the ABL's DRAIN as the
  ones that it needed.
- The same values written as cell hints did not cure that corner. Thirteen other hint sets were
  tried (10 mA values, middle values, VG and the OTA's PMOS nodes added, hints taken away). The
  five of them that ran at 12 corners on both the schematic cells and the extracted core left 13
  to 17 of the 72 points failing, against 14 with today's hints. No set fixed the 10 mA points at
  -20 C, and some lost the 1 mA point at ff_cold_2v0 as well.

The cells' hints are therefore unchanged and the row op_fallbacks is not met without rshunt.
The search is written down so that nobody repeats it. A hint tuned to one corner did not carry
to the next, so such a hint would be a design finding of its own and not a fix.

ngspice also reported some of these points as solved with no note in the log. After ``reset``,
an operating point at 1 mA (ff_cold_2v0, no hints) and at 600, 300 and 200 Ohm (ss_cold_2v0)
came back at 0.14 to 0.15 V with no gmin, source stepping or transient note. At that point 18 mA
flowed in the output capacitor, which a DC solution cannot carry, so the point came from the
transient. The op bench prints the capacitor's current at each load, and its post counts any
point with more than 0.1 uA there (tests/test_op_post.py).

Fresh operating point, second attempt
-------------------------------------

We looked for the reason why Newton iteration, gmin stepping and source stepping all fail at the
op bench's cold points, and tried five more sets of cell hints. The row op_fallbacks is still
not met and the cells' hints are unchanged. The fault is numerical: the circuit has one
regulated solution, reached without a fold from zero supply, but the solver's basin around it
is narrower than any load-independent hint can be.

All figures below come from the op bench's deck with the configuration's options taken out of
the header, on the extracted core at tt, slow_cold and fast_hot and on the schematic cells at
the seven crossings (ss_cold_1v5, ss_cold_1v5_bcs, ss_cold_2v0, ff_hot_1v5, ss_bcs, ff_wcs,
ff_cold_2v0). The op bench then stopped on the crossings configuration, because the deck
included none of the cells that the schematic netlist defines, so there the deck was put
together by hand in the same way. The bench has since been mended. The diagnostic decks were run by hand and are not part of
the project.

No fold and no second state
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- We traced the path that source stepping follows: VIN swept from 0 to the corner's supply in
  5 mV steps, with VREF and the 100 nA bias scaled with it, into each of the three loads. All
  30 sweeps (10 corners, 3 loads) ran through, VOUT rose monotonically and ended at 1.193 to
  1.199 V, and no point carried current in the output capacitor.
- A sweep of VIN alone from 0 to 1.5 V at slow_cold into 120 Ohm did the same (1.1942 V at the
  end).
- The transient fallback ends at 0.14 V because the 1 uF is still charging at the limit's 16 to
  17 mA after 10 us, not because of a second state.

Why source stepping fails
~~~~~~~~~~~~~~~~~~~~~~~~~

- A fresh operating point at 3 % of the supplies (VIN 0.05 V, slow_cold, 120 Ohm) fails Newton,
  both gmin steppings and source stepping. With rshunt=1e15 it converges by gmin stepping.
- A 1e15 Ohm resistor from each of the 198 circuit nodes to ground does not help, so the nodes
  that float near zero supply are the internal nodes of the kit's PSP and r3_cmc models, which
  only rshunt reaches. No cell hint or cell change can reach them.
- With rshunt=1e15 alone the 10 mA point at slow_cold converges by source stepping (3.5 s CPU).
  With the configuration's full options (gear, reltol=1e-4, rshunt) that single point fell
  back again.

Why direct Newton and gmin stepping fail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's PSP 103 and r3_cmc Verilog-A sources contain no ``$limit``, so ngspice does not limit
Newton's steps on these devices as it does for its built-in MOS models. We measured how close a
start must be at slow_cold and 10 mA:

- Every circuit node hinted at the exact solution: direct Newton, 0.6 s CPU against 5 s with
  the fallback.
- Random offsets on every node of 2, 10 and 50 mV: direct, 2 of 2 each. Of 100 mV: 1 of 3.
  Of 200 and 400 mV: 0 of 3, all fell back to the transient.
- One node group offset by 0.2 V, the rest exact: 14 of 52 cases fell back. All 14 move the
  start towards driving the pass device harder (FB, the taps, the tree nodes, VOUT_CORE, SENSE
  and both DRAIN nodes low, or TAIL, CASC, FILTER, D4, D5, VA1 and VA2 high).
- At tt and 10 uA, exact values on the hinted core nodes, FB, VOUT and VOUT_CORE (13 nodes)
  converge directly. Putting back FB at its 0.900 V hint (the solution is 0.8987 V) or TAIL at
  0.35 V (0.368 V) loses direct Newton and needs dynamic gmin stepping. We read this as the
  loop's gain turning a millivolt at FB into a large first step; the iterations were not
  traced.

The loop nodes hardly move with load or corner (VOUT 1.193 to 1.199 V, FB 0.895 to 0.899 V),
but the bias nodes do, over the 30 points:

========  ===============
Node      Solution (V)
========  ===============
VG        0.466 to 1.721
TAIL      0.197 to 0.481
IBIAS     0.415 to 0.625
G7        0.461 to 0.891
SENSE     0.293 to 0.726
CASC      0.173 to 0.710
DRAIN     1.112 to 1.245
========  ===============

A fixed hint is therefore 0.1 to 0.6 V off on some of them at some point, far outside the
basin measured above. Exact hints by node group at single points (loop nodes only, loop nodes
with IBIAS, VG or TAIL, bias nodes with FB, VOUT or VG) gave direct, gmin, source or transient
results with no pattern that held from one point to the next.

Hint sets tried
~~~~~~~~~~~~~~~

Each set was run at all 30 points, with today's hints as the reference.

=====================================================================  =========
Cell hints                                                             Fallbacks
=====================================================================  =========
Today's hints                                                          7
Bias hints on the safe side: TAIL 0.2, SENSE and FILTER 0.7, CASC      6
0.2, both DRAINs 1.25 V, the others as today
TAIL 0.25 V as the only core hint, with VOUT and the divider's hints   3
TAIL 0.35 V as the only core hint                                      7
TAIL 0.20 V as the only core hint                                      4
TAIL 0.25 V as the only core hint, without the VOUT hint               5
=====================================================================  =========

Today's fallbacks are at slow_cold (1 mA, 10 mA), ss_cold_1v5 (10 mA), ss_cold_1v5_bcs (1 mA),
ss_cold_2v0 (10 mA) and ff_cold_2v0 (1 mA, 10 mA). The best set (TAIL alone at 0.25 V) still
fails at 10 mA at slow_cold, ss_cold_1v5 and ss_cold_2v0. It converges directly at all three
loads at fast_hot, which no other set did, so that is a finding for one corner only and not a
fix. As in the first attempt, a hint that helps one corner moves the failure to another, so
no hint was changed.

Cost in the stability bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stab bench at tt (configuration options, so with rshunt) repeats the operating point for
each of its three analyses. At 10 uA each needs dynamic gmin stepping and the run takes 4.8 s
of CPU. At 10 mA both gmin steppings fail and source stepping finishes each one, for 16.0 s of
CPU. The margins are pm_deg 79.19 and 69.76 and gm_db 27.29 and 12.13 at 10 uA and 10 mA.
Nothing in the cells changed, so there is no figure after.

What is left
~~~~~~~~~~~~

A cell hint cannot cure this, and the circuit shows no fold or second state that a device
change would remove. What converges at these points is a start within about 50 mV of the
solution on every node, or rshunt for source stepping. Both belong to the simulator setup
and not to the cells. The row op_fallbacks stays open with this record.

The limit's onset and the ilim sweep
------------------------------------

The review read the onset as the load where the output lies 0.5 mV below its 10 mA value. With
XMR raised past any reach of the sweep (300 units and K = 4, no limit below 42 mA), that point
still came at 12.4 mA at slow_cold and near 15 mA at tt: the loop's own load regulation, about
0.2 mV/mA at ss, 1.5 V, -20 C and 0.1 mV/mA at tt. The first point of the sweep also lay 0.2 mV
above the curve of the points after it at tt (ngspice's reltol of 1e-4 at 1.2 V; with 1e-6 it
fell on the curve). The onset is therefore read against the output's own load line, fitted from
10 to 11 mA, and the sweep starts two steps below 10 mA so that the 10 mA point comes from its
neighbour. The plain 0.5 mV drop is printed beside it as ilim_drop_ma.

Nearly all of the ilim bench's time went to fresh operating points, not to the 320 points of its
sweep (about 3 ms each): the first point after failed gmin stepping, the short's own point, and
one where the output left regulation. There an ideal sink has no solution until it gives way near
0.4 V, so continuation failed and ngspice started again, at slow_cold and with the new threshold
at tt through its 2 ms transient. Steps of 4.7 % instead of 1.2 % made the run slower. The sink
now turns into a conductance below 1.1 V, which follows the limited output down, fold-back and
all, and a conductance on VOUT closes the short at the end of the same sweep; the first point
goes to source stepping at once. On the same netlists a run took 1.6 to 3.0 s against 11.7 to
13.4 s at tt and 7.4 to 7.5 s against 30 to 35 s at slow_cold, where the first point still needs
the transient fallback, with the same fall and short currents to within the sweep's interpolation.

The limit's threshold at XMB's length
-------------------------------------

XMR drawn as 155 units of XMB (4u/4u fingers, 15.5 uA) needed a new K as well, because the short
draws about I_R K / (K - 1). With K = 2 the short came near 37 mA and the start-up peak at
fast_hot reached 44.7 mA, over peak_iin_ma's 40 mA. With K = 2.5 the limit loop kept only
45.6 deg at tt and 35.6 deg at fast_hot on the drawn core (ilim_loop bench), because its gain
rises with K and LIM now carries XMR's drains across the whole block. K = 2.25 (nine XMK fingers
against four of XMD) gives 54.5 deg at fast_hot, a short of 30.2 to 30.8 mA and a start-up peak
of 36.3 mA (CI run, extracted core).

The 310 fingers at L = 4 um hold about 5,000 um2 of gate, and the core grew from 177 x 183 um
to 177 x 280 um (50,050 um2), past the 200 x 200 um that the plan expected. The old core and
the new block together need more than 40,000 um2 as drawn, and no tighter floorplan was tried,
so the area stays over the plan and the macro step must place the larger core.

Fresh operating point, third attempt
------------------------------------

We looked for the devices that make source stepping fail near zero supply. The cause is the trim
decoder's ten inverters in kaylo_divider, not the kit's resistors or capacitors and not the drawn
core. No change of the cells that keeps the design removes it, so the cells are unchanged and the
row op_fallbacks is still not met.

The diagnostic decks were built by hand from the op bench's run folders (plain header, no rshunt)
and are not part of the project. Each deck ran twice: once as the op bench runs it, and once with
gmin stepping turned off (``gminsteps=0``), so that source stepping alone had to find each point.
The runs behind them were, after ``make extract``::

    signoff sim signoff/kaylo.toml op --corner tt,slow_cold,fast_hot --samples 0 -j 2
    signoff sim benches/crossings.toml op --corner ss_cold_1v5,ss_cold_1v5_bcs,ss_cold_2v0,ff_cold_2v0 --samples 0 -j 2

They gave 0, 2 and 0 fallbacks at tt, slow_cold and fast_hot on the extracted core, and 1 at
each of the four crossings on the schematic cells.

Passives ruled out
~~~~~~~~~~~~~~~~~~

At slow_cold on the extracted core, each group of kit passives was replaced by plain resistors or
capacitors of the same value. The rhigh values were measured at slow_cold with 0.1 V across.

==============================================================  ===============  ==========
Deck at slow_cold                                               Source stepping  Op bench
                                                                alone, failed    fallbacks
==============================================================  ===============  ==========
Today's cells                                                   3 of 3           2 of 3
The divider's 63 rhigh as plain resistors                       3                1
RF and RG as plain resistors, the four dummy rhigh taken out    3                1
RF alone as a plain resistor                                    3                1
RG alone as a plain resistor                                    3                2
Both MIM capacitors as plain capacitors                         3                2
Every rhigh and MIM as a plain device                           3                0
The same, with 1e15 Ohm to ground on every net of every cell    3                not run
Today's cells without their hints                               3                1
Today's cells with rshunt=1e15                                  0                not run
==============================================================  ===============  ==========

The deck with every passive plain found its points by dynamic gmin stepping, while source
stepping still failed, so it does not show a cure.

The trim decoder
~~~~~~~~~~~~~~~~

With the kit's passives kept and the decoder replaced for code 16 (each conducting transmission
gate by 50 kOhm, the others left out, each inverter by a resistor to the rail that it drives),
source stepping found all three loads. Taking the decoder apart at slow_cold, with source
stepping alone:

- Transmission gates replaced, inverters kept: 3 of 3 failed.
- Inverters replaced by a resistor from the output to its rail, gates kept: none failed, with
  100 kOhm, 1 GOhm, 1 TOhm or 100 TOhm alike.
- One inverter kept, the others replaced: XIB0 (output high, 32 gates) or XIB1 (16 gates) alone
  failed. XIB3, XIB4, XIT0 or XIT4 alone passed.
- Inverters kept, with a resistor from each of the ten outputs to GND: none failed with 1e12,
  1e13 or 1e14 Ohm, and 3 of 3 failed with 1e15 Ohm.
- Inverters resized (PMOS 2/0.45 um, both 0.5/0.45 um, or NMOS 2/0.45 um): 3 of 3 failed each.
- PSP's gate current (``swigate=0``) or its noise node (``swign=0``) turned off in a copy of the
  kit's model cards: no change. Note that the copy is only read with the kit's model folder out
  of ngspice's sourcepath, which the kit's .spiceinit puts first.

So it is the conductance of TRIMB0 to TRIMB4 and TRIMT0 to TRIMT4 that matters, not the
inverters' strength. Near zero supply these nets reach their rails only through PSP devices in
subthreshold, and PSP 103 holds no fixed conductance there beyond its GMIN of 1e-15 S between the
internal drain and source. ngspice's own MOS models put gmin (1e-12 S) across their junctions
instead. These nets drive the gates that select FB's tap, so we read the failure as Newton steps
on them that move the loop's input. The iterations were not traced. The second attempt's 1e15 Ohm
resistor on every circuit node was too weak on these ten nets.

The same resistors on the ten outputs were then run as the op bench runs, at the three corners
and the four crossings. The figures are fallbacks of the three loads.

===============  =====  ========  ========  ========  ================
Corner           Today  1e14 Ohm  1e13 Ohm  1e12 Ohm  rhigh, 30 strips
===============  =====  ========  ========  ========  ================
tt               0      0         0         0         0
slow_cold        2      0         0         0         0
fast_hot         0      0         0         0         0
ss_cold_1v5      1      1         0         0         0
ss_cold_1v5_bcs  1      1         0         0         0
ss_cold_2v0      1      0         0         0         0
ff_cold_2v0      1      2         0         0         0
===============  =====  ========  ========  ========  ================

Why no product change
~~~~~~~~~~~~~~~~~~~~~

Near zero supply only a resistor conducts, so no MOS keeper or resizing can give these nets the
path that they need. A kit rhigh of RF's strips (0.5 x 102.15 um, 30 strips, 10.0 MOhm at tt,
13.9 MOhm at slow_cold and 6.5 MOhm at fast_hot) from each inverter output to GND gave no
fallback at the seven corners, as the last column shows. Five of the ten outputs are high at
every code, however, so the resistors draw 5 VIN / R. In the DC operating point at tt (1.8 V,
10 uA load) the input current less the load rose from 3.47 to 4.37 uA, against the iq row's
5 uA and a product target of 3.0 uA that the design already misses (signoff/pending, iq_target).
The ten resistors would also hold 300 strips, fifteen times RF. A larger resistor costs less
current and more area in proportion, and 1e12 Ohm cannot be drawn. Such a change weakens the
design, so it was not made.

The fault lies in the schematic divider, so the drawn core is not concerned. What converges at
every corner here is a conductance of about 1e-13 S or more from each decoder net to a defined
node at low supply. rshunt=1e15, which reaches the devices' internal nodes too, let source
stepping through at slow_cold, but the design review (E4) met a fallback with it at ff, 2.0 V,
-20 C. Either way the remedy belongs to the simulator setup and not to the cells.

A path that draws no current was tried as well: a kit rhigh of RF's size from each TRIMT net to
its own TRIM pin, which sits at the same level at every code. With it the op bench gave 0, 1 and
0 fallbacks at tt, slow_cold and fast_hot, and 0, 1, 2 and 1 at ss_cold_1v5, ss_cold_1v5_bcs,
ss_cold_2v0 and ff_cold_2v0 (0 at the other three crossings). The five TRIMB nets have no net at
their own level to lean on, so they still float near zero supply, and the change was not made.
