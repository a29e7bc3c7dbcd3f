KAYLO datasheet
===============

KAYLO is a trimmed 1.2 V low-dropout regulator hard macro on IHP SG13G2. It runs from a 1.5 to
2.0 V battery rail and supplies 10 uA to 10 mA into a 1 uF off-chip capacitor. Its quiescent
current at light load stays under 5 uA, because the error amplifier's tail follows the load
through an adaptive bias loop instead of being sized for full load.

Every figure in this note comes from simulation with ngspice on the PDK's sg13_hv models. The
regulator benches run the drawn core as extracted (capacitance only), with the divider, its
trim tree and the top-level wires as schematic. Model figures are marked as such. Nothing here
has been measured on silicon.

Description
-----------

The error amplifier is a current-reusing current-mode OTA (CRCM-OTA) with an NMOS input pair. A
current-mirror buffer drives the PMOS pass device Mp (1000 units). A 1:1000 copy of the pass
current feeds the adaptive bias loop, which raises the OTA's tail with the load and is low-pass
filtered by RF and CF. The current drawn beyond the load therefore grows with the load, from a
few microamperes at 10 uA to tens of microamperes at 10 mA (rows "input less load current"
below). A 32-tap rhigh divider with a transmission-gate tree sets the output. A
feed-forward capacitor from VOUT to FB keeps the switch resistance from adding a pole at FB.

.. code-block:: text

     VIN ──┬──────────────┬─────────────────────┬──────────────────────┐
           │              │               RG ┌──┴──┐ Mb (1 unit)      │ Mp (1000 units)
     VREF ─┤INP           │  VG ──────────────┴─────┴──────────────────┴──► VOUT ─┬─ 1 uF, 10 mOhm (off chip)
           │  kaylo_ota   ├─ OUT ═══ strap ═══ VG                                 │  10 uA to 10 mA
     FB  ──┤INN (CRCM)    │        VG ─► kaylo_abl: M9b (1 unit) ─► M8b ─┬─ RF,CF ─► M10S (1.7 units)
           │              │                                              └─────────► M10F (0.3 unit)
           │              ├─ TAIL ═══ strap ═══ ADAPT ◄──────────────── M10S + M10F drains
     IBIAS ┤100 nA in     │
           └──────────────┘
           └────────────────── kaylo_core (drawn) ──────────────────────────────┘
     TRIM[4:0] ─► 5-level transmission-gate tree ─► FB ◄── 32 taps of the rhigh string ◄── VOUT
                                                    FB ◄── CFF (MIM) ◄───────────────────── VOUT
                  └───────────────────── kaylo_divider ──────────────────────┘

KAYLO has no logic. The TRIM pins are static levels into a tree of transmission gates, and there
is no clock, register or reset.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - VIN
     - supply
     - battery rail, 1.5 to 2.0 V
   * - GND
     - supply
     - ground
   * - VOUT
     - output
     - 1.200 V after trim, 10 uA to 10 mA, 1 uF off chip
   * - VREF
     - input
     - 0.9 V reference into a MOS gate
   * - IBIAS
     - input
     - 100 nA sunk into an NMOS diode, compliance up to VIN - 0.3 V
   * - TRIM0 to TRIM4
     - input
     - trim code as static CMOS levels from VIN, TRIM0 is the LSB

Operating conditions
--------------------

The characteristics below were simulated at the corners in the last column, which pair a low
supply with cold and a high supply with heat. Other pairings within these ranges can be worse.
The load-step undershoot, for example, is larger hot at 1.5 V than at slow_cold. The benches
drive the inputs through the source impedances given here, and nothing else was simulated.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Condition
     - Range
     - Simulated as
   * - Supply VIN
     - 1.5 to 2.0 V
     - 1.8 V (tt), 1.5 V (slow_cold), 2.0 V (fast_hot), and swept in the trim bench
   * - Temperature
     - -20 to 85 C
     - 27 C (tt), -20 C (slow_cold), 85 C (fast_hot), and swept in the trim bench
   * - Process
     - tt, ss, ff
     - ss with worst-case passives at slow_cold, ff with best-case passives at fast_hot
   * - Load current
     - 10 uA to 10 mA
     - a current sink, or 120 kOhm and 120 Ohm in the start-up bench
   * - Output capacitor
     - 1 uF, 10 mOhm ESR
     - this value only
   * - VREF
     - 0.9 V
     - through 10 kOhm
   * - IBIAS
     - 100 nA
     - a current source referred to VIN with 200 MOhm in parallel; 70 nA and more keep the
       limit's onset above 10 mA (Known limits)
   * - TRIM pins
     - 0 V or VIN
     - from VIN through 10 kOhm

Electrical characteristics
--------------------------

The table is generated from the spec/values.csv of one sign-off run by doc/plots/make_plots.py,
which also draws the curves below from the same run (``make plots RUN=folder``). Limits are the
specification's. The rows model_match and trim_yield come from the model bench (see Model below).

.. include:: characteristics.rst

Mismatch runs use 40 fixed seeds a corner, so Min and Max are the
extremes of those draws and not a statistical bound.

Trim
----

The output is set once in production at 1.8 V, 27 C and a 1 mA load. One code step moves the
output by 0.2 % (2.4 mV), and code 16 is nominal, so code 0 gives -3.2 % and code 31 gives
+3.0 %. The tester reads VOUT at code 16 and hands the readings of a lot to the trim procedure::

    python3 -m kaylo.trim TESTER.csv -o CODES.csv

The procedure scales each reading through the divider's ratio table to every code and picks the
code nearest the target. The target is 1.200 V less the typical load-window offset (0.1 mV), so
that the whole 10 uA to 10 mA window is centred on 1.200 V rather than the 1 mA point alone.

The tester file is UTF-8 CSV, with or without a byte-order mark, and its last line must end in a
newline.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Column
     - Unit
     - Content
   * - die
     - text
     - die name, unique in the file
   * - vin_v
     - V
     - supply at the reading, 1.8 V within 10 mV
   * - temp_c
     - C
     - temperature at the reading, 27 C within 0.5 C
   * - load_a
     - A
     - load at the reading, 1 mA within 1 %
   * - code
     - integer
     - trim code applied during the reading, 0 to 31
   * - vout_v
     - V
     - measured output

The code file has one row a die:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Content
   * - die
     - die name from the tester file
   * - code
     - chosen code, empty for a rejected die
   * - vout_predicted_v
     - output predicted at the chosen code, in V
   * - status
     - trimmed or rejected
   * - reason
     - why a die was rejected, empty otherwise

A die is rejected, and the rest of the lot is trimmed, when:

- its best code leaves more than half of its own step (0.2 % of its reading) from the target,
  which means it lies outside the trim span;
- it reads within 50 mV of 0 V (output shorted) or of its VIN (pass device shorted).

The whole file is refused with exit status 2, and no code file is left behind, old or new, when
it holds something that no lot can give:

- a wrong or missing header, a wrong number of fields, an empty or repeated die name;
- a value that is not a finite number, or a code outside 0 to 31;
- a point other than 1.8 V, 27 C and 1 mA within the tolerances above;
- a reading more than 50 mV below 0 V or above VIN (for example a column in mV);
- a file that is empty, cut short, not UTF-8 (UTF-16 or Latin-1), or that names the code file
  as its own output.

A refusal is meant to stop the line, because a wrong unit or test point would otherwise trim a
whole lot to wrong codes.

The trim bench runs this procedure on each of the 40 mismatch seeds at every corner and then
sweeps the trimmed die over 1.5 and 2.0 V, -20, 27 and 85 C and the three loads.

.. figure:: plots/trim.png

   Output before and after trim. Left, the 1 mA output at the trim point at code 16 and at the
   chosen code. Right, the worst trimmed error of each seed over the whole operating window.

Model
-----

A Python model (kaylo/model.py) predicts the output from block runs of the OTA, the buffer with
the adaptive loop and the divider at each corner::

    VOUT(code) = (VREF + Vos - Vid + S (VIN - VIN0)) / ratio(code)
    Vid = 2 n Vt atanh(I(VG) / (11.2 It)),  I(VG) = I(Mb) + I(RG),  It = If + I(ADAPT)

Vos is the OTA's offset at the loop's own VG and TAIL, S the line term from the DC loop gain and
ratio(code) the divider's simulated tap ratio. The model bench compares it with the regulator
at the same code and load, and trims 1000 model dies drawn from the block mismatch spread through
the production procedure. The longer records (the whole grid of supply, temperature, load and
code, 10,000 dies, the noise spectrum) are in doc/records.rst.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure (model bench, signoff run)
     - tt
     - slow_cold
     - fast_hot
   * - Worst difference from the transistors over 10 uA, 1 mA and 10 mA
     - 0.0006 mV
     - 0.0036 mV
     - 0.0001 mV
   * - Trim yield within 10 mV, 1000 dies
     - 100 %
     - 100 %
     - 100 %
   * - Output noise, 10 Hz to 100 kHz at 1 mA, model / transistors
     - 35.2 / 35.9 uVrms
     - 34.1 / 34.8 uVrms
     - 35.5 / 36.3 uVrms

The transistor side is the extracted core. Both noise figures are estimates from .noise.

Layout
------

.. figure:: plots/kaylo_core_layout.png

   kaylo_core as drawn, 177.0 x 280.2 um (layout/plot.py, from the GDS that layout/kaylo_core.py
   writes).

The core holds the OTA, the adaptive bias loop, the current limit, the buffer and the pass
device. Mp is an array of nineteen rows with dummy fingers. The two 1:1000 copies, the buffer
mirror and their cascodes are fingers of one diffusion strip at the centre of the array. A VIN
n-well ring and a GND ring surround the array, a GND ring surrounds the input pair, and a
substrate tie ring closes the core. VIN and VOUT run on TopMetal2 bars. Above the array and the
resistors, one block of 4u/4u fingers spans the core: the OTA's bias rows (XMB, XMT, XMN) in
its middle and the limit's threshold device XMR, 310 fingers of XMB's size, in the rows around
them. The divider and its trim tree are not drawn yet and are simulated as schematic.

Typical curves
--------------

Each plot names the bench, corners, seeds and sign-off run that made it.

.. figure:: plots/load.png

   Output against load at code 16, three corners (reg bench).

.. figure:: plots/line.png

   Line regulation of the trimmed output at 10 uA and 10 mA, tt process at 27 C, 40 seeds
   (trim bench).

.. figure:: plots/loop_gain.png

   Loop gain and phase with both loops closed at 10 uA, 1 mA and 10 mA, tt, 40 seeds (stab
   bench).

.. figure:: plots/psrr.png

   Supply rejection against frequency at 10 uA (psrr bench).

.. figure:: plots/step.png

   Load step from 10 uA to 10 mA and back with 100 ns edges (step bench).

.. figure:: plots/startup.png

   Start-up from a 100 us supply ramp into 120 Ohm and 120 kOhm, with the input current
   (startup bench).

.. figure:: plots/short.png

   VOUT shorted through 0.1 Ohm from 10 mA, the first 20 us, with the input current (short
   bench): the peak in the first microseconds, 50.2 mA at slow_cold to 124.6 mA at fast_hot,
   then the limited 30.2 to 30.8 mA. The dotted line is 40 mA.

.. figure:: plots/noise.png

   Output noise density at 1 mA, estimated from .noise (noise bench).

.. figure:: plots/dropout.png

   Output and input current less load against VIN from 1.5 V down to 1.1 V (dropout bench), with
   the quiescent current at 1.8 V from the iq bench.

Known limits
------------

- **Dropout.** Below the 1.5 V floor the output holds until VIN - VOUT reaches the dropout
  voltage in the table. The regulator's own current stays bounded there, over 1.5 V down to
  1.1 V at every corner (dropout bench, extracted core): at most 19.4 uA beyond a 10 uA load and
  at most 4.8 uA above its 1.5 V value at 10 mA without mismatch, and 21.7 and 15.1 uA over
  40 seeds a corner. A battery that sags below 1.5 V therefore drains at about the quiescent
  current plus that bound.
- **Current limit.** The limit leaves the output alone up to at least 15.9 mA: its onset, where
  the output first lies 0.5 mV below the line of its own load regulation, is 15.9 to 20.5 mA
  over the three corners and 40 seeds, and the output is 10 % low or the short current is
  reached at 24.9 to 35.7 mA (ilim bench, extracted core). The regulator's own droop is separate:
  0.5 mV below the 10 mA value comes at 12.5 to 16.7 mA with or without the limit (ilim_drop_ma,
  lowest at slow_cold, 1.5 V). A shorted VOUT draws a mean of 30.2 to 30.8 mA without
  sustained ringing, and the output returns to regulation 55 to 57 us after the short is
  released (short bench, extracted core). In the first microseconds of a short, before the limit
  takes hold, the input current peaks at 50.2 mA (slow_cold) to 124.6 mA (fast_hot) and stays
  above 40 mA for 3.6 to 6.7 us (iin_over_40ma_us).
- **Bias current.** The limit's threshold is a copy of the IBIAS current (155 units of the OTA's
  bias diode), so the onset and the short current scale with it. The onset stays above the
  10 mA full load for IBIAS of 70 nA and more. This was found at tt on the 40 seeds of the ilim
  bench with IBIAS moved (``make ilim-bias`` and runs at 65 to 75 nA, doc/records.rst): the
  lowest onset is 11.34 mA at 70 nA, while at 65 nA one draw already limits at 10 mA. At
  120 nA the worst short current is 41.0 mA, above the 40 mA of the limit's row, and Iq is
  4.16 uA.
- **Inrush.** During a 100 us supply ramp (startup bench, extracted core) the limit holds the
  input current to at most 36.3 mA while the output capacitor charges. The battery and its wiring
  must supply this for tens of microseconds. A faster ramp, or VIN returning within microseconds
  from a sag, draws a higher peak in the first microseconds, before the limit takes hold, as a
  short does.
- **Noise.** The noise figures and the noise plot are small-signal estimates from .noise,
  because ngspice devices are silent in a transient.
- **Output capacitor.** Only 1 uF with 10 mOhm ESR was simulated. Other values or ESRs move the
  load-step response and the phase margin and are not covered.
- **Divider.** The divider and trim tree have no layout yet, so their parasitics are estimates.
- **Offset spread.** The model's yield draws offsets from OTA block runs (sigma 1.6 to 2.3 mV at
  the three corners, 30 seeds), wider than the offset row's closed-loop sigma on 40 seeds, so the
  yield figure is the more pessimistic of the two.
