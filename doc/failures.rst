Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix that
stands in the sources now. Figures are from schematic runs at tt unless a corner is named.

Main loop unstable without a Miller capacitor
---------------------------------------------
The first closed loop, with the GATE capacitance alone as the dominant pole and K = 1, oscillated
at 20 mA (1.7 V peak to peak) and rang at 0.1 mA. Tian's method at the pass gate gave phase
margins of -14, -51 and -65 degrees at 0.1, 1 and 20 mA, with crossovers of 17 to 67 MHz against
an output pole of a few MHz. Because the GATE-only crossover follows gmP, no GATE capacitance
serves all three loads. The fix is a 30 pF MIM capacitor from VOUT to GATE and K = 0.5, which
gives 52, 53 and 93 degrees.

Ahuja compensation weaker than Miller here
------------------------------------------
A capacitor from VOUT into the source of a common-gate device on GATE (the Ib cascode, 5 to
20 pF) and a capacitor into the M1 cascode node both lowered the margin instead of raising it.
The common-gate source pole gm/Cm sits at a few MHz with tens of uA of bias, and the M1 path
adds two mirror poles. These were dropped for the plain Miller capacitor.

Low boost-amplifier gain
------------------------
The first amplifier had A0 of about 4.5 instead of 12, because its W/L = 20 pair ran in moderate
inversion (gm/I = 11) and the replica carried 1.9 uA. The pair was widened and the replica current
lowered, which gives A0 near 18.

Amplifier output device out of saturation at ff, 125 C
------------------------------------------------------
VOUT settled 19 mV low at ff_hot. The tail sat only 0.46 V above VREF while VC rose to 0.89 V, so
the pair device on the output side had 0.18 V across it and an output conductance of 30 uS. M1
was made narrower (its Vsg rises by about 60 mV) and the pair smaller, and the error at ff_hot
fell to about 7 mV.

Start-up bench drove VOUT below ground
--------------------------------------
With EN low, the bench's ideal 1 mA current sink pulled the disabled output to -2.2 V, and the
start-up time read 6.5 us. A real load draws nothing from an unpowered rail, so the start-up and
function benches now draw their set current only above 0.3 V.

Open-loop start-up
------------------
Until VFB reaches VREF the amplifier holds VC at its upper rail and M1 is off. A soft start
(190 kohm and 5 pF on the amplifier's copy of VREF, reset while EN is low) keeps the loop closed
through start-up. With the first, bang-bang form of the pull-down below it still rose 52 mV at
tt; now no start-up rises more than 1 mV above its final value.

Recovery after a rising step limited by the Miller capacitor
------------------------------------------------------------
After the 1 to 20 mA edge VOUT came back at only 0.3 V/us and took 525 ns to enter the 12 mV band.
M1 is cut off in the dip, so Ib alone (15 uA) must move the 30 pF capacitor's charge as GATE moves
from 1.07 to 0.75 V. A pull-down on GATE that acts only while I1 is low was added (see the next
entries for its final form). The recovery fell to about 70 ns.

Limit cycles from the large-signal boosts
-----------------------------------------
The first pull-down was a current comparator (a copy of I1 against a threshold current) driving
a wide NMOS on GATE, a bang-bang device. With its threshold at 17 uA of I1 the loop fell into a
limit cycle at 0.1 mA (about 170 mV peak to peak) that the small-signal margin did not show. At
8 uA it passed every row, but an enable start-up with no load ended in a sustained 400 ns
relaxation cycle of 190 mV, while a run started from the operating point sat still at the same
load. The comparator node now feeds a diode, so the pull-down is a multiple of the shortfall of
I1 below its threshold. With a multiple of 20 (at most 100 uA) the no-load start-up settled, but
after the rising step at 20 mA the pull-down kept pulsing and VOUT rang by 14 mV peak to peak for
500 ns. A multiple of 10 (at most 50 uA) halves that ringing.
The no-load start-up stands as a row of its own (startup_noload) at every corner.

Release overshoot
-----------------
The release was pulled up by K I1 alone, and M1 (W = 12 um) gave at most 360 uA with VC at its
rail, so VOUT rose 203 mV at tt and 237 mV at ff_hot. Attempts that failed:

- A current comparator that turned on a PMOS pull-up on GATE when I1 exceeded twice its standing
  value set up a limit cycle at 20 mA.
- A regular-threshold PMOS beside the mirror output conducted at the operating point at
  L = 0.15 um and oscillated. At L = 0.3 um it cut the overshoot only to 199.5 mV at tt.
- A resistor of 1 to 4 kohm in series with the Miller capacitor lowered the overshoot but took
  the 20 mA margin to 11 degrees and below, because it adds a pole at 1/(Rz CG) under the
  70 to 110 MHz crossover there.
- A smaller Miller capacitor (20 or 24 pF) left 186 to 225 mV and took the 1 mA margin below
  45 degrees.
- A wider M1 no longer matched the amplifier's replica, and the function error reached 37 mV at
  ff_hot.

The fix is a regular-threshold pfet_01v8 (W = 40 um, L = 0.2 um) on M1's gate with its drain on
the NMOS mirror diode. Its Vsg at the operating point is 0.45 to 0.8 V, below threshold, and when
the amplifier drives VC to its rail it adds 0.5 to 1 mA. K was moved into the NMOS mirror (2:1)
so that the PMOS diode carries I1/2, and Ib was doubled to 16 uA so that I1 falls less while the
slew block's standing sink is cut after a rising step. The overshoot is now 159 to 173 mV and
the recovery after a rising step 77 to 124 ns. L = 0.15 um for the new device leaked 30 uA at
ff, 125 C; L = 0.2 um leaks about 10 uA, which costs 3 degrees at 1 mA there.

Bias start-up measure
---------------------
- A dot measure cannot use another measure's result in its val, and ngspice stopped with
  "Undefined parameter". The bias bench's measures moved into a control block, where the target
  is built with let.
- The first start-up device (W = 1, L = 1) kicked the unit current to about 7 times its final
  value for 10 ns, and t_start was read on that spike (6 ns). A weak device (W = 0.42, L = 8)
  cut the peak to 1.1 to 1.9 times, with start-up still under 0.1 us.
- A core stuck at zero current ends near 1 pA, so 90 % of the final value was met at once. The
  target has a floor of 1.8 uA, so that a dead core makes the measure fail.
- With MP2 equal to MP1 the NMOS unit read 3.5 % above the PMOS unit at tt, because MP2 runs at a
  larger Vsd and L = 1 devices show channel-length modulation. MP2 was narrowed to 7.7 um.
- The 1 nH supply inductor left a 0.15 % ripple on the block's current, so single-point final
  values jittered. They are averaged over the last microsecond.

Slew boost strength
-------------------
- The secondary path first gave only 128 uA of peak sink at tt. A pfet_01v8 mirror stays in
  moderate inversion even at W/L = 240 and gains only about 2.4 times for 52 mV, and a
  weak-inversion diode at Mt1's gate squashed the lift logarithmically. Current is now
  subtracted at that node so the diode keeps 10 uA, and 15 kohm in series turns the dip current
  into a linear lift (A_T near 9). The peak is about 1 mA at tt and 615 uA at ff, 125 C.
- A bias unit on node S needs about 0.15 V of drain and gave only 75 to 85 % of its current with
  S near 0.1 V (4.6 uA at ss, -40 C). A wide weak-inversion diode with a 10 % wider copy now
  sets the standing current, which holds 9 to 11 uA at every corner.
- Subtracting copies of bias units spread the diode current from 6 to 12 uA over corners,
  because the mirror's drain-voltage error was multiplied by three. Copies of a replica PMOS
  whose drain sits near the same node now remove it once.
- The replica subtraction followed node P during a dip and removed two thirds of the dip
  current (1070 down to 510 uA). A 100 kohm filter on the replica sink gates holds it for about
  100 ns.

Boost amplifier out of headroom at the skew corners
---------------------------------------------------
At fs, 1.62 V, 125 C the amplifier's tail sat at VREF + Vsg of the lvt pair, 0.97 V, and its
output at VOUT - Vsg1, 0.80 V, so the output-side pair device had 0.17 V across it. The boost
gain fell to 6.7 dB, and overshoot (209 mV), both recoveries and psr_10k (26.7 dB) failed. The
pair's drains now run into NMOS diodes, and the output is folded back by an NMOS copy and a
PMOS mirror (a current-mirror amplifier with the M1 replica as its load). On the way:

- With regular-Vt diodes of W/L = 2 the drains sat at 0.75 V at fs_hot and the pair had only
  85 mV. lvt diodes of W/L = 8 sit near 0.52 V at every corner.
- With the pair's wells on VIN the tail device had 0.23 V at sf, -40 C; with the wells on the
  tail both the pair and the tail device keep 0.28 V at their worst corners.
- A PMOS mirror on VIN turned the supply into output current through its drain-source change
  and cost 13 to 17 dB of psr_10k. It now runs from VOUT, and psr_10k is 44 dB or more.
- At W/L = 2 the lvt PMOS mirror needed 0.9 V of Vsg, which left its diode's NMOS copy in the
  triode region, and VOUT settled 33 to 41 mV low at fs_hot. At W/L = 32 it runs in weak
  inversion and VOUT is within 5 mV.
- Halving the replica current doubled the boost gain but took the main-loop margin at ss_hot,
  1 mA from 44 to 38 degrees. It was put back.

Recovery creep after a rising step
----------------------------------
After the 1 to 20 mA edge the slew block's source node stays lifted for about 600 ns while its
10 uA sink recharges Ct1, so K I1 loses the slew block's standing share. With the folded
amplifier's lower gain VOUT sat 15 mV low at fs_hot and recovery_up took 711 ns. A diode to
discharge the source node helped little (555 ns). The low-I1 pull-down's threshold was raised
from 17 to 29 uA of I1, two thirds of its standing value, so that it stands in for the cut
sink. recovery_up is now under 200 ns at every corner.

Release slower with the folded amplifier
----------------------------------------
The folded amplifier can sink at most 20 uA from VC, against 30 uA before, and overshoot rose
to 190 mV at tt and 240 mV at fs_hot. A 1.8 pF capacitor from VOUT to DL (the release kick)
lifts the diode node when VOUT rises, so the NMOS copy pulls VC down within a few ns. Two units
(3.6 pF) are used.

Main-loop margin at ss, 1.62 V, 125 C
-------------------------------------
The margin at 1 mA was 40.4 degrees in the first circuit and 42 to 44 degrees after the amplifier
was folded. More Miller capacitance raised it (22 units gave 49 degrees) but slowed the release
past the overshoot limit at fs_hot (201 mV). 50 kohm and 0.25 pF in series from VC to VSS raised
it by 9 degrees at the same Miller capacitance, and let the Miller capacitor come back to 18 and
then 16 units.

Boost loop ringing during the soft start
----------------------------------------
Between 2.8 and 4 us of the enable start-up at tt, VC rang at about 12 MHz with 126 mV peak to
peak and VOUT rose in steps. The loops' margins at fixed points along the ramp were 58 degrees
or more for the main loop and 103 degrees or more for the boost loop (doc/review/ramp_margins.txt),
so the ringing is a large-signal effect of the ramp. A copy of the start-up deck with 2 pF on VC
did not ring, which placed it in the boost loop. Removing the low-I1 pull-down, the slew sink,
the release boost or the release kick in turn did not stop it. 0.25 pF behind 50 kohm on VC
does. Later changes for the extracted core (a wider release boost, faster FVF mirrors and a
pull-down of 15 times the shortfall) brought the ringing back at 10 MHz with 100 mV on VC at
ss_hot. The pull-down's multiple was its trigger: at 5 times, with the damping capacitor raised
to 1 pF, VC departs from its own 200 ns average by less than 8 mV at every corner on the
extracted core.

No-load enable overshoot at ff, 125 C
-------------------------------------
While disabled, the pass array's leakage charges an unloaded output to 1.31 V at ff_hot, and VC
sat at VOUT through the replica. At the enable M1 was off, so Ib and the low-I1 pull-down drove
GATE down and VOUT rose 257 mV above its final value. VC was then held at VFB while disabled,
near its regulated value whenever the output is charged. That turned M1 on while disabled, and a
charged output then drew 19 uA through M1 while the NMOS mirror pulled 14 uA from VIN through
the disable switch on D3. Cutting M1 with its cascode gate on ENB stopped both, but VC then rose
to 1.09 V at the enable at ff_hot and the no-load overshoot came back (138 mV). D2 is now held at
VSS while disabled instead, which stops the mirror and leaves M1 to discharge the output: 4 nA
from VIN at tt with the output held at 1.2 V, and no enable overshoot at ff_hot. VC is now held
at VSS in the discharge state only and keeps its own value in the hold state (see Re-enable
from a held output rising above its final value).

Re-enable with a charged output
-------------------------------
The first circuit reset the soft start to VSS while disabled, so on a re-enable after 1 us the
amplifier drove VC to ground, and M1 and the release boost pulled VOUT from 1.22 to 0.81 V. With
the ramp following VFB the fall was still 87 mV at tt with no load and 269 mV at ss_cold with
0.1 mA on the schematic (291.5 mV on the extracted core). When GATE returned from VIN to its
operating level, the Miller capacitor coupled about 0.14 of that swing onto VOUT before the
pass array conducted. The Miller capacitor's GATE plate is now cut while the output is held
(the hold state below), so GATE moves alone and the plate keeps its charge. With 0.1 mA the
fall is now at most 1.3 mV at every corner on the schematic. The records are
doc/review/offstate_attempt_1.txt to _3.txt, and what is left is the leakage case under
"Held output lifted by the pass array's leakage".

Output undefined while disabled
-------------------------------
GATE's return to VIN lifted VOUT by up to 102 mV through the Miller capacitor at ss_cold, and
M1, with its gate held at VFB, then drained the output at up to 46 uA at ff_hot. The off state
is now defined by DISCH. With DISCH high an NMOS switch of about 150 ohm discharges the output
and holds it at VSS. With DISCH low the Miller plate is cut, M1's cascode gate goes to VIN, the
release boost's gate goes to VOUT, the amplifier's replica is cut and its feedback mirror's gate
goes to VOUT, so the core draws at most 0.41 uA from a held output (fs_hot, schematic).

Ramp and VC held through the tracking window
--------------------------------------------
With the string cut while disabled, VFB drifts on leakage (from 0.598 to 0.473 V in 1 us at
ss_hot), so the soft-start ramp must follow the reconnected divider for a while after the
enable. The first version held both the ramp and VC on VFB for that time. The amplifier's
output then drove VFB through VC's switch, VFB stood 85 mV above VOUT/2, and VOUT fell 35 mV
after the re-enable at ss_hot. VC is now released at the enable and only the ramp follows VFB
for about 300 ns (5 mV at ss_hot).

Replica feeding VFB in the hold state
-------------------------------------
Leaving the amplifier's M1 replica connected in the hold state kept VC and VFB near their
regulated values, and the re-enable fell at most 64 mV, but the replica drew 2.6 uA from the
held output at ff_hot and 2.4 uA at fs_hot through VC's switch and the VFB hold diode, over the
1 uA row. The replica is cut by a PMOS switch on HOLD.

Held output lifted by the pass array's leakage
----------------------------------------------
With DISCH low and no load, the pass array's leakage at ff_hot and fs_hot (16.3 and 5.1 uA at
1.2 V) charged the held output by about 62 and 20 mV/us, to 1.79 and 1.42 V after 20 us. The
hold-state lift row read 127.9 and 59.5 mV on the schematic in its 2 us window, and after a 1 us
hold the regulator returned the lifted output to 1.2 V, which the re-enable row counted as a
74.9 mV drop. A bleed that tracks the leakage met the lift but drew 47 uA from the held output
and let it fall to 0.33 V, and was dropped. The pass array now has L = 0.18 um and leaks 0.32 uA
at ff_hot, so the held output drifts by about 2 mV/us there. What is left of both rows is the
Miller plate below.

Miller plate drifting to VIN in the hold state
----------------------------------------------
With the pass array at L = 0.18 um the lift in the hold state stayed at 32.5 mV (ff_hot) and
38.2 mV (fs_hot) with no load. A trace of the disable edge (doc/review, disable_trace.txt and
disable_blocks.txt) showed that the edge itself adds at most 4.6 mV within 200 ns and that the
rest comes later from the Miller capacitor. Its GATE plate is cut 1.5 to 2.1 ns after the EN pin
falls, at GATE's operating level (1.60 V at ff_hot, 1.27 V at fs_hot), and the open lvt switch
then leaks it towards GATE, which stands at VIN. In 2 us the plate rises to 1.95 and 1.62 V and
returns 7.6 and 7.2 pC into the held output. At the enable the plate, now near VIN, is joined to
GATE again as GATE falls to its operating level, and VOUT follows through 29 pF, which is the
re-enable drop (83.3 mV at fs_hot). The longer pass channel made it worse because it puts GATE's
operating level further below VIN (Vsg 0.38 V against 0.19 V at ff_hot with no load). With the
switch drawn as regular-threshold devices of L = 0.5 um in a scratch copy of the schematic, the
lift fell to 0.05 mV and the re-enable drop to 8.6 mV at ff_hot and fs_hot, but that switch must
still close at ss_cold, where GATE idles near 0.8 V. The switch's NMOS stays lvt for that, and
only the PMOS, which sits at Vsg = 0 in the hold state, is now regular-threshold. At its old
40 um the margin at 1 mA fell to 37.8 degrees at ss_hot, because the regular PMOS conducts less
where GATE sits at 1 mA and the switch's resistance moved the Miller zero; at 160 um the margin
is 56.2 degrees there. The lift fell to 15.2 mV at worst (ss_cold) and 2.4 mV at ff_hot and
fs_hot, and the re-enable drop to 27.5 mV at ff_hot (doc/review/offstate_attempt_5.txt), which
the amplifier's start change under Re-enable from a held output rising above its final value
took to 2.4 mV.

Model case at ss_hot after the pass array change
------------------------------------------------
With the pass array at L = 0.18 um, make model's fit at ss_hot failed the model's own check that
the output comes back within 10 mV of its earlier value 1 us after unknown inputs are known again
(1.274 V against 1.182 V). The cause was not traced, so model/params keeps the fits made at
L = 0.15 um. In the latest make model that case passes at every corner, and the undershoot
misses instead: the model's load-step undershoot is 31.1 mV from the transistors' at ss_hot
(152.5 against 121.4 mV) and 30.7 mV at fs_hot, against 20 mV (doc/review/model_corners.txt).
make model on the circuit before the start balance unit gave 31.1 and 30.65 mV, so the
miss came with an earlier change; it is not traced either, and make model's gate keeps failing
on it. At tt, where the specification sets the row, the undershoot agrees within 4.8 mV.

Pass unit width truncated to whole microns
------------------------------------------
layout/pass.tcl took a finger's width as the unit's W over its finger count in Tcl's integer
arithmetic. At 100 um and 20 fingers that was exact, but at 115 um it drew 5 um fingers, and
signoff's LVS caught 1200 um in the layout against 1380 um in the schematic. The division is now
done in floating point.

Extracted core slower on the release
------------------------------------
The first extraction put overshoot at fs_hot at 217 mV against 190 mV on the schematic. Removing
the parasitic capacitors of one net at a time from the extracted netlist showed VC to be the
most sensitive (12 mV for its 97 fF), because the VFB and VC_AMP port columns ran side by side
for 350 um and VC sees VFB's coupling multiplied by the amplifier's gain. VFB now stands at the
other end of the columns and the VC columns stop where their blocks end, which leaves 60 fF on
VC_AMP and 29 fF on VC_M1. A release boost of 80 um, a PMOS mirror of 20 um in the FVF stage
and an NMOS mirror of L = 0.35 um then brought the extracted overshoot at fs_hot to 192 mV,
with 48 degrees at ss_hot, 1 mA.

Layout
------
- A 15 um finger of the low-I1 pull-down left its far end more than 15 um from the row's taps
  (LU.2). It is drawn as three 5 um units.
- A damping capacitor drawn larger than the script's fixed plate offsets left its top plate
  open. The offsets now follow the capacitor's size.

VFB climbing while the divider is cut
-------------------------------------
In power-down both ends of the divider open, so that neither VIN nor the output feeds it. The
core still ties VC_AMP and the soft-start ramp to VFB while disabled, and its M1 replica feeds
VC_AMP from VOUT, so with the string open VFB climbed towards VOUT: 0.77 V at tt and 1.87 V at
ff_hot after 40 us. An enable then restarted the ramp above VREF and VOUT rose to 1.51 V at tt
and 1.98 V at ff_hot. A switch and an NMOS diode of the replica's size now hold VFB at VSS plus
one Vgs while disabled, which keeps it below VREF (0.36 to 0.51 V after 40 us over the five
corners), and the re-enable peaks at 1.197 to 1.207 V. Cutting the top alone was worse: the
replica discharged VOUT by about 270 mV in 1 us. Cutting the replica's source in the core while
disabled would let the string float on its MIM alone, but needs the drawn core changed, and was
not done.

Model gate lift fitted on the static mirror
-------------------------------------------
The slew block's gate lift was first fitted from a slow sweep of the Ct2 mirror's diode node
with the mirror ratio of 3, and the model's sink peaked at 0.5 mA where the transistors gave
0.96 mA under an 8 mV/ns ramp. In the slow sweep the replica sink XMB4 follows the diode through
its 100 ns gate filter, so G1 sees one unit of the diode's change, not three. G1's load is now
fitted against I0 plus one unit, and the model applies three units in a dip. The sink's error
fell from 24 to 10 % of its peak at the fitting ramps, and from 23 to 8 % at the check ramp.

Model release too slow
----------------------
The first model overshot by 217 mV where the transistors gave 150 mV, and recovered in 362 ns
instead of 68 ns after the rising step. It took the kick from VOUT into the amplifier as one
coefficient, measured with VOUT falling, and a fixed 5 ns mirror delay. The kick is one-sided:
a falling VOUT can only cut XMNO off, while a rising one turns it hard on, so VC falls within a
few ns. Each sense is now measured on its own, and the mirror delay comes from a step of M1's
Vsg. The model's overshoot is now 174 mV and its recovery 139 ns (model bench at tt).

Model pass array with a linear output conductance
-------------------------------------------------
At 20 mA the pass array is near the linear region with 0.6 V across it, and a factor of
(1 + lambda Vsd) fitted over 1 to 30 mA came out at 1.0 per volt, which let the model's pass
current grow too fast as VOUT fell. The model now uses the EKV forward current less the reverse
current, fitted on sweeps at two output voltages.

Model NaN on a supply ramp
--------------------------
With VIN ramped from 0 to 1.8 V in 10 us and EN high, every output of the model was NaN from
1 us on, and at a fixed 1.0 V from 2.5 us. The bias rose whatever VIN was, GATE was not bounded,
and the supply's drop followed the pass current without limit, so below dropout the loop drove
GATE without end. GATE and VC are now held within VSS and VIN, the bias follows VIN over the
core's headroom, and VIN moves half way to its target each step. The model bench runs the ramp,
a fixed low supply and a 10 us dip to 1.0 V (against benches/brownout.sp on the transistors),
and none gives a NaN at any corner (make model).

Model supply current counted twice
----------------------------------
The model took its supply current from the no-load operating point's total, which already held
the pass current that feeds M1, the replica and the divider, and added the pass current again:
315.5 uA against the transistors' 228.6 uA at tt. I_CORE is now the core's own current beside
the pass array, the transistors' no-load supply current less the pass array's share at the
operating point, and the model bench prints its no-load total beside
the iq bench's deck.

Model slew sink subtracted twice
--------------------------------
The standing sink on GATE was fitted with the slew block running and the slew sink was then
subtracted again, so the settled model sat 5.6 mV high at tt, 1 mA, with M1 at 53.5 against
41.3 uA. The standing sink is now fitted with the slew block's share taken out, and M1's
threshold is placed at the operating point; the model bench prints the settled VOUT and M1
current beside the transistors' (row model_dc_error).

Trim search without the DISCH pin
---------------------------------
benches/trim.tcl writes its own deck, and its instance of flareg kept the old pin list when DISCH
was added, so every trim sample stopped with "too few parameters" and trim_residual had no value
in the sign-off run. The deck now names DISCH, which benches/supply.inc drives at its reset value.

Pass array gate pads under the minimum metal area
-------------------------------------------------
The first drawn pass array failed DRC on 120 pieces of m1 under 0.083 um2 (met1.6). At
L = 0.15 um the kit's generator contacts the gates of a multi-finger device from alternate
sides, and the bottom pads, joined to nothing, are 0.067 um2 each. The top pads were already
joined by the unit's m1 gate bar. An m1 bar now joins the bottom pads of each unit as well.

Pass array guard ring corners
-----------------------------
The same run failed li.5 at the four corners of the n-tap ring, because the local
interconnect was drawn flush with the tap contact on every side. Each side's local
interconnect now reaches 0.08 um past its contact along its length, as in the core's ring.

IP routes painted into a block
------------------------------
The first whole-IP layout was written with its channel, pins and VC bar inside the pass array's
cell. The assembly read each block's port positions by loading that block as the edit cell after
the top cell had been opened, so every later paint went into the last block loaded, and the
written GDS held the pass array with the routes and no top. The script now reads every block's
outline and ports first and opens the top cell after that.

Divider strings at a width the kit cannot draw
----------------------------------------------
The divider's strings were res_high_po segments of W = 1 um, which the kit's Magic generator
does not draw (it offers 0.35, 0.69, 1.41, 2.85 and 5.73 um), so no layout could match the
schematic. The strings are now 1.41 um wide and 39.93 um long, which keeps the simulated segment
at 9.47 kohm and brings the strings' 3-sigma share of VFB from 2.2 to 1.5 mV. The divider,
trim, DC and model figures before and after are in doc/review/divider_width.txt.

Substrate strip against the upper switch's implant
--------------------------------------------------
The first sign-off of the drawn divider failed KLayout's psdm.1 (0.38 um) where the substrate
tap strips above and below the middle band ended 0.2 um short of XCT's VOUT well, whose P+
implant grows 0.125 um past the diffusion. Magic's rules did not flag it. The strips now stop
0.7 um before the well.

VSS pad against the wide-metal spacing
--------------------------------------
The first VSS pad of the whole IP, a 10 um block of metal 3 at the left edge drawn up into the
VSS track, failed met3.3c and met3.3d in Magic and m3.3cd in KLayout: metal 3 wider than 3 um
needs 0.4 um to unrelated metal, and the VREF track ran 0.3 um above the VSS track that the pad
had made part of its wide piece. The pad now stops 0.5 um below the track and joins it through
a 2 um neck.

Pass array fingers in every regulator bench
-------------------------------------------
With the drawn pass array in signoff/flareg.toml, Magic's extraction gave its 240 fingers as
240 devices. A load step took 85 s at tt against 38 s after the fix, and the regulator's
sign-off run was still in its spec stage after 20 minutes on six cores, which with the other
configurations would pass CI's half hour. The fingers share all four nets, so make extract
writes them back as one device of 240 fingers with the extracted capacitance, which signoff
matches against the schematic; the load step at tt moved by 0.004 mV.

Enable with no input threshold
------------------------------
EN drove the PMOS switches that tie GATE and the PMOS mirror to VIN. With EN high at 1.62 V from
a controller on its own logic rail and VIN at 1.98 V those switches stayed partly on, and VOUT
settled at 1.331 V with no load at ff_hot. DISCH and TRIM high at 1.62 V kept VOUT right but
added 6 to 11 uA of supply current. Every logic input now enters through a buffer on VIN whose
first stage has a high-threshold PMOS of 1 um length, off at a 1.62 V high with VIN at 1.98 V,
and the blocks see only the buffered levels (section Logic inputs of the datasheet).

Discharged output dragged below VSS at the enable
-------------------------------------------------
With DISCH high the Miller capacitor stays on GATE while the core is off, so it holds VIN with
VOUT at VSS. DOFF fell with EN, and GATE then fell about one threshold through 29 pF before the
pass array conducted, with nothing holding the output. VOUT went to -43 mV at tt and -92 mV at
ss_cold before it rose (signoff sim, extracted blocks). DOFF now rises with the disable as
before and falls with TRACK, 0.55 to 1.04 us after the enable, and the discharge switch was
widened from 4 to 12 um (57 ohm at tt against 171 ohm), because the Miller current through it sets the dip.
The lowest VOUT is now -6.0 mV (ss_hot, same runs). The pass array drives 3.5 to 7.0 mA into
the switch until TRACK falls, and a restart after 200 ns off now starts from VSS, which adds up
to 0.23 us to restart_time. A first version took DOFF from TRACK alone, which rises some ns
after the disable, and the disable lift grew from 1.5 to 8.8 mV at ss_cold. The runs are kept
in the design-review record startup_dip.

Re-enable from a held output rising above its final value
---------------------------------------------------------
After 1 us in the hold state with no load, a re-enable lifted VOUT 228.7 mV above its final
value at tt and 306.8 mV at ss_cold (signoff sim, blocks extracted), and the wake-up from a held
output through the controller rose 221.0 to 303.6 mV. The bias returns about 40 ns after the
enable, and the boost amplifier's DL, which carries the 3.6 pF release-kick capacitor, then came
up about 200 ns after DR. Meanwhile XMPO drove VC to VOUT, M1 cut off and the low-I1 pull-down
took GATE low. Two more start errors lay under it. VC was held at VFB while disabled, 0.15 V
above its regulated value at ss_cold and 0.3 V below it at fs_hot, and GATE comes back about
45 mV high when the pass gate's charge joins the cut Miller plate. The imbalance's pull on GATE
had hidden that second error at tt, ss_cold and ss_hot. Attempts, on the schematic after a 1 us
hold with no load:

- A switch joining DL and DR while TRACK is high. The peak fell to 10.1 mV at tt, but VOUT fell
  95.5 mV at tt, 102.6 mV at ff_hot and 98.8 mV at fs_hot, because nothing pulled GATE down
  while the ramp followed VFB. Dropped.
- The kick capacitor's lower plate cut and held in the hold state, so that DL starts charged.
  The peak was at most 89.6 mV, but the plate no longer took its charge out of the output at the
  disable, so the hold-state lift rose to 21.1 mV at ss_cold and the fall after the enable to
  21.1 mV at ss_cold and 30.9 mV at ss_hot. Dropped.
- A quarter of the kick capacitance switched from DL to DR through TRACK, which halves the
  imbalance, with VC left floating in the hold state. Every row held after 1 us, but after 5 us
  the lvt PMOS mirror, at Vsg = 0, had lifted VC from 0.72 V to VOUT at ff_hot and the peak was
  210.5 mV.

VC is now tied to VSS only in the discharge state and left alone in the hold state, so it keeps
its regulated value through a hold. The PMOS mirror's sources are cut from VOUT in the hold state
and its gate goes to them, so nothing lifts VC. One 1.8 pF MIM unit joins DR while TRACK is high,
which halves the start lag and leaves enough pull on GATE for the 45 mV. With the blocks
extracted the re-enable peak is 109.1 to 143.8 mV and the wake-up peak 120.0 to 148.6 mV, and the
fall after a re-enable with no load is at most 14.8 mV (ss_cold), so reenable_drop now holds at
ff_hot and fs_hot as well (signoff run).

Discharged start slowed by the VC switch
----------------------------------------
The first form of the hold-state change drove VC's switch to VFB from DOFF alone, which stays
high through the tracking window after a start from a discharged output. The amplifier's sink
then pulled VFB and the ramp to near 0 V through it, the ramp left from lower than before, and
every start-up took about 0.3 us longer (startup_time 6.90 against 6.60 us at ss_cold, signoff
run); make model's soft-start fit at ss_cold grew from 2.2 to 3.1 us, and the model's
brown-out case at ss_cold read VOUT before it had settled. The switch now ties VC to VSS while
DOFF is high. In the discharge state VFB follows the output to VSS anyway, and in the tracking
window VC no longer reaches VFB, so the discharged start is as before (schematic, startup
bench).

Start balance unit and the amplifier's height
---------------------------------------------
The balance unit stands in the first MIM column between the kick units' DL riser and the soft
start's risers, where the DL, VSS and VREFI tracks cross on metal 3. Drawn 0.4 um from the DL
tracks' ends, it failed capm.11 and capm.2b_a (1.34 and 1.2 um from a MIM to unrelated metal 3)
in Magic and KLayout. Moving the DL riser 1.4 um left cleared that, until one more device in the
NMOS row moved the damping capacitor's VSS bar onto the moved riser and LVS found DL shorted to
VSS. The DL riser is back in its place and the soft start units stand 1.4 um right of the grid
instead. The mirror's source switch, the balance switch and the VC switch then added four tracks
to the amplifier's rows, 2.6 um of height, and the IP grew to 110,752 um2 against the
110,000 um2 budget. The source switch now takes HOLD, which has a track there already, the VC
switch stands in the fvf block's NMOS row, whose tracks carry VC_M1 and DOFF, and the
amplifier's rows start at its bottom edge instead of 1.6 um above it, so the IP is 272.1 by
403.8 um again (DRC clean in Magic and KLayout).

Mirror source switch and the release boost's leakage margin
-----------------------------------------------------------
make review's release bench scales the release boost's multiplier up to 100 to see what more
leakage would do. With the mirror's source switch in place, sf_cold at 100 times settled at
0.83 V, against 1.184 V before the switch: VC sat at 0.03 V, the boost took M1's current, and
the switch, a regular PMOS from VOUT with its gate at VSS, had too little overdrive at -40 C and
0.83 V to let the mirror lift VC (PS 0.16 V below VOUT). The operating point holds at 60 times
and falls at 70 times; with the switch shorted in a trial copy it holds at 300 times. The switch
must stay regular-Vt, because in the hold state the held output can rise towards VIN, where an
lvt switch at Vsg near 0 leaks into VC again. The switch is kept: the most leakage at the
device's own size is 22 uA (sf_hot) and the regulator holds there at 100 times, and at sf_cold
at its own size the output came back after being pulled to -0.25 V (design review, release
boost leakage).

Loop measure reading a margin of 408 degrees
--------------------------------------------
In make mismatch, sample 28's main loop at 1 mA printed pm_deg = 408.5. Its loop gain, cut at
the pass gate, falls at 40 dB a decade from about 300 kHz while the phase rises through +180
degrees, and benches/measure.tcl, which unwraps the phase from the lowest frequency, took 180
degrees plus the crossover's +228.5 as the margin. The measure now fails where the phase is above 0 at a
falling crossing of |T| = 1, since a falling gain with a rising phase means right-half-plane
poles in the cut circuit and no Bode margin (tests tian-18 and tian-19). The sample's transient
runs settle; the design review's mismatch section has them.
