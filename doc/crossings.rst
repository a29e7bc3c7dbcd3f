Crossing runs
=============

The specification's three corners pair slow transistors with cold and a low supply, and fast
transistors with heat and a high supply. The crossing runs take each block's shortest bench once
at the pairings that those corners leave out, and the benches that once stopped at ff, -20 C and
2.0 V are held there to the specification's limits. The crossings carry no row of the sign-off
and stay out of CI. All of them come from one command, which writes each bench's output to
build/crossings/::

    make crossings

It runs ``signoff sim benches/crossings.toml`` on each bench. Every figure below is a schematic
figure from that run on the circuit after the C3 repair. The crossings set no rshunt, and only
the op bench sets options of its own (ngspice's defaults).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Passives
   * - ss_cold_1v5
     - ss
     - 1.5 V
     - -20 C
     - wcs
   * - ss_cold_1v5_bcs
     - ss
     - 1.5 V
     - -20 C
     - bcs
   * - ss_cold_2v0
     - ss
     - 2.0 V
     - -20 C
     - wcs
   * - ff_hot_1v5
     - ff
     - 1.5 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.8 V
     - 27 C
     - bcs
   * - ff_wcs
     - ff
     - 1.8 V
     - 27 C
     - wcs
   * - ff_cold_2v0
     - ff
     - 2.0 V
     - -20 C
     - bcs

Blocks
------

The OTA (ota_dc), the buffer with the adaptive loop (buffer_dc), the divider (divider_dc), the
tail headroom (headroom) and the regulator's shortest bench (reg) ran at all six corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA Gm at 21 uA (uS)
     - VG at 10 mA (V)
     - Tail at 10 mA (uA)
     - Tree at code 16 (kOhm)
     - FB gain at 300 kHz
     - XM10S margin (mV)
     - XMT margin (mV)
     - Untrimmed error (mV)
   * - ss_cold_1v5
     - 3029
     - 0.465
     - 20.0
     - 129.3
     - 1.031
     - 86.8
     - 101.4
     - 5.59
   * - ss_cold_2v0
     - 3088
     - 0.978
     - 19.0
     - 60.9
     - 1.015
     - 96.2
     - 109.8
     - 5.08
   * - ff_hot_1v5
     - 2248
     - 0.679
     - 21.4
     - 65.2
     - 0.982
     - 225.6
     - 241.0
     - 6.26
   * - ss_bcs
     - 2636
     - 0.800
     - 19.5
     - 104.4
     - 0.983
     - 108.2
     - 122.3
     - 5.58
   * - ff_wcs
     - 2695
     - 0.956
     - 19.9
     - 46.5
     - 1.013
     - 211.6
     - 225.3
     - 5.39
   * - ff_cold_2v0
     - 3157
     - 1.134
     - 19.5
     - 30.8
     - 0.964
     - 200.3
     - 213.6
     - 4.05

The tree resistance is that of the selected path with 10 nA forced into FB, and the FB gain is
the gain from VOUT to FB over the tap ratio. The untrimmed error is the worst of 10 uA, 1 mA and
10 mA from 1.200 V at code 16, against 36 mV at the specification's corners. The XM10F margin
equals that of XM10S, since both drains are TAIL and their gates sit at the same DC voltage.

At ff_cold_2v0 the reg bench's first point (10 uA) failed gmin and source stepping and was
solved by the 2 ms transient fallback, which the post script accepts. Every other block run
converged without it.

Fresh operating points
----------------------

The op bench (an integrator's plain deck with ngspice's own options) ran at every crossing. The
crossing ss_cold_1v5_bcs was added because an integrator's deck failed there. The 10 mA point
needed the 10 us transient fallback at ss_cold_1v5_bcs (0.1387 V), ss_cold_2v0 (0.1386 V) and
ff_cold_2v0 (0.1451 V), so crossing_op_fallbacks is missed at those three. Every other point lies
between 1.1924 and 1.1987 V. The Design failures note "Fresh operating point at 10 mA and -20 C"
gives the cause as far as it is known. The block figures above come from the runs before this
crossing was added.

Hard point
----------

At ff, -20 C and 2.0 V the start-up and quiescent transients stopped with 'timestep too small' at
VREF, and one mismatch draw outside the sign-off's 40 left a trimmed sweep point with no
operating point. Each case is now a row of benches/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Result
     - Limit
   * - hard_point_startup
     - startup, both loads
     - 78.7 us, peak input current 68.8 mA
     - at most 1000 us
   * - hard_point_iq
     - iq
     - 3.83 uA
     - at most 5 uA
   * - hard_point_trim
     - trim, 40 draws of seed 2
     - 2.23 to 4.84 mV, codes 14 to 19
     - at most 15 mV

The trim run's process and passives are those of ff_cold_2v0, and its sweep covers 1.5 and
2.0 V, -20, 27 and 85 C and the three loads. In 7 of the 40 draws the operating point at the trim
point itself (1.8 V, 27 C, 1 mA) needed the 2 ms transient fallback. No sweep point needed it.
The draw that failed in the review was not reproduced, because the circuit changed under it.
