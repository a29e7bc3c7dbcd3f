Model records
=============

Three records use the error and noise model over more points than CI can afford. Each one reads
the block results that the model bench leaves in its run folder at one corner, so the model bench
must have run there first::

    signoff sim signoff/kaylo.toml model --corner tt

This writes build/signoff/kaylo.sim.model/spec/model/tt/model_blocks.json, which is the file that
the make targets below read by default. ``CORNER=slow_cold`` picks another corner's file and
``MODEL_BLOCKS=path`` names any file. A target fails when its file is missing or cannot be read as
block results. One script, kaylo/records.py, makes all three, and each record is named after the
corner held in the file and written to build/records/.

Records
-------

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - Output
     - What it holds
   * - Output grid
     - ``make model-grid CORNER=tt``
     - build/records/grid_tt.csv
     - the untrimmed model output at every code (0 to 31), VIN from 1.5 to 2.0 V in 50 mV steps,
       -20, 27 and 85 C, and 10 uA, 1 mA and 10 mA (3,168 points)
   * - Trim yield
     - ``make model-yield CORNER=tt``
     - build/records/yield_tt/
     - 10,000 model dies drawn with seed 1, trimmed by kaylo/trim.py and judged within 10 mV of
       1.200 V
   * - Noise spectrum
     - ``make model-noise CORNER=tt``
     - build/records/noise_tt.csv
     - the model's output noise density at 1 mA and the corner's own temperature, with its
       integral from 10 Hz to 100 kHz

The grid command prints the lowest and highest output of each code over the grid, so the span of
each code shows how far the supply, temperature and load move an untrimmed die. It also prints
the worst point at code 16, where an untrimmed die sits.

The yield follows the same steps as the trim_yield row of the model bench, with ten times the dies.
Each die gets an input offset shift drawn from N(0, vos_sigma_v) and a divider ratio scale
of 1 + N(0, ratio_sigma), the spreads of the block mismatch runs. Its reading at 1.8 V, 27 C, 1 mA
and code 16 goes into a tester file, and the production procedure (``python3 -m kaylo.trim``)
picks the codes from that file as it would on the tester. Every trimmed die is then judged at 1.5,
1.8 and 2.0 V, the three temperatures and the three loads. A die that the procedure rejects counts
as a fail, and a tester file that it refuses stops the record. The folder keeps the tester file,
the code table, the procedure's log and a table of every die with its draw, code and worst point.
The same run with fewer dies is::

    python3 -m kaylo.trim_yield MODEL_BLOCKS.json --dies 1000 --seed 1 --out FOLDER

Results
-------

These records were made from the model bench runs of ``signoff sim signoff/kaylo.toml model
--corner tt,slow_cold,fast_hot --samples 0`` on the drawn core (extracted core, schematic
divider), followed by the three make targets at each corner. They are
model figures. The offset spread comes from 30 seeded OTA block runs (1.93, 1.58 and 2.29 mV at
tt, slow_cold and fast_hot) and the ratio spread from the same runs of the divider (0.078 %).

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - slow_cold
     - fast_hot
   * - Output grid, worst untrimmed error at code 16
     - -6.63 mV at 1.5 V, 85 C, 10 mA
     - -7.21 mV at 1.5 V, 85 C, 10 mA
     - -6.12 mV at 1.5 V, 85 C, 10 mA
   * - Output grid, span of one code over supply, temperature and load
     - 5.23 to 5.56 mV
     - 5.81 to 6.18 mV
     - 4.79 to 5.09 mV
   * - Trim yield, 10,000 dies, seed 1
     - 100 %, worst die -4.25 mV
     - 100 %, worst die -4.65 mV
     - 100 %, worst die -4.11 mV
   * - Noise, 10 Hz to 100 kHz at 1 mA
     - 35.15 uVrms, 193 nV/rtHz at 1 kHz
     - 34.14 uVrms, 195 nV/rtHz at 1 kHz
     - 35.46 uVrms, 191 nV/rtHz at 1 kHz

Every worst point lies at the low supply, the hot end and full load, where the input error and
the line term add. The line term is one chord a temperature taken at 1 mA, and against the
regulator it is up to 0.11 mV off at VOUT at 10 uA and 10 mA between 1.5 and 1.8 V.

Bias current tolerance
----------------------

The limit's threshold (XMR, 155 units of the OTA's bias diode XMB) and the OTA's bias both
follow the IBIAS pin. ``make ilim-bias`` runs the ilim bench on its 40 seeds and the iq bench at
tt with IBIAS at 80 and 120 nA (``signoff sim signoff/kaylo.toml ilim iq --corner tt --at
ibias=80n,120n``, the fixture's ``ibias`` parameter) and prints the onset, the short current and
Iq; ``IBIAS_VALUES=...`` picks other values. The runs are on the extracted core with the divider
and the top level as schematic. The 100 nA figures are from ``signoff sim signoff/kaylo.toml ilim
iq`` on the same netlists, the same seeds. Ranges are the lowest and highest of the 40 draws.

.. list-table::
   :header-rows: 1

   * - IBIAS
     - ilim_onset_ma
     - ilim_short_ma
     - ilim_ma
     - iq_ua
   * - 80 nA
     - 12.97 to 16.25
     - 20.70 to 29.19
     - 19.89 to 29.19
     - 3.11
   * - 100 nA
     - 16.11 to 20.13
     - 25.88 to 35.74
     - 24.96 to 35.74
     - 3.63
   * - 120 nA
     - 19.33 to 24.15
     - 31.18 to 42.35
     - 31.18 to 42.35
     - 4.16

The onset and the short current scale with IBIAS, about 0.16 mA and 0.27 mA a nanoampere at
the extremes. At 80 nA the onset row (at least 15 mA) fails on 36 of the 40 draws; at 120 nA one
draw shorts at 42.35 mA, above ilim_ma's 40 mA. Runs of the ilim bench alone at 60, 65, 70 and
75 nA (``--at ibias=60n,65n`` and ``ibias=70n,75n``, same seeds) put the lowest onset at 10.0 mA
(the limit already pulling at the 10 mA point: 15 draws at 60 nA, 3 at 65 nA), 11.45 mA and
12.20 mA, so the onset stays above the 10 mA full load for IBIAS of 70 nA and more.

CPU time of the CI run
----------------------

The last .ci/run on a clean clone with an empty HOME took 1,191 s on 8 cores, with 6,512 CPU
seconds of user time and 123 of system time for all that it ran (pytest, the core drawn and
extracted, and both sign-off runs with their planted faults). Both configurations ended SIGNOFF
PASS. .ci/run prints the tables below with kaylo/cpu_table.py, which takes each run's time from
the first to the last file it wrote. Each run is one single-threaded ngspice process or a script
around one, but eight ran at once, so the seconds are wall time under load rather than CPU time.
They compare benches within the run. The planted faults (420 s in kaylo, 4 s in kaylo_core) run
outside these tables.

signoff/kaylo.toml:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Seconds a run
   * - stab
     - 360
     - 2854
     - 7.9
   * - ilim
     - 120
     - 1684
     - 14.0
   * - trim
     - 120
     - 676
     - 5.6
   * - offset
     - 40
     - 121
     - 3.0
   * - model
     - 3
     - 100
     - 33.5
   * - short
     - 3
     - 53
     - 17.8
   * - startup
     - 3
     - 37
     - 12.3
   * - ilim_loop
     - 3
     - 30
     - 9.9
   * - noise
     - 3
     - 25
     - 8.3
   * - dropout
     - 3
     - 19
     - 6.3
   * - step
     - 3
     - 10
     - 3.3
   * - iq
     - 1
     - 4
     - 4.2
   * - reg
     - 3
     - 4
     - 1.2
   * - psrr
     - 3
     - 4
     - 1.2
   * - all
     - 668
     - 5621
     -

signoff/kaylo_core.toml:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Seconds a run
   * - stab
     - 9
     - 75
     - 8.4
   * - rules
     - 3
     - 32
     - 10.5
   * - centroids
     - 3
     - 4
     - 1.4
   * - all
     - 15
     - 111
     -

Node shunt
----------

Both configurations keep rshunt=1e15 in their simulator options. We tried taking it out, and the
op bench then finds no operating point at slow_cold and 10 mA on the extracted core, where it
converges with the shunt. ngspice can raise rshunt by a later option but not remove it, so under
signoff/kaylo.toml the op bench runs with the shunt and the crossings run without it.

.. list-table::
   :header-rows: 1

   * - Run
     - With rshunt
     - Without rshunt
   * - op, slow_cold, 10 mA into 120 Ohm
     - 1.1937 V, no fallback
     - 0.1384 V after the 10 us transient fallback
   * - op, tt and fast_hot, three loads
     - 1.1942 to 1.1984 V, no fallback
     - the same
   * - trim, slow_cold, samples 1 to 17
     - not run here
     - 3.41 to 5.85 mV, every sweep point solved

The trim run without the shunt (``signoff sim signoff/kaylo.toml trim --corner
slow_cold,fast_hot --samples 40 -j 2``) was stopped after 17 finished draws at slow_cold. In 8 of
them the first operating point needed the bench's own 2 ms transient fallback. The fast_hot
draws, stab, reg, startup, iq, dropout, short and ilim were not run without the shunt, so the
shunt stays until they are.

Dropout with mismatch
---------------------

``signoff sim signoff/kaylo.toml dropout --corner tt,slow_cold,fast_hot --samples 40 -j 6`` on
the extracted core with XM8R at an eighth of a finger and the limit's threshold at 155 units,
with rshunt, seeds 1 to 40 at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal, worst corner
     - Worst of 120 draws
     - Limit
   * - iq_dropout_ua
     - 19.35 uA (fast_hot)
     - 21.72 uA (fast_hot, seed 1)
     - at most 25 uA
   * - iq_dropout_rise_ua
     - 4.761 uA (slow_cold)
     - 15.09 uA (slow_cold, seed 4)
     - at most 25 uA

The dropout itself spans 100.9 to 131.2 mV over the draws. In 45 of the 123 runs the bench's
first operating point came from its own 2 ms transient fallback, which its post accepts. The same
run before the cascode replica had XM8R gave 21.28 and 7.32 uA, and with XM8R at a quarter of a
finger 24.9 and 22.7 uA (doc/failures.rst, "Cascode replica at full load").
