# KAYLO

KAYLO is a trimmed 1.2 V low-dropout regulator hard macro on IHP SG13G2 for the sensor-hub core
of a wearable patch. It runs from a 1.5 to 2.0 V battery rail, supplies 10 uA to 10 mA into a
1 uF off-chip capacitor (10 mOhm ESR), and draws under 5 uA of quiescent current. The error
amplifier is a current-reusing current-mode OTA (CRCM-OTA) whose tail is raised by an adaptive
bias loop that senses a 1:1000 copy of the load current. A 5-bit rhigh divider, trimmed once in
production at 1 mA and 27 C, sets the output. Every device is sg13_hv.

```
 VIN ──┬──────────────┬─────────────────────┬──────────────────────┐
       │              │               RG ┌──┴──┐ Mb (1 unit)      │ Mp (1000 units)
 VREF ─┤INP           │       VG ────────┴─────┴──────────────────┴──► VOUT ─┬─ 1 uF, 10 mOhm (off chip)
       │  kaylo_ota   ├─ OUT ─┤                                              │  10 uA to 10 mA
 FB  ──┤INN (CRCM)    │       └─► kaylo_abl: M9b (1 unit) ─► M8b ─┬─ RF,CF ─► M10S (1.6 units)
       │              │                                           └──────────► M10F (0.4 unit)
       │              ├─ TAIL ◄──────────────────────────── M10S + M10F drains
 IBIAS ┤100 nA in     │
       └──────────────┘
 TRIM[4:0] ─► 5-level transmission-gate tree ─► FB ◄── 32 taps of the rhigh string ◄── VOUT
                                                FB ◄── CFF (MIM) ◄───────────────────── VOUT
              └───────────────────── kaylo_divider ──────────────────────┘
```

## Results

Every figure below is a schematic figure: the transistors with estimated wire loads, since no
layout exists yet. Each comes from the named bench in the `signoff run signoff/kaylo.toml` of
the last .ci/run, at the corners of the specification (tt: 1.8 V, 27 C; slow_cold: ss, 1.5 V,
-20 C; fast_hot: ff, 2.0 V, 85 C).

| Row | Figure | Limit | Worst | Where | Run |
|---|---|---|---|---|---|
| function_tt | untrimmed output error, code 16, worst load | at most 36 mV | 5.63 mV | tt | reg |
| function | the same at every corner | at most 36 mV | 5.90 mV | fast_hot | reg |
| vout_trimmed | trimmed output error over 1.5 to 2.0 V, -20 to 85 C, 10 uA to 10 mA | at most 15 mV | 5.15 mV | slow_cold, seed 16 | trim, 40 seeds a corner |
| offset_sigma | OTA input offset sigma in the closed loop at 1 mA | at most 4 mV | 2.40 mV | tt | offset, 40 seeds a corner |
| phase_margin | phase margin, both loops closed | at least 45 deg | 64.7 deg | fast_hot, 10 mA, seed 6 | stab, 3 loads, 40 seeds a corner |
| undershoot | 10 uA to 10 mA step, 100 ns edges | at most 60 mV | 27.9 mV | slow_cold | step |
| psrr | supply rejection at 1 kHz, 10 uA | at least 40 dB | 62.4 dB | slow_cold | psrr |
| startup | settling after a 100 us supply ramp | at most 1000 us | 112.6 us | slow_cold | startup |
| iq | quiescent current at 10 uA load | at most 5 uA | 3.66 uA | tt | iq |
| model_match | model against transistors | at most 1.5 mV | not built | | |
| noise (stretch) | output noise, 10 Hz to 100 kHz, 1 mA | at most 60 uVrms | 39.5 uVrms | tt | noise |
| trim_yield (stretch) | model dies within 10 mV | at least 99 % | not built | | |

The project adds two rows of its own to the start-up bench: the output at the end of the run lies
within 10 mV of the regulated operating point (worst 6.7 uV), and that point within 36 mV of
1.200 V (worst 5.89 mV). The stability bench also prints the gain margin, which is 10.7 dB or
more at the nominal corners, and the adaptive loop's return ratio at the crossover, at most 0.32.
The planted fault (tests/faults/ota_output_mirror.patch) is caught by function_tt. The whole of
.ci/run took 440 s on 8 cores, and a sign-off run of the previous revision took 3,030 CPU
seconds.

Limits are the specification's. Rows judged on the extracted core wait for the layout, and the
model row waits for the Python model (see signoff/pending).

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

## Set-up

The kit is taken from `$PDK_ROOT/ihp-sg13g2`, and ngspice 45, Python 3 with numpy and pytest,
and `signoff` must be on the path. `signoff` is the project's sign-off command, which the project
needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make sim` | every bench of the regulator at the typical corner, printing its figures |
| `make test` | what CI runs: the divider netlist against its generator, pytest, then `signoff run` on every configuration in signoff/ |

`make reg CORNER=slow_cold` (or any bench name) runs one bench at one corner, `SAMPLES=40` adds
the fixed-seed mismatch runs, and `make netlist` regenerates cells/kaylo_divider.sp from
kaylo/divider.py. `make blocks` runs the block benches (ota_dc, ota_ac, buffer_dc, divider_dc),
which carry no row of the specification and stay out of the sign-off run.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell; kaylo_divider.sp is generated by kaylo/gen_divider.py |
| benches/ | ngspice decks, with Python post-processing where a figure needs it |
| kaylo/ | tap table, divider generator, production trim procedure, measurements |
| signoff/ | the locked limits, the sign-off configuration and the list of open items |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design failures |

## Benches

Wall time of one `signoff sim` run at tt on this machine, single-threaded ngspice.

| Bench | What it runs | Prints | Time |
|---|---|---|---|
| reg | dc sweep of the load from 10 uA to 10 mA at code 16 | vout_err_mv, the three outputs, load regulation | 4.0 s |
| trim | trim point at 1 mA, 27 C, 1.8 V; the production trim; the chosen code at 1.5 and 2.0 V, -20, 27 and 85 C, each over the three loads | vout_err_mv, trim_code | 15.9 s |
| offset | operating point at 1 mA | vos_mv, V(FB) - V(VREF) | 2.5 s |
| stab | double injection at VG, current injection at TAIL, at the load of `--at iload` | pm_deg, gm_db, t_abl, fc_khz | 6.4 s |
| step | 10 uA to 10 mA and back, 100 ns edges, 20 us after each edge | undershoot_mv, overshoot_mv | 6.8 s |
| psrr | AC on VIN at 10 uA | psrr_db, also at 100 Hz and 100 kHz | 3.3 s |
| iq | 100 us supply ramp into 120 kOhm, mean input current over the last 0.5 ms of 3 ms | iq_ua | 5.7 s |
| startup | 100 us supply ramp into 120 kOhm and into 120 Ohm, 2 ms each | settle_us, final_err_mv, op_err_mv | 8.4 s |
| noise | .noise at 1 mA, 10 Hz to 100 kHz | vn_uvrms | 5.0 s |

The benches share fixture.inc (reference through 10 kOhm, 100 nA bias referred to VIN with
200 MOhm, TRIM pins from VIN through 10 kOhm, 1 uF with 10 mOhm on VOUT) and load.inc, a load
set in decades above 10 uA that gives way below 0.4 V. Each operating point that fails Newton
iteration, gmin and source stepping falls back to a 2 ms transient, and a post script refuses
any run whose operating point came from a shorter transient or does not regulate.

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
