# flareg

flareg is a capacitor-less 1.2 V, 20 mA low-dropout regulator on SKY130 for the local rails of a
power-management chip. It is a Gm-boosted flipped voltage follower (GMB-FVF) with a capacitively
coupled slew-rate boost, and it holds VOUT within 200 mV through a 1 to 20 mA load step in 20 ns
with only 200 pF on chip, from a 1.62 to 1.98 V input over -40 to 125 C.

```
 VIN ──┬──────────────────────────────┬──────────────┬──────────────────┐
       │   PMOS mirror 1:1 ──► GATE ◄─┤ Ib sink      │            flareg_pass
       │                       ▲ ▲ ▲  │              │      12 x 115 um pfet_01v8
       │     low-I1 pull-down ─┘ │ └── 29 pF Miller from VOUT           │
       │     common-gate sink ───┘ ◄── Ct1 ◄── VOUT ◄───────────────────┘──► load, 200 pF
       │   flareg_slew:  Ct2 ─► PMOS mirror ─► 15 kohm ─► common-gate sink's gate
       │   flareg_fvf:   M1 (source VOUT, gate VC_M1) ─ cascode ─ NMOS mirror 2:1 ─► PMOS mirror
       │                 release boost beside M1, on the NMOS mirror diode
       │   flareg_amp:   VREF (soft start) +, VFB - into NMOS diodes, folded onto VC_AMP,
       │                 M1 replica as load, release kick from VOUT, RC damping on VC
       │   flareg_bias:  beta multiplier on res_high_po, start-up, EN inverter ─► VBN, VBP, ENB,
       │                 off-state logic from EN and DISCH ─► HOLD, DOFF, ramp tracking delay ─► TRACK
       │   off state:    DOFF ─► 60 ohm switch VOUT to VSS;  HOLD ─► Miller plate cut, M1 paths cut
       └── flareg_divider: VOUT ─ 6 x 10 kohm (0.4 pF across) ─ 16 trim taps ─ 6 x 10 kohm ─ VSS,
                           the taps selected into VFB, both ends cut in power-down
 flareg_ctrl (rtl/): EN, PD ─► core enable;  TRIM_DATA, TRIM_WE ─► trim[3:0];
                     DISCH_DATA, DISCH_WE ─► DISCH (reset 1);  READY after 400 clocks
```

## Results

Figures from `signoff run signoff/flareg.toml` (the run named "signoff run" below), with the
core, the pass array and the divider each drawn and extracted (capacitance only) in every bench,
joined as in cells/flareg.spice; the From column calls these "blocks". The routes between the
blocks are in the whole IP's run only (signoff/flareg_ip.toml, "whole IP"), and each drawn
block's own row runs with that block extracted and the other two as schematics. Rows marked
"schematic" in the From column are from the make review runs on the block schematics. Corners:
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V, 125 C, low R and C),
fs_hot (1.62 V, 125 C, high R and C) and ss_hot (1.62 V, 125 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | ss_hot | From |
|---|---|---|---|---|---|---|---|
| undershoot, 1 to 20 mA in 20 ns (mV) | at most 200 | 102.9 | 96.2 | 113.4 | 110.7 | 121.4 | blocks |
| overshoot, 20 to 1 mA in 20 ns (mV) | at most 200 | 131.8 | 142.7 | 141.7 | 134.3 | 107.4 | blocks |
| recovery_up, within 12 mV (ns) | at most 300 | 66.8 | 86.1 | 61.7 | 169.5 | 60.9 | blocks |
| recovery_down, within 12 mV (ns) | at most 300 | 111.7 | 144.5 | 188.6 | 163.8 | 82.1 | blocks |
| pass_undershoot, signoff/flareg_pass.toml (mV) | at most 200 | 95.3 | 90.2 | 104.3 | 102.9 | 111.7 | pass array |
| ip_overshoot, signoff/flareg_ip.toml (mV) | at most 200 | 132.1 | 142.9 | 142.1 | 134.7 | 108.1 | whole IP |
| undershoot beside ip_overshoot (mV) | at most 200 | 102.9 | 96.2 | 113.5 | 110.7 | 121.5 | whole IP |
| recovery_up and recovery_down beside ip_overshoot (ns) | at most 300 | 66.9, 111.8 | 86.1, 144.7 | 61.8, 189.7 | 169.3, 163.3 | 60.9, 82.0 | whole IP |
| vout_dc, 30 mismatch samples at 1.62 and 1.98 V (V) | 1.17 to 1.23 | 1.180 to 1.211 | 1.181 to 1.213 | 1.181 to 1.210 | 1.181 to 1.211 | 1.178 to 1.209 | blocks |
| load_regulation, 1 to 20 mA (mV/mA) | at most 1 | 0.138 | 0.146 | 0.149 | 0.201 | 0.111 | blocks |
| iq, no load (uA) | at most 300 | 224.8 | | | | | blocks |
| phase_margin at 0.1, 1, 20 mA (deg) | at least 45 | 79.6, 64.0, 82.3 | 64.7, 66.9, 87.0 | 72.1, 55.6, 74.6 | 68.7, 63.7, 76.3 | 67.4, 56.1, 77.5 | blocks |
| core_phase_margin, signoff/flareg_core.toml (deg) | at least 45 | 79.4, 64.0, 82.4 | 64.4, 66.9, 87.0 | 71.6, 55.4, 74.9 | 68.2, 63.7, 76.7 | 67.1, 56.5, 77.8 | core |
| divider_phase_margin, signoff/flareg_divider.toml (deg) | at least 45 | 82.1, 64.4, 80.0 | 65.9, 65.3, 86.1 | 72.9, 55.0, 71.3 | 69.7, 63.9, 73.8 | 69.0, 55.8, 73.7 | divider |
| aux_phase_margin at 0.1, 1, 20 mA (deg) | at least 45 | 73.1, 82.6, 82.9 | 85.1, 94.7, 94.9 | 54.5, 70.2, 75.1 | 71.2, 84.9, 88.7 | 60.5, 84.3, 79.9 | blocks |
| psr_10k at 20 mA (dB) | at least 40 | 50.8 | 44.9 | 55.4 | 48.3 | 54.7 | blocks |
| function_tt and function (mV) | at most 30 | 6.0 | 5.3 | 6.1 | 7.2 | 7.6 | blocks |
| startup_time at 1 mA (us) | at most 10 | 5.10 | 6.60 | 4.05 | 6.63 | 4.03 | blocks |
| startup_peak at 1 mA (mV) | at most 200 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | blocks |
| bias_startup (us) | at most 5 | 0.069 | 0.090 | 0.062 | 0.097 | 0.133 | schematic |
| stretch: undershoot_120 (mV) | at most 120 | 102.9 | 96.2 | 113.4 | 110.7 | 121.4, missed | blocks |
| stretch: overshoot_120 (mV) | at most 120 | 131.8, missed | 142.7, missed | 141.7, missed | 134.3, missed | 107.4 | blocks |
| stretch: psr_1m (dB) | at least 20 | 10.8, missed | 7.6, missed | 15.0, missed | 7.5, missed | 16.8, missed | blocks |
| stretch: noise, 10 Hz to 10 MHz, estimate from .noise (uV rms) | none | 167 | 131 | 215 | 183 | 206 | blocks |
| stretch: core_area (um2) | none | 98,663 | | | | | layout |
| model_undershoot, model against transistors at tt (mV) | at most 20 | 4.8 | | | | | model |
| trim_residual after the trim search, 30 samples (mV) | at most 5 | 0.010 to 2.240 | | | | | blocks |
| powerdown_current, every pin, no load, DISCH at 1 (uA) | at most 1 | 0.741 | | | | | blocks, controller from Liberty |
| wakeup_time, release to READY at 1 mA (us) | at most 10 | 7.995 | 7.995 | 7.995 | 7.995 | 7.995 | blocks |
| wakeup_error, VOUT at READY (mV) | at most 30 | 4.1 | 6.1 | 3.5 | 7.9 | 5.6 | blocks |
| logic_bench and logic_reset, failures and unknown outputs | 0 | 0, 0 | | | | | RTL and model |
| flow_setup and flow_hold at slow and fast with 5 % derate (ns), flow_violations | at least 0, 0 | 3.01, 0.15, 0 | | | | | routed controller |

The datasheet, doc/datasheet.rst, has every row at every corner (its table is generated from the
last sign-off values by `make datasheet`), the pins, the trim, the off state in both modes,
power-down and wake-up, the controller, the model against the transistors, the plain-FVF
baseline, the area and the curves.

The project adds rows of its own, all in the same run with the three blocks extracted and no load
unless a load is named:

| Project row | Limit | tt | ss_cold | ff_hot | fs_hot | ss_hot |
|---|---|---|---|---|---|---|
| startup_noload_time, startup_60ohm_time, restart_time at 1 mA (us) | at most 10 | 5.08, 5.15, 4.96 | 6.61, 6.64, 5.84 | 4.05, 4.09, 4.02 | 6.61, 6.70, 6.45 | 4.01, 4.10, 4.15 |
| startup_noload_peak, startup_60ohm_peak, restart_peak (mV) | at most 200 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| startup_lowest, enable from a discharged output, no load and 0.1 mA (mV) | at least -10 | -5.9 | -5.2 | -5.9 | -6.1 | -8.7 |
| reenable_drop, DISCH low, no load and 0.1 mA (mV) | at most 20 | 5.2, 3.7 | 14.8, 4.4 | 2.4, 3.5 | 2.3, 4.1 | 6.9, 4.4 |
| reenable_peak, DISCH low, no load and 0.1 mA (mV) | at most 200 | 128.2, 0.0 | 143.8, 0.0 | 120.8, 0.0 | 120.3, 0.0 | 109.1, 0.0 |
| vref_disabled, VREF pin while EN is low (uA) | at most 0.1 | 0.0008 | 0.0004 | 0.0008 | 0.0006 | 0.0009 |
| poweron_peak, VIN ramped in 1 and 10 us with EN already high, no load and 1 mA (mV) | at most 200 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| poweron_time, same cases (us) | at most 10 | 1.27 to 3.57 | 3.25 to 4.79 | 0 to 2.78 | 3.18 to 5.04 | 1.17 to 2.83 |
| logic_vout_dc, logic high at 3.6 V less VIN, VIN 1.62 and 1.98 V, no load and 20 mA (V) | 1.17 to 1.23 | 1.194 to 1.199 | 1.195 to 1.200 | 1.193 to 1.199 | 1.193 to 1.200 | 1.192 to 1.196 |
| disable_lift_discharge (mV) | at most 20 | 1.2 | 1.6 | 1.3 | 1.5 | 1.4 |
| disable_lift_hold (mV) | at most 20 | 5.4 | 15.8 | 2.4 | 2.4 | 1.9 |
| discharge_time, below 0.1 V, 200 pF (us) | at most 2 | 0.11 | 0.19 | 0.11 | 0.17 | 0.16 |
| discharge_hold, VOUT 20 us after the edge (V) | at most 0.1 | 0.000000 | 0.000000 | 0.00009 | 0.00007 | 0.000006 |
| off_core_current, VOUT held at 1.2 V, 50 us after the edge (uA) | at most 1 | 0.0004 | 0.0004 | 0.011 | 0.069 | 0.004 |
| wakeup_hold_error, from a held output, at READY, 1 mA (mV) | at most 30 | 3.4 | 2.3 | 3.3 | 3.2 | 5.5 |
| wakeup_hold_peak, from a held output, above the final value, 1 mA (mV) | at most 200 | 130.7 | 141.7 | 148.6 | 134.0 | 120.0 |
| wakeup_hold_time, release to READY, 1 mA (us) | at most 10 | 7.995 | 7.995 | 7.995 | 7.995 | 7.995 |
| iq_mismatch, 30 samples (uA) | at most 300 | 188.6 to 254.7 | | | | |
| model_dc_error, settled model at 1 mA (mV) | at most 2 | 0.20 | | | | |
| model_brownout, 10 us after a 10 us dip to 1.0 V (mV) | at most 30 | 0.004 | | | | |
| model_nonfinite and model_cases | 0 | 0, 0 | | | | |

poweron_time reads 0 where VOUT has settled before VIN reaches 90 % of its final value (the
10 us ramp at ff_hot). logic_vout_dc's bench prints the supply current that a logic high apart
from VIN adds: at most 0.1 nA at any corner, against a logic high at VIN.

Every project row is met. After 1 us in the hold state with no load, a re-enable lifts VOUT
109 to 144 mV above its final value (reenable_peak) and takes it at most 14.8 mV below its value
at the release (reenable_drop, ss_cold), most of which is the disable lift going back. The
datasheet's Off state section gives the whole re-enable.

The model bench's own rows hold at tt against the extracted blocks: the undershoot agrees
within 4.8 mV, the settled output at 1 mA within 0.20 mV, the output after the dip within
0.004 mV, and the model's cases (supply ramp, low supply, brown-out, both off states, unknown
inputs) give no failure and no NaN or infinite output (signoff run). The model's no-load supply
current is 219.8 uA against the iq bench's 224.8 uA. `make model` holds the same rows at the
other four corners except the undershoot, which the model misses by 31.1 mV at ss_hot and
30.7 mV at fs_hot against 20 mV; the cause is not traced, so model/params keeps the earlier
fits (doc/review/model_corners.txt, doc/failures.rst).

The crossings beyond the five corners are in doc/crossings.rst (every binding row holds there),
the mismatch spreads and the design review with its runs in doc/design_review.rst, and the
design failures met on the way in doc/failures.rst.

## Design

In steady state the mirrored M1 current K·I1 equals the GATE sink, so M1 runs at a fixed current
and VOUT = VC + Vsg1. The boost amplifier compares VFB = VOUT/2 with VREF and moves VC, so the
conductance that holds VOUT is gm1 (1 + A0/2). Its input pair runs into NMOS diodes, and the two
halves are brought to VC by an NMOS copy and by a PMOS mirror that runs from VOUT, so the pair
keeps its headroom at the skew corners and the supply stays out of the output. Its load is a
diode replica of M1 sourced from VOUT, which puts the balanced output at VOUT - Vsg1 at every
corner. A 29 pF Miller capacitor from VOUT to GATE compensates the main loop, with 50 kohm and
1 pF from VC to VSS damping the boost loop. On a rising load the slew boost sinks about 1 mA
from GATE within 4 ns, and a pull-down that acts while I1 is below three quarters of its
standing value moves the rest of the gate charge. On a falling load VOUT kicks the amplifier through
3.6 pF so that VC falls within a few ns, and a regular-threshold device beside M1, off at the
operating point, adds up to 2 mA to the mirror so that GATE rises fast. A soft start on the
amplifier's copy of VREF keeps the loop closed through start-up. For 0.55 to 1.04 us after EN
rises (TRACK, from the startup bench on the extracted blocks) the ramp follows VFB, so a
re-enable starts from the present output.

While the core is off, the DISCH pin (VSS or a logic high, no clock) sets the output's state. With DISCH
high a 60 ohm switch discharges VOUT and holds it near VSS, and after the enable it stays on
until the ramp's tracking window ends, so GATE's fall through the Miller capacitor cannot drag
the output below VSS. With DISCH low the output is held:
the Miller capacitor's GATE plate is cut, so the pass gate's return to VIN neither lifts VOUT nor
drags it at the next enable, M1's cascode, release boost and replica are cut, and the divider is
open, so the core and divider draw at most 0.07 uA from a held output. The pass array, at
L = 0.18 um for this, leaks at most 0.32 uA into a held output (ff, 1.98 V, 125 C), and the
Miller switch's PMOS is regular-threshold, so the cut plate keeps its charge. The amplifier's
PMOS mirror is cut from VOUT too, so VC keeps its regulated value through a hold, and while TRACK
is high a 1.8 pF unit hangs on the amplifier's feedback diode, so that at an enable it comes up
closer in time to the reference diode, which carries the release-kick capacitor.

A controller (rtl/flareg_ctrl.sv, 50 MHz, asynchronous reset) holds a 4-bit trim code (reset
value 8) that picks one of 16 divider taps through transmission gates, in steps of about 4.7 mV.
A one-bit register (reset value 1) drives DISCH. The core runs while EN is high and PD is low,
with no clock on that path. In power-down the pass gate goes to VIN, the bias, amplifier and
soft-start string are off, the divider is cut at both ends, and the controller's clock is gated. READY rises on the 400th clock after the
release, 8 us, when VOUT is within 30 mV of 1.2 V at every corner. model/flareg_model.sv is a
real-number SystemVerilog model of the regulator whose parameters the model bench fits from
block simulations of the extracted blocks: at tt in the sign-off run, and at each of the five
corners in `make model`, which keeps each corner's fit in model/params.

## Layout

Every block of the IP is drawn in Magic with the kit's device generators by a short script, one
file a block: layout/flareg_core.tcl for the control stage, boost amplifier, slew boost and bias,
layout/pass.tcl for the pass array and layout/divider.tcl for the trim divider.
layout/flareg.tcl places them into the whole IP, flareg, draws the routes between them, joins
VC_AMP and VC_M1, labels the pins at the edges and writes its LEF abstract. `make layout` writes
build/layout/flareg_core.gds, flareg_pass.gds, flareg_divider.gds, flareg.gds and flareg.lef
(never committed), each GDS in its own Magic session.

The sizes are the drawn layouts' bounding boxes, from the area figure of each configuration's
signoff run in CI.

| Cell | Size (um) | Area (um2) | Configuration | Row on its own lock |
|---|---|---|---|---|
| flareg_core | 271.5 x 363.4 | 98,663 | signoff/flareg_core.toml | core_phase_margin |
| flareg_pass | 121.0 x 25.8 | 3,122 | signoff/flareg_pass.toml | pass_undershoot |
| flareg_divider | 123.4 x 31.1 | 3,842 | signoff/flareg_divider.toml | divider_phase_margin |
| flareg (whole IP) | 272.1 x 403.8 | 109,881 | signoff/flareg_ip.toml | ip_overshoot |

Each configuration is of kind analog and runs DRC (KLayout's deck and Magic's full rules), LVS
with netgen and a capacitance-only extraction, then its row with that cell extracted; the whole
IP's also checks its LEF. signoff/flareg.toml lists only the three blocks, because a listed
parent would hide its children's layouts, so the regulator's benches simulate the three blocks
extracted and joined as in cells/flareg.spice. The routes between them (36 fF on GATE, 63 fF on
VOUT and 10 fF on VFB from `make routes`, against the 200, 500 and 30 fF once estimated) are seen
by the whole IP's load step only, since no Tian probe fits inside the flat IP.

The core's 37 MIM units of 30 um (16 Miller, 11 Ct1, 3 Ct2, 3 soft start, 2 release kick, the
amplifier's start balance and the ramp tracking delay, about 69 pF with the damping capacitor)
form its right-hand side and set its area; its devices stand in a band on the left, with the port columns on metal 4 at the left edge.
The pass array is one row of 12 units of 115 um at L = 0.18 um with two dummy fingers at each
end, its gate fed by an equal-length tree, and VIN and VOUT on 12 um straps of metal 3 and metal 4 sized for 20 mA
at 125 C. The divider's two strings lie in fourteen rows of 1.41 um segments, top (A) and bottom (B)
strings in the order A B B A A B B A A B B A with a dummy at each end, so both centroids fall on
the middle row; the tap chain, the transmission-gate tree, the switches, the feedforward MIM and the input
buffers of EN and TRIM0 to TRIM3 stand beside them. The core's EN and DISCH buffers sit in its
bias band.
The planted layout faults (one unit of the core's input pair and one unit of the pass array with
a drain on the wrong net) fail LVS.

![Whole IP](doc/plots/layout_ip.png)

## Use

Two commands do all the set-up and the work on a fresh machine of this kind, which comes with
ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenSTA, OpenROAD with its flow under
$FLOW_HOME (/opt/orfs/flow), the sign-off command and the sky130A PDK under $PDK_ROOT
(/opt/pdk). Both install tclsh from Debian when it is missing and stop with a clear message when
anything else is.

    make         # the headline load step at tt, with its figures
    make test    # what CI runs: the layout, the five sign-off runs, then the project's own tests

`make sim BENCH=loop CORNER=ff_hot` runs one bench at one corner, and stops with a clear error
for a bench or corner that does not exist. `make blocks` runs each block's own short bench,
`make review` runs the design-review cases, `make mismatch` the 30-sample spreads and
`make crossings` the crossings, and each keeps its output in doc/review. `make model` runs the
model bench at every corner, keeps each corner's fit in model/params (doc/review/model_corners.txt
has the run), `make baseline` the plain-FVF baseline (doc/review/baseline.txt), and
`make datasheet` writes the datasheet's table from the last sign-off runs. `make extract` writes
the pass array's merged netlist that the regulator benches simulate, and `make routes` the route
capacitance of the whole IP (doc/review/route_caps.txt). `make plots` draws
doc/plots/*.png from runs with gnuplot (Debian's gnuplot-nox, installed when missing; the
scripts are doc/plots/*.gp, with doc/plots/loop_table.tcl for the loop gain) and the layout
picture with KLayout's Python module (doc/plots/layout.py, run with $PYTHON_EXE). `.ci/run`
installs the Debian packages it uses and calls `make test`.

![Load step at tt](doc/plots/loadstep_tt.png)

The project needs the sign-off command `signoff`, installed on the machine. It judges every row
at every corner. Only a last line of SIGNOFF PASS is signed off. All five configurations,
signoff/flareg_core.toml, flareg_pass.toml, flareg_divider.toml, flareg_ip.toml and
flareg.toml, end with SIGNOFF PASS. signoff/pending holds no row of signoff's: its one entry is
the project's own, make model's fits at the other corners (see the Results above), and .ci/run
prints the list before the runs.

## Benches

Each bench is a plain ngspice deck in benches/, listed in signoff/flareg.benches.toml. The supply
comes from {vdd} through 1 ohm and 1 nH, VREF through 10 kohm, EN with a 1 ns edge through
1 kohm, and the load is a current source with 20 ns edges beside 200 pF. The transient measures
are computed by benches/measure.tcl, whose tests are in tests/. The model, trim, controller and
flow benches are commands (model/fit.tcl, benches/trim.tcl, benches/ctrl_sim.tcl, flow/run.tcl)
that write and run their own decks or tools. CPU time at tt, from `signoff sim` on this machine
(one ngspice thread a run, including about 0.5 s of signoff's own start-up), for all the runs a
bench makes at tt, measured with the core extracted and the pass array and divider as
schematics. With all three blocks extracted a run takes about 1.5 times as long (the load step
at tt 37.9 s against 25.3 s, on a loaded machine); the wall time of each configuration is given
below the table.

| Bench | What it prints | Runs at tt | CPU at tt |
|---|---|---|---|
| startup | t_start_us peak_mv vc_peak_v gate_peak_v vmin_mv doff_release_us vin_peak_ma | 3 | 34.3 s |
| reenable | drop_mv vref_off_ua vin_off_ua t_start_us peak_mv vc_peak_v gate_peak_v | 2 | 32.3 s |
| function | error_mv | 1 | 25.9 s |
| loadstep | undershoot_mv overshoot_mv recovery_up_ns recovery_down_ns | 1 | 25.3 s |
| restart | t_start_us peak_mv | 1 | 18.8 s |
| loop | pm_deg fc_hz gm_db (or that there is no phase crossing) t0_db | 3 | 9.4 s |
| loadreg | mv_per_ma | 1 | 8.8 s |
| auxloop | pm_deg fc_hz gm_db t0_db | 3 | 8.8 s |
| iq | iq_ua | 1 | 8.1 s |
| vout | vout vc_v gate_v vfb_v | 1 | 7.2 s |
| noise | vn_uvrms | 1 | 6.6 s |
| psr | psr_10k_db psr_1m_db | 1 | 5.8 s |
| bias | t_start_us ibias_ua iq_bias_ua | 1 | 3.0 s |
| model | block fits, both load steps, DC, supply current, brown-out, the model's cases, the parameters | 1 | 255 s |
| trim | residual_mv code untrimmed_mv step_mv | 30 samples | 569 s |
| powerdown | each pin's current, analog_ua, ctrl_pd_ua, current_ua | 1 | 36 s |
| disable | lift_mv discharge_us vout_20us_v vout_100us_v | 2 | 195 s |
| offcurrent | off_core_ua pass_into_vout_ua | 1 | 14 s |
| wakeup | t_ready_us error_at_ready_mv t_near_us | 1 | 26 s |
| wakeup_hold | t_ready_us error_at_ready_mv held_error_mv release_dip_mv t_start_us peak_mv | 1 | 75 s |
| ctrl_sim | unknown_outputs failures checks | 1 | 25 s |
| ctrl_flow | setup_slack_ns hold_slack_ns violations | 1 | 54 s (timed as tclsh flow/run.tcl) |
| logic | vout_dc_v vout_same_v added_ua | 4 | 24 s (three blocks extracted) |
| poweron | peak_mv vmin_mv settle_us | 4 | 67 s (three blocks extracted) |

`make layout` draws the three blocks and assembles the IP in 12 s, and `make extract` (which
draws them again first) writes the merged pass array in 17 s. The whole CI run (.ci/run in a fresh
clone with an empty HOME: the Debian packages, the layout, the merged pass array and the
controller's co-simulation image, the five sign-off runs, and the unit tests) took 37 min 2 s
of wall time on 8 cores. `make signoff` prints each configuration's wall time; in that run:

| Configuration | What it runs | Wall time |
|---|---|---|
| signoff/flareg_core.toml | DRC, LVS, extraction, the loop at five corners and three loads, one fault | 54 s |
| signoff/flareg_pass.toml | DRC, LVS, extraction, the load step at five corners, one fault | 134 s |
| signoff/flareg_divider.toml | DRC, LVS, extraction, the loop at five corners and three loads | 9 s |
| signoff/flareg_ip.toml | DRC, LVS, LEF, extraction of the whole IP, the load step at five corners | 158 s |
| signoff/flareg.toml | every regulator row with 300 vout, 30 iq and 30 trim mismatch runs, the model bench, the off-state benches in both modes, the logic-rail and power-up benches, the controller's flow and eight faults | 1726 s |
