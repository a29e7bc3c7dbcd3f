# KAYLO

KAYLO is a trimmed 1.2 V low-dropout regulator hard macro on IHP SG13G2 for the sensor-hub core of
a wearable patch. It runs from a 1.5 to 2.0 V battery rail, supplies 10 uA to 10 mA into a 1 uF
off-chip capacitor (10 mOhm ESR), and draws under 5 uA of quiescent current. The error amplifier is
a current-reusing current-mode OTA (CRCM-OTA) whose tail is raised by an adaptive bias loop that
senses a 1:1000 copy of the load current. A 5-bit rhigh divider, trimmed once in production at 1 mA
and 27 C, sets the output. Every device is sg13_hv. The OTA, the adaptive loop, the current limit
and the buffer with the pass device are drawn as one core (kaylo_core, 177 x 280 um), and every
regulator bench simulates that core as extracted. A Python model of the output error and noise,
built from block runs at each corner, agrees with the transistors and gives the trim yield. The
datasheet for integrators is doc/datasheet.rst.

```
 VIN ──┬──────────────┬─────────────────────┬──────────────────────┐
       │              │               RG ┌──┴──┐ Mb (1 unit)      │ Mp (1000 units)
 VREF ─┤INP           │  VG ──────────────┴─────┴──────────────────┴──► VOUT ─┬─ 1 uF, 10 mOhm (off chip)
       │  kaylo_ota   ├─ OUT ═══ strap ═══ VG                                 │  10 uA to 10 mA
 FB  ──┤INN (CRCM)    │        VG ─► kaylo_abl: M9b (1 unit) ─► cascode at VOUT ─► SENSE: M8b ─┬─ RF,CF ─► M10S (1.7 units)
       │              │                                                                        └─────────► M10F (0.3 unit)
       │              ├─ TAIL ═══ strap ═══ ADAPT ◄──────────────── M10S + M10F drains
 IBIAS ┤100 nA in     │        VG ─► kaylo_ilim: own unit ─► cascode ─► threshold from IBIAS ─► pulls SENSE down above it
       └──────────────┘
       └────────────────── kaylo_core (drawn) ──────────────────────────────┘
 TRIM[4:0] ─► 5-level transmission-gate tree ─► FB ◄── 32 taps of the rhigh string ◄── VOUT
                                                FB ◄── CFF (MIM) ◄───────────────────── VOUT
              └───────────────────── kaylo_divider ──────────────────────┘
```

## Results

Limits are the specification's. Every figure comes from the named bench in the sign-off run of
the last .ci/run (`signoff run signoff/kaylo.toml` and `signoff run signoff/kaylo_core.toml`), at
the corners of the specification (tt: 1.8 V, 27 C; slow_cold: ss, 1.5 V, -20 C; fast_hot: ff,
2.0 V, 85 C). The netlist column says what was simulated. "Extracted core" is the drawn core as
extracted by Magic and reduced by layout/extracted.py, with the divider, its trim tree and the
top-level wires as schematic.

| Row | Figure | Limit | Worst | Margin | Where | Run | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | untrimmed output error, code 16, worst load | at most 36 mV | 5.73 mV | 30.3 mV | tt | reg | extracted core |
| function | the same at every corner | at most 36 mV | 6.14 mV | 29.9 mV | slow_cold | reg | extracted core |
| vout_trimmed | trimmed output error over 1.5 to 2.0 V, -20 to 85 C, 10 uA to 10 mA | at most 15 mV | 5.78 mV | 9.2 mV | slow_cold, sample 12 | trim, 40 samples a corner | extracted core |
| offset_sigma | OTA input offset sigma in the closed loop at 1 mA | at most 4 mV | 1.67 mV | 2.33 mV | tt | offset, 40 samples | extracted core |
| phase_margin | phase margin, both loops closed | at least 45 deg | 67.5 deg | 22.5 deg | fast_hot, 1 mA, sample 17 | stab, 3 loads, 40 samples a corner | extracted core |
| core_phase_margin | the same around the core alone | at least 45 deg | 69.1 deg | 24.1 deg | fast_hot, 10 mA | stab, 3 loads, no samples | extracted core |
| undershoot | 10 uA to 10 mA step, 100 ns edges | at most 60 mV | 40.4 mV | 19.6 mV | slow_cold, worst of the three corners (hot at 1.5 V is worse) | step | extracted core |
| psrr | supply rejection at 1 kHz, 10 uA | at least 40 dB | 61.1 dB | 21.1 dB | slow_cold | psrr | extracted core |
| startup | settling after a 100 us supply ramp | at most 1000 us | 134.8 us | 865 us | slow_cold | startup | extracted core |
| iq | quiescent current at 10 uA load | at most 5 uA | 3.64 uA | 1.36 uA | tt | iq | extracted core |
| model_match | model against transistors, same code, worst of 10 uA, 1 mA and 10 mA | at most 1.5 mV | 0.0027 mV | 1.497 mV | tt | model | model against extracted core |
| noise (stretch) | output noise, 10 Hz to 100 kHz, 1 mA, from .noise | at most 60 uVrms | 36.2 uVrms | 23.8 uVrms | fast_hot | noise | extracted core |
| trim_yield (stretch) | model dies of 1000 within 10 mV after trim | at least 99 % | 100 % | 1 % | every corner | model | model |

The project holds these rows of its own:

| Row | Figure | Bound | Worst | Where | Run | Netlist |
|---|---|---|---|---|---|---|
| gain_margin | gain margin, both loops closed | at least 10 dB | 11.64 dB | fast_hot, 10 mA, sample 35 | stab, 3 loads, 40 samples a corner | extracted core |
| startup_final | end of start-up from the regulated point | at most 10 mV | 0.000003 mV | tt | startup | extracted core |
| startup_regulated | regulated point of the start-up bench from 1.200 V | at most 36 mV | 5.84 mV | slow_cold | startup | extracted core |
| op_fallbacks (not met) | fresh operating points of an integrator's plain deck, ngspice's own options, at 10 uA, 1 mA and 10 mA, that fell back to a transient or did not regulate | at most 0 | 2 | slow_cold (0 at tt and fast_hot) | op | extracted core |
| abl_copy | XM9B's current over a thousandth of XMP's at 10 mA | at least 0.95 | 0.959 | slow_cold | copy | extracted core |
| ilim_ma | current limit, the worse of the 10 % fall and the current into VOUT at ground | 15 to 40 mA | 35.7 mA (lowest 24.9 mA) | slow_cold, sample 14 | ilim, 40 samples a corner | extracted core |
| ilim_onset_ma | load where the output first lies 0.5 mV below its own load line through the 10 mA point | at least 15 mA | 15.9 mA | tt, sample 7 | ilim, 40 samples a corner | extracted core |
| ilim_ripple_pct | peak to peak of the limited current over its mean, VOUT shorted through 0.1 Ohm | at most 5 % | 0.0114 % | slow_cold | short | extracted core |
| recover_us | release of the short to within 10 mV of regulation | at most 1000 us | 56.6 us | tt | short | extracted core |
| ilim_pm_deg | phase margin of the limit loop with VOUT shorted | at least 45 deg | 54.5 deg | fast_hot | ilim_loop | extracted core |
| peak_iin_ma | peak input current of the 100 us start-up ramp | at most 40 mA | 36.3 mA | fast_hot | startup | extracted core |
| iq_dropout | input current less the load at 10 uA, worst from 1.5 V down to 1.1 V | at most 25 uA | 19.4 uA | fast_hot | dropout | extracted core |
| iq_dropout_rise | at 10 mA, the rise of input current less the load over its 1.5 V value | at most 25 uA | 4.76 uA | slow_cold | dropout | extracted core |
| dropout (stretch) | VIN - VOUT at 10 mA where VOUT has fallen 1 % | at most 300 mV | 118.7 mV | fast_hot | dropout | extracted core |
| dropout_iq (stretch) | quiescent current at 1.3 V, 10 uA | at most 5 uA | 3.88 uA | fast_hot | dropout | extracted core |
| core_latchup | N+ areas with a part beyond 20 um of a substrate tie (LU.b) | 0 | 0 | | rules | drawn core |
| core_wide_space | spaces below the wide-metal rules | 0 | 0 | | rules | drawn core |
| core_mirror_offset | worst distance between the finger centroids of a ratioed mirror's diode and output (the OTA's four and the limit's XMD:XMK) | at most 0.5 um | 0 um | | centroids | drawn core |

signoff/kaylo.toml ends SIGNOFF OPEN, because op_fallbacks is unmet and stands in signoff/pending;
signoff/kaylo_core.toml ends SIGNOFF PASS. The core passes the kit's DRC deck and LVS (42 devices
and 10 ports match) in signoff/kaylo_core.toml. The start-up peak input current was 45 to 61 mA
before the current limit, and a shorted VOUT drew 144.5 mA at tt. With the limit the short bench
holds a mean of 30.2 to 30.8 mA (ilim_mean_ma), and the output recovers 55 to 57 us after the
short is released. In the first microseconds of the short, before the limit takes hold, the input
current peaks at 50.2 mA (slow_cold) to 124.6 mA (fast_hot) and stays above 40 mA for 3.6 to
6.7 us (iin_over_40ma_us, plot in the datasheet). No row bounds that peak. The plain 0.5 mV drop
below the 10 mA value (ilim_drop_ma) comes at 12.5 to 16.7 mA, set by the regulator's own load
regulation, lowest at slow_cold; it is printed and judged by no row. The dropout rose from 92 mV
to 111 to 119 mV with the cascode in the sense path. The dropout bench with 40 seeds a corner
(doc/records.rst) gives at most 21.7 uA at 10 uA load and a rise of 15.1 uA at 10 mA.

Four planted faults are judged by the sign-off runs: tests/faults/ota_output_mirror.patch (an
OTA output mirror on the wrong diode, in the schematic and the layout alike) by function_tt
(992 mV), tests/faults/sense_copy_on_vg.patch (the sense device drawn as a copy of Mb, drain on
VG) by LVS, tests/faults/divider_sense_before_wire.patch (the divider sensing VOUT on the core's
side of the 0.2 Ohm bus) by model_match (2.0 mV), and tests/faults/ilim_threshold_fingers.patch
(the limit's XMR with 16 units of XMB instead of 155, in the schematic and the layout alike) by
function_tt (790.9 mV: the limit holds the load near 6 mA, below the 10 mA point). A fifth planted
patch, the divider's taps numbered from the bottom of the string, is applied by
tests/test_divider_fault.py, where the model's yield falls below 50 %. It has no fault entry,
because trim_yield is a stretch row and a fault check judges no stretch row.

Some operating points still come from ngspice's 2 ms transient fallback (the notes of the
sign-off run name the benches), which the posts accept only once the output regulates. The CPU
time of the CI run is in doc/records.rst.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | 1.5 to 2.0 V battery rail |
| GND | supply | ground |
| VOUT | output | 1.200 V, 10 uA to 10 mA, 1 uF off chip |
| VREF | input | 0.9 V reference, gate input |
| IBIAS | input | 100 nA sunk into an NMOS diode, compliance up to VIN - 0.3 V |
| TRIM0 to TRIM4 | input | trim code, static CMOS levels from VIN; TRIM0 is the LSB, code 16 is nominal |

One trim LSB moves the output by 0.2 % (2.4 mV). Code 0 gives -3.2 % and code 31 gives +3.0 %.
KAYLO has no logic: the TRIM pins are static levels into a tree of transmission gates, with no
clock, register or reset. It therefore has no logic bench, reset test, OpenROAD flow or logic
fault.

## Model

kaylo/model.py gives the output at a code, supply, temperature and load as

    VOUT(code) = (VREF + Vos - Vid + S (VIN - VIN0)) / ratio(code)
    Vid = 2 n Vt atanh(I(VG) / (11.2 It)),  I(VG) = I(Mb) + I(RG),  It = If + I(ADAPT)

where Vos is the OTA's offset at the loop's own VG and TAIL, n the slope that the OTA's own
transfer gives at that load, S the line term from the DC loop gain about the block runs' supply
VIN0, and ratio(code) the divider's simulated tap ratio. Vid is subtracted because FB sits below
VREF while the OTA sinks I(VG). The output noise is the OTA's and the divider's .noise densities
through the closed loop, with the adaptive loop's return, from 10 Hz to 100 kHz.

The model bench (benches/model_bench.py) takes every parameter from block runs at the corner,
through the sign-off's header: the buffer with the adaptive loop servoed to the regulated VOUT at
each load, the OTA at that VG and TAIL, the divider at all 32 codes, their AC and .noise runs,
and 30 seeded mismatch runs of the OTA and the divider at 27 C for the spread. It then runs the
regulator on the extracted core at the same code and prints match_mv, the worst difference over
10 uA, 1 mA and 10 mA. It also trims 1000 model dies (seed 1), drawn from that spread, through
the production procedure by a tester file, judges each over 1.5, 1.8 and 2.0 V, -20, 27 and
85 C and the three loads, and prints yield_pct and the worst die. The records too long for CI
(the whole grid of supply, temperature, load and code, 10,000 dies and the noise spectrum) are
make targets, with their results in doc/records.rst.

## Drawn core

![kaylo_core, drawn](doc/plots/kaylo_core_layout.png)

The plot is made by layout/plot.py from the GDS that layout/kaylo_core.py writes (drawn layout,
no simulation). The core is 177.0 x 280.2 um and holds every device of kaylo_ota, kaylo_abl,
kaylo_ilim and kaylo_buffer:

- Mp is 18 rows of three 18-unit segments and a centre row, with dummy fingers at the row ends
  and a dummy row above and below. The centre row holds the other 28 units of Mp around one
  42-finger diffusion strip.
- In that strip Mb sits in the middle between XMS and XM9B, and each of these two shares its
  drain stripe with its own ten-finger cascode (XMC). The replica XMD shares a VOUT stripe with
  an Mp finger. Mp fingers close the strip at both ends, and four off units (gate at VIN) take
  the other nets back to VIN. LVS sees the off units, so they are devices of their cells.
- The rows of the array lie in a VIN n-well ring inside a GND p+ ring, with p+ tap strips in the
  well gaps between rows.
- The input pair is two common-centroid rows inside a p+ ring. The 26 PMOS mirror units are two
  rows of single fingers in which each ratioed mirror (M4a:M4b, M5a:M5b, M4c:M6a, M5c:M6b) has
  its diode and its output on one centroid. M7a and M7b are interdigitated, and so are XMT and
  the OTA's XMB over two bias rows, the first of which also holds XMN.
- XMR of the limit is 155 units of the OTA's XMB (310 fingers of 4u/4u) in one block with the
  bias rows, across the core above the pass array and the resistors: XMT, XMB and XMN in the
  middle two rows among 32 XMR fingers, and 28 XMR fingers in each other row, with substrate
  taps every six fingers. The centroids bench puts XMR's centroid 2.7 um from XMB's. XMK's nine
  fingers and XMD's four share one centroid (0.000 um, held by core_mirror_offset) beside XNB,
  and XPB sits between the two XPA in a PMOS row.
- RF and RG are rhigh serpentines with dummy strips above the rows, and CF lies over the OTA.
- VIN and VOUT run on TopMetal2 bars over the array, and a substrate tie ring closes the core.

| Port | Net |
|---|---|
| INP, INN | OTA inputs (VREF and FB) |
| OUT | OTA output, strapped to VG in the top cell |
| VG | gate of Mb, Mp, M9b and XMS |
| TAIL | OTA tail, strapped to ADAPT in the top cell |
| ADAPT | drains of M10S and M10F |
| VOUT, IBIAS, VIN, GND | as the pins |

OUT and VG, and TAIL and ADAPT, stay apart in the core so that the stab bench can open both loops
outside it. Magic extracts the core as 1,822 MOS fingers (236 of them shorted dummies) and 192
capacitors. layout/extracted.py merges the parallel fingers into 44 devices, keeps every capacitor
and restates the cells' operating-point hints. layout/rules.py measures LU.b and the wide-metal
spacing rules on the GDS as well as the kit's deck. layout/centroids.py extracts every finger of
the GDS, names it by matching the schematic and prints the distance between the finger centroids of
each mirror's diode and output. As drawn, the worst N+ area lies 14.4 um from a substrate tie and
every mirror's distance is 0.000 um.

## Set-up

The kit is taken from `$PDK_ROOT/ihp-sg13g2`, and ngspice 45, Python 3 with numpy, pytest and the
klayout module, and `signoff` (with the Magic, Netgen and KLayout that it runs) must be on the
path. `signoff` is the project's sign-off command, which the project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the core if needed, then every bench of the regulator at the typical corner, printing its figures |
| `make test` | what CI runs: the divider netlist against its generator, the core drawn and extracted, pytest, then `signoff run` on every configuration in signoff/; the last .ci/run, on a clean clone, took 905 s of wall time on 8 cores (6,318 CPU seconds of user time) |

The model bench runs on its own with `signoff sim signoff/kaylo.toml model --corner tt`, and
`make model-grid`, `make model-yield` and
`make model-noise` (with `CORNER=`) make the model records from that run, and
`make plots RUN=folder` draws the datasheet's curves and its table of characteristics from one
sign-off run's folder (it needs matplotlib, which CI does not install).
`make ilim-bias` runs the ilim bench (40 seeds) and the iq bench at tt with IBIAS at 80 and 120 nA
(`IBIAS_VALUES=` for others) and prints the limit's onset, its short current and Iq; the results
are in doc/records.rst.

`make reg CORNER=slow_cold` (or any bench name) runs one bench at one corner, `SAMPLES=40` adds
the fixed-seed mismatch runs, `make extract` draws the core into build/layout/ and reduces its
extraction, and `make netlist` regenerates cells/kaylo_divider.sp from kaylo/divider.py.
`make blocks` runs the block benches (ota_dc, ota_ac, buffer_dc, divider_dc, headroom) on the
schematic cells, and `make crossings` runs the crossing runs recorded in doc/crossings.rst. Both
stay out of the sign-off run.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell; kaylo_divider.sp is generated by kaylo/gen_divider.py |
| layout/ | the core's klayout.db script, the extraction reduction, the rule measurements, the layout plot |
| benches/ | ngspice decks, with Python post-processing where a figure needs it |
| kaylo/ | tap table, divider generator, production trim procedure, measurements, the error and noise model, the model's trim yield and records |
| signoff/ | the locked limits, the two sign-off configurations and the list of open items |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its characteristics, model records, design review, design failures, crossing runs; plots and their generator in doc/plots/ |

## Benches

The seconds of each bench in the last CI run are in doc/records.rst.

| Bench | What it runs | Prints |
|---|---|---|
| reg | dc sweep of the load from 10 uA to 10 mA at code 16 | vout_err_mv, the three outputs, load regulation |
| op | an integrator's plain deck: three fresh operating points into 120 kOhm, 1.2 kOhm and 120 Ohm, run by benches/op_bench.py with the configuration's simulator options taken out | op_fallbacks, the output and the output capacitor's current at each load |
| copy | the regulator at 10 mA, XM9B and XMP found in the netlist by their nets | abl_copy (XM9B's current over a thousandth of XMP's), abl_drain_mv |
| trim | trim point at 1 mA, 27 C, 1.8 V; the production trim; the chosen code over 1.5 and 2.0 V, -20, 27 and 85 C and the three loads, along one path a temperature | vout_err_mv, trim_code |
| offset | operating point at 1 mA | vos_mv, V(FB) - V(VREF) |
| stab | kaylo_core opened between OUT and VG (double injection) and between ADAPT and TAIL (current injection), at the load of `--at iload` | pm_deg, gm_db, t_abl, fc_khz |
| step | 10 uA to 10 mA and back, 100 ns edges, 60 us at 10 mA | undershoot_mv, overshoot_mv from the level before the step, recovery to 1 mV after each edge |
| psrr | AC on VIN at 10 uA | psrr_db, also at 100 Hz and 100 kHz |
| iq | 100 us supply ramp into 120 kOhm, mean input current over the last 0.5 ms of 3 ms | iq_ua |
| startup | 100 us supply ramp into 120 kOhm and into 120 Ohm, 2 ms each | settle_us, final_err_mv, op_err_mv, peak_iin_ma |
| noise | .noise at 1 mA, 10 Hz to 100 kHz | vn_uvrms |
| dropout | VIN from 1.5 V down to 1.1 V at 10 uA and 10 mA | dropout_mv, iq_1v3_ua, iq_dropout_ua, iq_dropout_rise_ua |
| ilim | one dc sweep of the load from 10 mA to 50 mA (a current sink above 1.1 V, a conductance below), then a conductance on VOUT closed to 1 mOhm | ilim_onset_ma (0.5 mV below the output's own load line), ilim_drop_ma, and ilim_ma, the worse of ilim_fall_ma (output 10 % below its 10 mA value) and ilim_short_ma |
| short | 0.1 Ohm bench switch on VOUT at 10 mA for 200 us, then released, 1.05 ms after | ilim_ripple_pct, recover_us, ilim_mean_ma, peak_iin_ma, iin_over_40ma_us |
| ilim_loop | kaylo_core with VOUT shorted through 0.1 Ohm, opened between ADAPT and TAIL (double injection) | ilim_pm_deg, ilim_fc_khz, ilim_dc_gain_db |
| model | block runs at three temperatures, 30 mismatch runs, the regulator at three loads and its .noise, 1000 model dies through the trim | match_mv, yield_pct, noise_model_uvrms, noise_tran_uvrms |
| rules (core) | LU.b and wide-metal spacing on the GDS | lub_violations, wide_space_violations |
| centroids (core) | finger centroids of every device on the GDS, its nets named by matching the schematic | mirror_offset_um |

The benches share fixture.inc (reference through 10 kOhm, 100 nA bias referred to VIN with
200 MOhm, TRIM pins from VIN through 10 kOhm, 1 uF with 10 mOhm on VOUT), load.inc (a load set in
decades above 10 uA that gives way below 0.4 V) and ramp.inc (a supply ramp with a corner every
1 us, which bounds the time step). Each operating point that fails Newton iteration, gmin and
source stepping falls back to a 2 ms transient, and a post script refuses any run whose operating
point came from a shorter transient or does not regulate. Every run but the op bench puts
1e15 Ohm from each node to ground (ngspice's rshunt, 2 fA at 2 V), without which that fallback
stalled at -20 C and at 10 mA for some draws, and without which a fresh operating point at
slow_cold and 10 mA is not found (doc/records.rst). The trim bench solves its trim point a second time from the node voltages
of the first and starts every sweep from the same hints.

## Production trim

`python3 -m kaylo.trim TESTER.csv -o CODES.csv` reads a tester file with the columns
`die,vin_v,temp_c,load_a,code,vout_v`, each row taken at 1.8 V, 27 C and 1 mA, and writes the code
of each die. It aims the 1 mA output at 1.200 V less the typical load-window offset, so that the
whole 10 uA to 10 mA window is centred. A die whose best code leaves more than half of its own
step (0.2 % of its reading) is rejected with its reason, and so is a die that reads within 50 mV
of 0 V or of its VIN (output or pass device shorted); the rest of the lot is trimmed. A file that
no lot can give is refused with a non-zero exit and no output file, old or new: a garbled or
cut-short file (the last line must end in a newline), a reading more than 50 mV below 0 V or above
VIN (a column in mV, for example), a point other than 1.8 V, 27 C and 1 mA, or an output path
equal to the input. The file is read as UTF-8, with or without a byte-order mark.

## Open items

signoff/pending lists what is not built or not met, and .ci/run prints it. The model still
answers only on its sampled grid, and the benches still need the repairs of the design review
(D9 to D14 of doc/design_review.rst). Only the core is drawn. The divider, the trim tree, CFF,
the straps and the macro's pins are not, and the quiescent current is above the product's
3.0 uA target. The specification's later capless variant is not started. An integrator's plain
deck with ngspice's own options finds no operating point at 1 mA and 10 mA at slow_cold (row
op_fallbacks, design review E4), after three recorded attempts that traced it to the trim
inverters' outputs near zero supply.
