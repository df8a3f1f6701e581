Crossings
=========

The sign-off runs five corners. The specification's ranges allow more combinations, so we run
each block's short bench and the short regulator benches once more at the crossings below. The
regulator benches (vout without mismatch, the load step, supply rejection, start-up and the
main loop at 1 mA) run on the extracted core with the pass array and divider as schematics, as
in the sign-off. The block benches run on the block schematics. ``make crossings`` makes the
runs, and doc/review/crossings.txt, crossings_loop.txt and crossings_divider.txt keep their
output. The corners are in review/crossings.toml, which CI does not run. Every figure below is
from that run. That run predates the off state and the repair of the loop bench's gain-margin
measure, so crossings_loop.txt shows gm_db=999 where the loop's phase never crosses -180 degrees;
the loop bench now says that there is no phase crossing instead. ``make crossings`` was not run
again after the off state was added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - res and cap
   * - sf_cold
     - sf
     - 1.62
     - -40
     - nominal
   * - fs_cold
     - fs
     - 1.62
     - -40
     - nominal
   * - tt_cold
     - tt
     - 1.62
     - -40
     - nominal
   * - sf_hot
     - sf
     - 1.62
     - 125
     - low
   * - fs_hot_nominal
     - fs
     - 1.62
     - 125
     - nominal
   * - ff_hot_1v62_passives_high
     - ff
     - 1.62
     - 125
     - high
   * - ff_hot_1v98_passives_high
     - ff
     - 1.98
     - 125
     - high
   * - ss_cold_1v98_passives_low
     - ss
     - 1.98
     - -40
     - low

fs, 1.62 V, 125 C with high passives and ss, 1.62 V, 125 C with low passives were the worst
crossings of the first circuit and are now sign-off corners (fs_hot and ss_hot).

Regulator
---------
Every binding row holds at every crossing. The tightest are the margin at 1 mA at sf_hot
(50.3 degrees, against 45), the supply rejection at sf_cold (42.9 dB, against 40) and the
overshoot with fast transistors, hot, at the low supply (185.2 mV, against 200).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Undershoot (mV)
     - Overshoot (mV)
     - Recovery up (ns)
     - Recovery down (ns)
     - Margin at 1 mA (deg)
     - PSR at 10 kHz (dB)
     - VOUT at 1 mA (V)
     - Start-up (us)
   * - sf_cold
     - 103.0
     - 144.1
     - 84
     - 132
     - 64.3
     - 42.9
     - 1.1995
     - 4.83
   * - fs_cold
     - 102.1
     - 153.9
     - 69
     - 117
     - 61.4
     - 48.3
     - 1.1946
     - 4.78
   * - tt_cold
     - 102.3
     - 146.7
     - 75
     - 119
     - 62.5
     - 46.0
     - 1.1966
     - 4.78
   * - sf_hot
     - 130.9
     - 150.8
     - 90
     - 174
     - 50.3
     - 53.5
     - 1.1944
     - 3.93
   * - fs_hot_nominal
     - 130.1
     - 183.9
     - 137
     - 262
     - 55.3
     - 49.0
     - 1.1997
     - 5.23
   * - ff_hot_1v62_passives_high
     - 127.2
     - 185.2
     - 151
     - 142
     - 58.7
     - 48.1
     - 1.1964
     - 6.65
   * - ff_hot_1v98_passives_high
     - 122.1
     - 178.7
     - 139
     - 138
     - 55.9
     - 50.5
     - 1.1976
     - 6.54
   * - ss_cold_1v98_passives_low
     - 96.3
     - 127.0
     - 51
     - 88
     - 54.3
     - 49.2
     - 1.2014
     - 3.14

Blocks
------
Every block works at every crossing. The amplifier's balanced output moves from 0.33 to 0.81 V
and its gain stays between 9.9 and 14. The slew boost's peak sink is lowest hot (621 uA at
sf_hot), and the pass array's leakage with its gate at VIN is largest at ff, 1.98 V, 125 C
(16.3 uA). The FVF block bench holds VC at its value at tt, so its VOUT shows the spread of Vsg1
and is not a regulation error.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplifier A0
     - Amplifier VC (V)
     - Slew peak (uA)
     - Slew standing (uA)
     - Bias unit (uA)
     - Bias start-up (ns)
     - Pass Vsg at 20 mA (V)
     - Pass leakage (uA)
   * - sf_cold
     - 9.9
     - 0.326
     - 1388
     - 9.3
     - 7.54
     - 77
     - 1.247
     - 0.000
   * - fs_cold
     - 12.5
     - 0.582
     - 1360
     - 9.3
     - 8.14
     - 72
     - 1.101
     - 0.000
   * - tt_cold
     - 11.3
     - 0.454
     - 1374
     - 9.3
     - 7.85
     - 74
     - 1.173
     - 0.000
   * - sf_hot
     - 14.0
     - 0.513
     - 621
     - 10.3
     - 13.71
     - 114
     - 0.956
     - 0.493
   * - fs_hot_nominal
     - 13.7
     - 0.805
     - 729
     - 10.5
     - 12.14
     - 100
     - 0.824
     - 5.144
   * - ff_hot_1v62_passives_high
     - 13.3
     - 0.770
     - 855
     - 10.7
     - 10.04
     - 85
     - 0.810
     - 7.673
   * - ff_hot_1v98_passives_high
     - 13.6
     - 0.760
     - 924
     - 11.4
     - 10.93
     - 58
     - 0.742
     - 16.301
   * - ss_cold_1v98_passives_low
     - 12.2
     - 0.344
     - 1142
     - 9.9
     - 10.67
     - 55
     - 1.189
     - 0.000

At code 8 the divider's ratio lies between 0.49981 and 0.49996 at every passive corner and both
temperatures, its current runs from 8.4 uA (high passives, 125 C) to 11.3 uA (low passives,
125 C), and a trim step is 4.60 to 4.74 mV at VOUT.

No crossing missed a row or stopped a block, so none is kept as a project row. The release
boost's leakage at these crossings is in the design review.
