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
and the top level as schematic, and the 100 nA figures are those of the last CI run on the same
netlists and seeds. Ranges are the lowest and highest of the 40 draws.

.. list-table::
   :header-rows: 1

   * - IBIAS
     - ilim_onset_ma
     - ilim_short_ma
     - ilim_ma
     - iq_ua
   * - 80 nA
     - 12.78 to 15.42
     - 20.77 to 28.01
     - 19.90 to 26.83
     - 3.11
   * - 100 nA
     - 15.91 to 19.09
     - 25.90 to 34.44
     - 24.89 to 34.44
     - 3.64
   * - 120 nA
     - 19.13 to 22.88
     - 31.13 to 40.96
     - 31.13 to 40.96
     - 4.16

The onset and the short current scale with IBIAS. At 80 nA the onset row (at least 15 mA) fails
on 35 of the 40 draws, and at 120 nA two draws short at more than ilim_ma's 40 mA. Runs of the
ilim bench alone at 65, 70 and 75 nA (``--at ibias=65n,70n,75n``, same seeds) put the lowest
onset at 10.0 mA (one draw at 65 nA limits at the 10 mA point), 11.34 mA and 12.01 mA, so the
onset stays above the 10 mA full load for IBIAS of 70 nA and more at tt.

CPU time of the CI run
----------------------

.ci/run ran on a clean clone of main beside the project, with an empty HOME and CI=true, on
8 cores after the change to the datasheet's operating conditions and inrush note. It took 905 s
(6,318 CPU seconds of user time, 123 of system time) for all that it ran (pytest, the core drawn
and extracted, and both sign-off runs with their planted faults). signoff/kaylo.toml ended
SIGNOFF OPEN (op_fallbacks, pending) and signoff/kaylo_core.toml SIGNOFF PASS. The tables below
are from that run. The three clean-clone runs of the limit's repair took 886 to 955 s. .ci/run
prints the tables with kaylo/cpu_table.py, which takes each run's time from the first to the
last file it wrote. Each run is one single-threaded ngspice process or a script around one, but
eight ran at once, so the seconds are wall time under load rather than CPU time. They compare
benches within the run. The planted faults (46 s in kaylo, 8 s in kaylo_core) run outside these
tables.

Against the run before the limit's repair (1,191 s, 6,512 CPU s user), the ilim bench fell from
1,684 to 513 s (14.0 to 4.3 s a run) and the faults from 420 to 46 s, because the limit's planted
fault is now caught by one reg run at tt. The stab bench took 4,236 s against 2,854 s (11.8
against 7.9 s a run) with no change to its deck. We did not trace that rise; each of its three
operating points a run needs gmin or source stepping (doc/failures.rst, "Fresh operating point,
second attempt"), and the circuit changed around them.

signoff/kaylo.toml:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Seconds a run
   * - stab
     - 360
     - 4236
     - 11.8
   * - trim
     - 120
     - 832
     - 6.9
   * - ilim
     - 120
     - 513
     - 4.3
   * - offset
     - 40
     - 151
     - 3.8
   * - model
     - 3
     - 121
     - 40.4
   * - short
     - 3
     - 59
     - 19.8
   * - startup
     - 3
     - 52
     - 17.2
   * - ilim_loop
     - 3
     - 37
     - 12.2
   * - op
     - 3
     - 29
     - 9.8
   * - dropout
     - 3
     - 25
     - 8.2
   * - noise
     - 3
     - 18
     - 6.0
   * - step
     - 3
     - 14
     - 4.6
   * - iq
     - 1
     - 7
     - 6.7
   * - psrr
     - 3
     - 7
     - 2.2
   * - copy
     - 3
     - 6
     - 2.1
   * - reg
     - 3
     - 5
     - 1.8
   * - all
     - 674
     - 6112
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
     - 125
     - 13.9
   * - rules
     - 3
     - 49
     - 16.4
   * - centroids
     - 3
     - 5
     - 1.5
   * - all
     - 15
     - 179
     - 
