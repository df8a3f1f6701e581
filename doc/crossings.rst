Crossings
=========

The sign-off runs five corners. The specification's ranges allow more combinations, so we run
each block's short bench and the short regulator benches once more at the crossings below. The
regulator benches (vout without mismatch, the load step, supply rejection, start-up and the
main loop at 1 mA) run with the core, the pass array and the divider drawn and extracted
(capacitance only), as in the sign-off. The block benches, the logic input buffer's among them,
run on the block schematics. ``make crossings`` makes the runs, and doc/review/crossings.txt,
crossings_loop.txt and crossings_divider.txt keep their output. The corners are in
review/crossings.toml, which CI does not run. Every figure below is from that run, made on the
present circuit (pass array at L = 0.18 um, the Miller switch's regular-threshold PMOS, the
input buffers, the held discharge switch, and the off-state changes that keep VC through a hold:
the mirror's source switch, the start balance unit and VC's switch to VSS).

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
Every binding row holds at every crossing, and so do the start-up rows. The tightest are the
margin at 1 mA at ff, 1.98 V, 125 C with high passives (56.8 degrees, against 45), the supply
rejection at sf_cold (43.5 dB, against 40) and the overshoot at the same ff crossing
(161.7 mV, against 200). The lowest VOUT after an enable from a discharged output is -6.9 mV
(sf_hot, against the project row's -10 mV).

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
     - Lowest VOUT at the enable (mV)
   * - sf_cold
     - 98.2
     - 140.0
     - 83
     - 126
     - 64.1
     - 43.5
     - 1.1983
     - 5.36
     - -4.2
   * - fs_cold
     - 95.4
     - 142.8
     - 68
     - 130
     - 65.5
     - 49.7
     - 1.1937
     - 5.18
     - -5.6
   * - tt_cold
     - 96.7
     - 140.4
     - 75
     - 116
     - 63.8
     - 46.8
     - 1.1956
     - 5.25
     - -4.9
   * - sf_hot
     - 123.2
     - 122.5
     - 85
     - 70
     - 62.1
     - 53.8
     - 1.1932
     - 4.11
     - -6.9
   * - fs_hot_nominal
     - 112.5
     - 125.9
     - 133
     - 128
     - 62.9
     - 49.2
     - 1.1977
     - 5.30
     - -6.3
   * - ff_hot_1v62_passives_high
     - 113.9
     - 147.7
     - 128
     - 156
     - 64.6
     - 49.3
     - 1.1943
     - 6.81
     - -4.9
   * - ff_hot_1v98_passives_high
     - 108.8
     - 161.7
     - 95
     - 115
     - 56.8
     - 52.0
     - 1.1947
     - 6.66
     - -5.5
   * - ss_cold_1v98_passives_low
     - 92.4
     - 117.9
     - 52
     - 85
     - 60.0
     - 50.3
     - 1.2001
     - 3.74
     - -6.8

Blocks
------
Every block works at every crossing. The amplifier's balanced output moves from 0.32 to 0.80 V
and its gain stays between 10.0 and 14.2. The slew boost's peak sink is lowest hot (621 uA at
sf_hot), and the pass array's leakage with its gate at VIN is largest at ff, 1.98 V, 125 C
(0.32 uA). The logic input buffer reads low below 0.50 V and high above 0.98 V at every
crossing. The FVF block bench holds VC at its value at tt, so its VOUT shows the spread of Vsg1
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
     - Input VIL, VIH (V)
   * - sf_cold
     - 10.0
     - 0.323
     - 1388
     - 9.3
     - 7.54
     - 77
     - 1.287
     - 0.000
     - 0.50, 0.74
   * - fs_cold
     - 12.6
     - 0.580
     - 1360
     - 9.3
     - 8.14
     - 72
     - 1.151
     - 0.000
     - 0.60, 0.84
   * - tt_cold
     - 11.3
     - 0.451
     - 1374
     - 9.3
     - 7.85
     - 74
     - 1.218
     - 0.000
     - 0.55, 0.78
   * - sf_hot
     - 14.2
     - 0.509
     - 621
     - 10.3
     - 13.71
     - 114
     - 1.043
     - 0.015
     - 0.55, 0.88
   * - fs_hot_nominal
     - 13.8
     - 0.802
     - 729
     - 10.5
     - 12.14
     - 100
     - 0.913
     - 0.251
     - 0.65, 0.98
   * - ff_hot_1v62_passives_high
     - 13.3
     - 0.768
     - 855
     - 10.7
     - 10.04
     - 85
     - 0.928
     - 0.208
     - 0.59, 0.93
   * - ff_hot_1v98_passives_high
     - 13.7
     - 0.757
     - 924
     - 11.4
     - 10.93
     - 58
     - 0.896
     - 0.322
     - 0.59, 0.93
   * - ss_cold_1v98_passives_low
     - 12.3
     - 0.341
     - 1142
     - 9.9
     - 10.67
     - 55
     - 1.242
     - 0.000
     - 0.54, 0.78

At code 8 the divider's ratio lies between 0.49981 and 0.49993 at every passive corner and both
temperatures, its current runs from 8.4 uA (high passives, 125 C) to 11.3 uA (low passives,
125 C), and a trim step is 4.61 to 4.75 mV at VOUT.

No crossing missed a row or stopped a block, so none is kept as a project row. The release
boost's leakage at these crossings is in the design review.
