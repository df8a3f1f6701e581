flareg: 1.2 V, 20 mA capacitor-less LDO regulator on SKY130
=============================================================

flareg regulates a local 1.2 V rail of up to 20 mA from a 1.62 to 1.98 V input, with only
200 pF of decoupling on chip, from -40 to 125 C. It is a Gm-boosted flipped voltage follower:
a boost amplifier inside the FVF loop compares half the output with a 0.6 V reference and
drives the control transistor's gate, and a capacitively coupled slew boost pulls the pass gate
down within a few nanoseconds of a rising load. A 29 pF Miller capacitor compensates the main
loop at 0.1, 1 and 20 mA. A small controller holds a 4-bit output trim, powers the core down on
request, chooses whether the output is discharged or held while the core is off (the DISCH
pin), and raises READY once the output has settled after a release. The whole analog IP is
drawn: the core, the pass array and the divider are drawn with the kit's device generators and
placed into one cell, flareg, of 272.1 by 403.8 um with a LEF abstract. The controller is placed
and routed with the kit's OpenROAD flow on sky130hd.

Figures in this sheet come from ``signoff run`` on signoff/flareg.toml and on the four analog
configurations signoff/flareg_core.toml, flareg_pass.toml, flareg_divider.toml and
flareg_ip.toml (the runs CI makes) unless another run is named. The make review records named
here (for example iq_corners.txt and offstate_corners.txt) ran on the present circuit with the
three blocks extracted, except where a record says it ran on the schematics. In signoff/flareg.toml every
regulator bench simulates the three blocks extracted (capacitance only), joined as in
cells/flareg.spice; this sheet calls these figures "blocks extracted". The routes between the
blocks (section Layout) add 36 fF to GATE and 63 fF to VOUT, and only the whole IP's run sees
them, because the loop cannot be broken inside the flat IP; its load step is given as "whole IP
extracted".

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - Regulator and controller supply.
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.2 V, 0 to 20 mA
     - 200 pF on chip; the divider senses it at the pin.
   * - VREF
     - input
     - 0.6 V
     - Into gates only, also while disabled (at most 2.0 nA).
   * - EN
     - input
     - VSS or VIN
     - Clockless. The core runs while EN is high and PD is low.
   * - PD
     - input
     - VSS or VIN
     - Power-down request, asynchronous; the core is off at once.
   * - CLK
     - input
     - 50 MHz
     - Gated inside while the core is off.
   * - RST_N
     - input
     - VSS or VIN
     - Asynchronous, active low. Trim returns to code 8, DISCH to 1, READY clears.
   * - TRIM_DATA[3:0], TRIM_WE
     - input
     - VSS or VIN
     - Trim write, sampled on a rising CLK edge; taken in power-down too.
   * - DISCH_DATA, DISCH_WE
     - input
     - VSS or VIN
     - Off-state write (1 discharges the output while off, 0 holds it), sampled on a rising
       CLK edge; taken in power-down too.
   * - READY
     - output
     - VSS or VIN
     - Rises on the 400th CLK edge after the release of EN, PD and RST_N (8.0 us).

The analog macro (cells/flareg.spice) has the pins VIN, VSS, VOUT, VREF, EN (the core enable),
DISCH (the off state, no clock) and TRIM0 to TRIM3. EN, DISCH and TRIM0 to TRIM3 take VSS or a
logic high of 1.62 to 1.98 V from a rail of their own, whatever VIN is within its range, and
drive gates only. The controller (rtl/flareg_ctrl.sv) drives them through kit standard cells,
whose rail need not be VIN.

Logic inputs
------------

Each logic input of the analog macro enters through a buffer on VIN (cells/flareg_inbuf.spice),
and no switch inside the macro sees the pin itself. The buffer's first stage has a
high-threshold PMOS of 1 um length, which stays off with the input at a 1.62 V logic high and
VIN at 1.98 V, against an NMOS of a quarter of its W/L, which puts the threshold between the
rails of the logic range at both supply extremes. A restoring inverter then drives the block's
enable or code net. EN and DISCH have their buffers in the core's bias band, and TRIM0 to TRIM3
and a second EN buffer sit beside the divider's upper switch.

The buffer's figures below come from doc/review/logic_inputs.txt (make review, the buffer's
schematic, bench benches/inbuf.sp). VIL and VIH are the first stage's two points of unity gain,
the lower of the two supplies' VIL and the higher of their VIH. The current is what VIN supplies
with the input at a 1.62 V logic high and VIN at 1.98 V, the delay that of a 1.62 V edge through
1 kohm into the core's enable net (0.25 pF).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - ss_hot
   * - VIL, VIN 1.62 and 1.98 V (V)
     - 0.568
     - 0.544
     - 0.594
     - 0.648
     - 0.601
   * - VIH, VIN 1.62 and 1.98 V (V)
     - 0.839
     - 0.779
     - 0.934
     - 0.984
     - 0.924
   * - Threshold at VIN 1.62 and 1.98 V (V)
     - 0.598, 0.776
     - 0.568, 0.741
     - 0.646, 0.830
     - 0.697, 0.884
     - 0.647, 0.834
   * - Current from VIN, input at 1.62 V, VIN 1.98 V (nA)
     - 0.005
     - 0.004
     - 0.249
     - 0.074
     - 0.042
   * - Delay, rising and falling (ns)
     - 1.47, 1.46
     - 1.85, 2.14
     - 1.38, 1.17
     - 1.64, 1.85
     - 1.93, 2.12

Over the five corners and both supplies an input reads low below 0.54 V and high above 0.99 V.
A logic high of 1.62 V clears VIH by 0.63 V, and a logic low within 0.54 V of VSS is read as
low. The inputs are gates, so a logic high applied before VIN draws only gate leakage.

Three project rows of signoff/flareg.toml hold the regulator to this with the three blocks
extracted (section Electrical characteristics):

- logic_vout_dc runs the whole macro with its logic high at 3.6 V less VIN (1.62 V at VIN 1.98 V,
  and the reverse), no load and 20 mA, and holds vout_dc within 1.17 to 1.23 V. Its bench,
  benches/logic.sp, also prints the supply current that the logic rail's offset adds against a
  logic high at VIN (added_ua).
- poweron_peak and poweron_time ramp VIN from 0 in 1 and 10 us with EN, DISCH and TRIM3 already
  high at 1.8 V, as when the controller's rail comes up first, with no load and 1 mA.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Input VIN
     - 1.62 to 1.98 V, fed through 1 ohm and 1 nH with no other decoupling
   * - Temperature
     - -40 to 125 C
   * - Load
     - 0 to 20 mA, edges of 20 ns
   * - Output capacitance
     - 200 pF on chip
   * - Reference
     - 0.6 V through up to 10 kohm
   * - Clock
     - 50 MHz

Electrical characteristics
--------------------------

Every row of the specification and of the project at the five corners: tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V, 125 C, low R and C), fs_hot (1.62 V,
125 C, high R and C) and ss_hot (1.62 V, 125 C, low R and C). A cell with several figures gives
them at each load of the row (0.1, 1 and 20 mA for the loop, 0 and 0.1 mA for the re-enable),
and samples give their range.

.. include:: datasheet_table.rst

Every binding row and every project row is met at every corner. The stretch rows for
120 mV of deviation and for 20 dB of supply rejection at 1 MHz are missed.

Quiescent current
-----------------

The specification gives quiescent current at tt, 1.8 V, 27 C with no load: 224.8 uA against
300 uA. Over 30 mismatch samples at tt it runs from 188.6 to 254.7 uA (row iq_mismatch). At the
other corners, one operating point each (make review, iq_corners.txt, blocks extracted), it is
146.2 uA at ss_cold, 354.7 uA at ff_hot, 234.4 uA at fs_hot and 323.5 uA at ss_hot. The bias is
a beta multiplier on res_high_po, so its current follows the resistor and the temperature.

Output noise
------------

Output noise from 10 Hz to 10 MHz at 20 mA is an estimate from ngspice's .noise: 165.9 uV rms
at tt, and 130.5 to 212.5 uV rms over the five corners (noise row, signoff run, blocks
extracted). The
controller is not in the .noise run, and ngspice's devices make no noise in a transient, so
noise coupled from the clock is not included.

Trim
----

The controller's 4-bit code selects one of 16 divider taps through transmission gates into VFB.
Code 8 (the reset value) is the untrimmed ratio, and a higher code gives a higher output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Step at VOUT
     - 4.64 to 4.76 mV over the five corners
     - make review, pass_leak.txt (divider bench)
   * - Range from code 8
     - -36.1 to -37.0 mV at code 0, +33.5 to +34.4 mV at code 15
     - make review, pass_leak.txt (divider bench)
   * - Untrimmed error at 1 mA, 30 samples at tt
     - -19.7 to +11.2 mV
     - signoff run, trim bench
   * - Residual after the search, 30 samples at tt
     - 0.010 to 2.240 mV (limit 5 mV), codes 6 to 12
     - signoff run, trim_residual

Without mismatch the untrimmed output at 1 mA is 1.1945 to 1.1983 V over the five corners and
both supplies (make review, dc_corners.txt, blocks extracted), and mismatch spreads it with a sigma of about 8 mV
at tt, so the trim range covers the systematic error and three sigma at every corner.

Power-down and wake-up
----------------------

In power-down the pass gate goes to VIN, the bias, amplifier, slew boost and soft-start string
are off, and the divider is cut at both ends. The current into every pin of the IP at tt with no
load and DISCH at its reset value is 0.741 uA against 1 uA: 0.004 uA into the analog pins,
settled 1 ms after the enable falls, and 0.737 uA for the controller from the kit's tt Liberty with the 50 MHz clock running
at its input (OpenSTA on the synthesised netlist). Nearly all of the controller's share is its
clock gate's own clock pin. The clock input's capacitance is charged by the clock's driver and is
not counted.

The pass array still leaks in power-down, into whatever the load allows:

.. list-table:: Pass-array leakage with GATE at VIN (make review, pass_leak.txt)
   :header-rows: 1

   * - VOUT
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - ss_hot
   * - 0 V
     - 0.31 nA
     - 0.02 nA
     - 1.2 uA
     - 0.74 uA
     - 51 nA
   * - 1.2 V
     - 0.04 nA
     - 0.01 nA
     - 0.32 uA
     - 0.25 uA
     - 20 nA

After a power-down release with 1 mA (1.2 kohm) and 200 pF, VOUT comes within 30 mV of 1.2 V
3.4 to 5.7 us after the release, and READY rises 7.995 us after it at every corner, with VOUT
3.5 to 7.9 mV from 1.2 V (rows wakeup_time and wakeup_error, signoff run with the blocks
extracted; the controller runs in Icarus through d_cosim and drives the core through kit
buffers).

Wake-up also runs from a held output: DISCH is written 0, PD is high for 5 us, and the 1 mA
load is switched on with the core. READY rises 7.995 us after the release at every corner, with
VOUT 2.3 to 5.5 mV from 1.2 V (rows wakeup_hold_time and wakeup_hold_error). At the release the
held output has moved by 12 to 35 mV (ss_cold). A load switched on at the release finds the core
still starting, so VOUT first dips, by 57 to 113 mV below its value at the release within 170 ns
(lowest 1.134 V at tt, 1.096 V at ss_hot), and then rises 120.0 to 148.6 mV above its final
value (row wakeup_hold_peak, 200 mV allowed, highest at ff_hot) before it settles. The
figures are from the signoff run with the blocks extracted. A load should wait for READY.

Off state
---------

While the core is off (EN low, or PD high at the controller), the DISCH pin sets what the output
does. DISCH needs no clock, and the controller drives it from its disch register, whose reset
value is 1.

.. list-table::
   :header-rows: 1

   * - DISCH
     - State
     - What the core does while off
   * - 1
     - Discharge
     - An NMOS switch of about 60 ohm ties VOUT to VSS. It takes 200 pF below 0.1 V well
       within 1 us and holds the output near VSS against the pass array's leakage. After the
       enable it stays on until the soft-start ramp's tracking window ends.
   * - 0
     - Hold
     - The Miller capacitor's GATE plate is cut, M1's cascode gate goes to VIN, the release
       boost's gate to VOUT, the amplifier's replica and PMOS mirror are cut, and the divider
       is open. The output keeps its charge less what its load draws, and gains the pass
       array's leakage. VC keeps its regulated level for the next enable.

In both states the pass gate goes to VIN before the output moves, so the disable edge does not
lift VOUT through the Miller capacitor. The table gives the output after the disable edge with no
load and 200 pF (make review, offstate_corners.txt, blocks extracted). The lift is the highest VOUT
in the 2 us after the edge less its value before it.

.. list-table:: Output after the disable edge, no load
   :header-rows: 1

   * - Corner
     - Lift, discharge (mV)
     - Below 0.1 V after (us)
     - VOUT at 20 us, discharge (V)
     - Lift, hold (mV)
     - VOUT at 20 us, hold (V)
     - VOUT at 100 us, hold (V)
   * - tt
     - 1.2
     - 0.11
     - 0.000
     - 5.4
     - 1.203
     - 1.203
   * - ss_cold
     - 1.6
     - 0.19
     - 0.000
     - 15.8
     - 1.214
     - 1.214
   * - ff_hot
     - 1.3
     - 0.11
     - 0.000
     - 2.4
     - 1.223
     - 1.322
   * - fs_hot
     - 1.5
     - 0.17
     - 0.000
     - 2.4
     - 1.212
     - 1.251
   * - ss_hot
     - 1.4
     - 0.16
     - 0.000
     - 1.9
     - 1.197
     - 1.203

A held output with no load stays within 2.4 mV of its value at ff_hot and fs_hot and within
15.8 mV at every corner in the 2 us after the edge (row disable_lift_hold). The pass array leaks
0.32 uA into it at ff_hot and 0.25 uA at fs_hot (L = 0.18 um), which charges 200 pF by about
1.6 and 1.3 mV/us, so a long hold with no load still drifts. The Miller capacitor's GATE plate
is cut at GATE's operating level, and the switch's PMOS is regular-threshold so that it keeps
the plate's charge while GATE stands at VIN (an lvt one returned about 7 pC into the output
within 2 us). The hold state has no bleed, by choice. A bleed from VOUT that tracks
the leakage must draw it from the output, where the hold state allows 1 uA (row
off_core_current), and the one we tried, a scaled copy of a pass finger, drew three times the
array's leakage because its drain sits higher, and pulled the held output down to 0.33 V at
fs_hot (doc/review/offstate_attempt_2.txt). Hold is meant for a rail whose load draws more than
the leakage while it is off, or for a short hold before a re-enable. Where neither applies,
DISCH = 1 gives a defined output.

At an enable after a 1 us hold with no load, VOUT rises 109.1 to 143.8 mV above its final value
(row reenable_peak, highest at ss_cold) and comes within 12 mV of it 1.2 to 3.3 us after the
enable. It falls at most 14.8 mV below its value at the release (row reenable_drop, ss_cold),
most of which is the disable lift going back. With 0.1 mA the output sags to 0.76 to 0.79 V in
the hold and rises from there without passing its final value. The figures are from the signoff
run with the blocks extracted. The rise is the boost amplifier's start, whose reference diode
carries the release-kick capacitor and comes up after the feedback diode.

The current into each pin while off, with no load, is below, settled 1 ms after the disable
edge (make review, offstate_corners.txt, blocks extracted; magnitudes). The controller's share is
0.737 uA at every corner, from the kit's tt Liberty, and is added in the last column. At the hot
corners most of the VIN current is the core's own leakage. The pass array adds 1.2 uA into the
discharge switch at ff_hot.

.. list-table:: Pin currents while off, hold state (DISCH = 0)
   :header-rows: 1

   * - Corner
     - VIN (uA)
     - VREF (pA)
     - EN (pA)
     - DISCH (pA)
     - TRIM0 to TRIM3 (pA)
     - VOUT (uA)
     - With the controller (uA)
   * - tt
     - 0.004
     - 0.91
     - 0.06
     - 0.01
     - 0.01
     - 0.000
     - 0.741
   * - ss_cold
     - 0.000
     - 0.84
     - 0.43
     - 0.01
     - 0.01
     - 0.000
     - 0.737
   * - ff_hot
     - 3.73
     - 13.8
     - 1.12
     - 0.00
     - 0.00
     - 0.000
     - 4.47
   * - fs_hot
     - 1.50
     - 13.8
     - 0.14
     - 0.00
     - 0.00
     - 0.000
     - 2.23
   * - ss_hot
     - 0.089
     - 16.3
     - 0.07
     - 0.01
     - 0.03
     - 0.013
     - 0.839

.. list-table:: Pin currents while off, discharge state (DISCH = 1)
   :header-rows: 1

   * - Corner
     - VIN (uA)
     - VREF (pA)
     - EN (pA)
     - DISCH (pA)
     - TRIM0 to TRIM3 (pA)
     - VOUT (uA)
     - With the controller (uA)
   * - tt
     - 0.004
     - 0.96
     - 0.00
     - 0.00
     - 0.00
     - 0.000
     - 0.741
   * - ss_cold
     - 0.000
     - 0.91
     - 0.00
     - 0.00
     - 0.00
     - 0.000
     - 0.737
   * - ff_hot
     - 4.23
     - 31.2
     - 1.35
     - 0.00
     - 0.01
     - 0.000
     - 4.96
   * - fs_hot
     - 1.91
     - 14.7
     - 0.14
     - 0.00
     - 0.01
     - 0.000
     - 2.65
   * - ss_hot
     - 0.114
     - 14.7
     - 0.20
     - 0.00
     - 0.01
     - 0.000
     - 0.851

After 1 ms in the hold state with no load the output stands at 1.65 V at ff_hot, 1.27 V at fs_hot
and 1.26 V at ss_hot, charged by the pass array's leakage, which sets the pass array's share of the
VIN current there.

Controller
----------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Notes
   * - trim
     - 4
     - 8
     - Written from TRIM_DATA when TRIM_WE is high at a CLK edge.
   * - disch
     - 1
     - 1
     - Written from DISCH_DATA when DISCH_WE is high at a CLK edge; drives the macro's DISCH.
   * - release synchroniser
     - 2
     - 0
     - Clears asynchronously while EN is low, PD is high or RST_N is low.
   * - ready count and READY
     - 10
     - 0
     - Counts from the synchronised release; clears with the synchroniser.

The core enable is EN and not PD, with no clock on the path. The clock passes the kit's
integrated clock gate, enabled by the core enable, a trim write or an off-state write. The routed controller meets
timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate:
worst setup slack 3.01 ns and hold slack 0.15 ns, with no routing violation (signoff run,
ctrl_flow). Its benches run 98 checks and none fails: 56 in the self-checking testbench of the
RTL (trim and off-state writes in every mode, each write offering the other register the
opposite value, PD entry and exit, a 10 ns PD pulse between two clock edges, and a PD pulse
inside the 400-clock count, after which READY must wait a whole count again) and 42 in the
testbench around the regulator model (trim writes while regulating, EN low while READY is high,
a reset with PD low). The reset test runs 108 controller instances over nine input cases and finds no
unknown output.

Real-number model
-----------------

model/flareg_model.sv is a SystemVerilog real-number model for chip simulation. Its states are
VOUT, GATE, VC, the mirrored M1 current with the mirrors' delay, the bias and soft start, and the
slew sink's own three: the sink's source node on Ct1, the Ct2 mirror's diode and the sink's gate
with its lag. It has the 1 ohm supply feed, the low-I1 pull-down, Ib, the kick from VOUT into
the amplifier with its own share for each sense, the trim, the enable and both off states.
Its parameters come from block simulations that the model bench runs on the extracted blocks at
the same corner. ``make model`` runs the bench at the five corners and keeps each corner's fit
in model/params/CORNER.svh, a macro of parameter overrides::

    `include "model/params/ss_hot.svh"
    flareg_model #(`FLAREG_MODEL_PARAMS) regulator (.vdd, .vref, .iload, .en, .disch, .trim,
                                                     .vin, .vout, .vgate, .vc, .iq, .ipass);

The model's default values are the fit at tt. GATE and VC stay between VSS and VIN, and the
bias falls to zero over about 10 mV of VIN below the beta multiplier's start (0.95 V at tt,
1.37 V at ss_cold). While EN is low the divider, M1 and the replica draw nothing and the Miller
capacitor is out of VOUT's equation. DISCH high adds the discharge switch (57 ohm at tt,
5.6 mA at 1.2 V), and DISCH low leaves only the pass array's leakage on the output. An
unknown or floating EN, DISCH or TRIM bit gives NaN on every output and holds the states until
it is known again. The iq output is the core's own current, so the supply current is iq plus
ipass.

.. list-table:: Model against the extracted blocks at tt (model bench, signoff run)
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Undershoot, 1 to 20 mA (mV)
     - 98.1
     - 102.9
   * - Overshoot, 20 to 1 mA (mV)
     - 186.8
     - 131.8
   * - Recovery after the rising step (ns)
     - 83.7
     - 66.8
   * - Recovery after the falling step (ns)
     - 249.2
     - 111.7
   * - VOUT at 1 mA, settled (V)
     - 1.19662
     - 1.19642
   * - Supply current, no load (uA)
     - 219.8
     - 224.8
   * - VOUT 10 us after a 10 us dip of VIN to 1.0 V (V)
     - 1.196619
     - 1.196615

The undershoot agrees within 4.8 mV at tt (signoff run; row model_undershoot, 20 mV, at tt)
and within 14.8 mV at tt, ss_cold and ff_hot, but not at ss_hot (31.1 mV) or fs_hot (30.7 mV),
where the model's undershoot is the larger (make model, doc/review/model_corners.txt); make
model therefore fails and model/params still holds the fits made at L = 0.15 um. The settled
output agrees within 1.7 mV at every corner (row model_dc_error, 2 mV). The overshoot is 32 to
110 mV too large and the recovery after the falling step 1.8 to 4.4 times too long (8.5 times at
fs_hot), because the amplifier is first order. At fs_hot the recovery after the rising step is
8.8 times too long as well (1493 against 170 ns), and at the other corners it is 1.0 to 1.6
times the transistors' figure (make model, model_corners.txt). Use the model for the deviation
of the rising step at tt, ss_cold and ff_hot, DC, start-up and the off states, not for settling
within 12 mV after a step. The supply current with no load is 2 to 10 % low at four corners
(ss_cold the lowest), because the model keeps M1 at its 1 mA current while the transistors'
rises with no load; the ss_hot fit gives 446.4 against 323.4 uA, 38 % high, not traced.

Plain FVF baseline
------------------

A plain FVF with the same pass array, control stage and bias, M1's gate held at a fixed
0.595 V, and no boost amplifier or slew boost. Both columns come from ``make baseline`` on the
schematics at tt, the DC error at every corner: the plain FVF from doc/review/baseline.txt and
baseline_dc_corners.txt, flareg from baseline_flareg.txt and baseline_flareg_dc.txt.

.. list-table::
   :header-rows: 1

   * - Figure
     - flareg
     - Plain FVF
   * - DC error at 1 mA, tt / ss_cold / ff_hot / fs_hot / ss_hot (mV)
     - -2.3 / -1.8 / -0.7 / -1.2 / -4.8
     - -1.8 / +159.0 / -182.1 / -274.6 / -48.9
   * - Load regulation, 1 to 20 mA (mV/mA)
     - 0.151
     - 0.329
   * - Undershoot (mV)
     - 96.4
     - 260.9
   * - Overshoot (mV)
     - 105.3
     - 239.3
   * - Recovery after the rising / falling step (ns)
     - 63.8 / 118.0
     - 245.8 / 420.4
   * - Phase margin at 0.1 / 1 / 20 mA (deg)
     - 71.8 / 64.9 / 83.2
     - 44.1 / 81.3 / 89.8
   * - Supply rejection at 10 kHz / 1 MHz, 20 mA (dB)
     - 49.9 / 11.8
     - 28.6 / 8.8

The baseline's reference is set at tt, so its error there is small by construction; nothing
corrects M1's Vsg at the other corners.

Layout
------

The IP is one cell, flareg, of 272.1 by 403.8 um (109,881 um2, signoff run on
signoff/flareg_ip.toml, figure flareg.area_um2), within the 110,000 um2 budgeted. The core
stands at the top, 272 by 363 um (98,663 um2), and its 37 MIM units of 30 um take about
42,000 um2 of it. Below it a routing channel of metal 3 joins the core's port columns to a strip
holding the divider (123.4 by 31.1 um, 3,842 um2, with the input buffers of EN and TRIM0 to
TRIM3 beside its upper switch) at the left and the pass array (121.0 by
25.8 um, 3,122 um2) at the right (layout, figures flareg_divider.area_um2 and
flareg_pass.area_um2 of the signoff runs on their own configurations). VIN and VOUT leave on the pass array's straps at the right edge,
and the core's VIN and the VOUT that the divider and M1 sense are taken from those straps at the
pin end, so no strap drop at 20 mA lies inside the loop. The straps are 12 um of metal 3 and
metal 4 each, sized for 20 mA at 125 C, with about 0.24 ohm end to end (worked out by hand,
because extraction is capacitance only).

The pins, from build/layout/flareg.lef (``make layout``; origin at the lower left corner):

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position (um)
   * - VIN
     - right
     - met4
     - x 270.1 to 272.1, y 0.5 to 11.5
   * - VOUT
     - right
     - met4
     - x 270.1 to 272.1, y 12.9 to 23.9
   * - VSS
     - left
     - met3
     - x 0 to 10, y 0.5 to 31.4
   * - VREF
     - left
     - met3
     - x 0, y 32.6 to 33.0
   * - DISCH
     - left
     - met3
     - x 0, y 33.3 to 33.7
   * - EN
     - left
     - met3
     - x 0, y 34.0 to 34.4
   * - TRIM0 to TRIM3
     - bottom
     - met4
     - y 0, x 125.7 to 126.1, 130.3 to 130.7, 134.9 to 135.3 and 139.5 to 139.9

Route capacitance, each net's capacitance in the whole IP's extraction less its capacitance in
the three blocks' own extractions (``make routes``, doc/review/route_caps.txt), against the
estimated wire loads that the schematic top held before the IP was drawn:

.. list-table::
   :header-rows: 1

   * - Net
     - Routes, extracted (fF)
     - Estimate before (fF)
   * - GATE
     - 35.9
     - 200
   * - VOUT
     - 62.8
     - 500
   * - VFB
     - 10.2
     - 30

The estimates were larger than the routes because the pass array was expected to be fed across
its length; the drawn array carries its own gate tree and straps, whose capacitance (161 fF on
GATE and 516 fF on VOUT) is in its extraction. The controller block, 2,500 um2 routed, is placed
beside the IP on the chip and is not part of the cell.

Curves
------

.. figure:: plots/loadstep_tt.png

   Load step 1 to 20 to 1 mA in 20 ns at tt (make plots).

.. figure:: plots/startup_tt.png

   Enable start-up at tt (make plots).

.. figure:: plots/loop_tt.png

   Main-loop gain and phase at 0.1, 1 and 20 mA at tt, blocks extracted (make plots).

.. figure:: plots/psr_tt.png

   Supply rejection at 20 mA at tt, blocks extracted (make plots). It falls below 0 dB near
   20 MHz, where ripple on VIN reaches VOUT slightly amplified.

.. figure:: plots/wakeup_tt.png

   Wake-up from power-down with READY at tt (make plots).

.. figure:: plots/layout_ip.png

   The whole IP: the core above, the divider and the pass array below it (make plots).

.. figure:: plots/layout.png

   The drawn core (make plots).
