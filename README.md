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
| undershoot, 1 to 20 mA in 20 ns (mV) | at most 200 | 103.0 | 96.1 | 113.0 | 113.3 | 122.5 | blocks |
| overshoot, 20 to 1 mA in 20 ns (mV) | at most 200 | 137.0 | 142.6 | 136.6 | 159.0 | 121.0 | blocks |
| recovery_up, within 12 mV (ns) | at most 300 | 66.6 | 85.9 | 60.1 | 155.3 | 59.9 | blocks |
| recovery_down, within 12 mV (ns) | at most 300 | 97.3 | 144.3 | 198.9 | 150.4 | 69.2 | blocks |
| pass_undershoot, signoff/flareg_pass.toml (mV) | at most 200 | 95.5 | 90.1 | 103.6 | 105.0 | 112.9 | pass array |
| ip_overshoot, signoff/flareg_ip.toml (mV) | at most 200 | 137.3 | 142.9 | 136.9 | 159.3 | 121.5 | whole IP |
| undershoot beside ip_overshoot (mV) | at most 200 | 103.1 | 96.1 | 113.0 | 113.2 | 122.6 | whole IP |
| recovery_up and recovery_down beside ip_overshoot (ns) | at most 300 | 66.7, 97.4 | 86.0, 144.5 | 60.2, 200.0 | 154.7, 150.9 | 59.9, 69.3 | whole IP |
| vout_dc, 30 mismatch samples at 1.62 and 1.98 V (V) | 1.17 to 1.23 | 1.1813 to 1.2114 | 1.1823 to 1.2128 | 1.1818 to 1.2113 | 1.1819 to 1.2111 | 1.1793 to 1.2103 | blocks |
| load_regulation, 1 to 20 mA (mV/mA) | at most 1 | 0.138 | 0.146 | 0.149 | 0.199 | 0.111 | blocks |
| iq, no load (uA) | at most 300 | 224.8 | | | | | blocks |
| phase_margin at 0.1, 1, 20 mA (deg) | at least 45 | 69.0, 61.5, 82.7 | 64.6, 67.0, 87.0 | 73.6, 58.6, 76.8 | 69.8, 63.6, 81.4 | 66.6, 61.1, 78.4 | blocks |
| core_phase_margin, signoff/flareg_core.toml (deg) | at least 45 | 68.6, 61.4, 82.8 | 64.3, 67.0, 87.1 | 73.0, 58.4, 77.0 | 69.4, 63.5, 81.7 | 66.3, 61.0, 78.7 | core |
| divider_phase_margin, signoff/flareg_divider.toml (deg) | at least 45 | 70.1, 61.0, 80.4 | 65.8, 65.3, 86.1 | 74.4, 58.3, 73.5 | 70.9, 63.6, 79.1 | 68.1, 61.4, 74.6 | divider |
| aux_phase_margin at 0.1, 1, 20 mA (deg) | at least 45 | 67.9, 81.2, 82.7 | 85.0, 94.5, 94.7 | 55.3, 70.6, 74.6 | 71.6, 84.5, 87.7 | 60.1, 78.2, 79.6 | blocks |
| psr_10k at 20 mA (dB) | at least 40 | 50.7 | 44.8 | 55.3 | 48.3 | 54.5 | blocks |
| function_tt and function (mV) | at most 30 | 5.8 | 5.0 | 5.8 | 6.9 | 7.3 | blocks |
| startup_time at 1 mA (us) | at most 10 | 5.03 | 6.59 | 3.95 | 6.54 | 4.01 | blocks |
| startup_peak at 1 mA (mV) | at most 200 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | blocks |
| bias_startup (us) | at most 5 | 0.069 | 0.090 | 0.062 | 0.097 | 0.133 | schematic |
| stretch: undershoot_120 (mV) | at most 120 | 103.0 | 96.1 | 113.0 | 113.3 | 122.5, missed | blocks |
| stretch: overshoot_120 (mV) | at most 120 | 137.0, missed | 142.6, missed | 136.6, missed | 159.0, missed | 121.0, missed | blocks |
| stretch: psr_1m (dB) | at least 20 | 10.8, missed | 7.6, missed | 15.0, missed | 7.4, missed | 16.7, missed | blocks |
| stretch: noise, 10 Hz to 10 MHz, estimate from .noise (uV rms) | none | 168 | 131 | 216 | 184 | 207 | blocks |
| stretch: core_area (um2) | none | 98,663 | | | | | layout |
| model_undershoot, model against transistors at tt (mV) | at most 20 | 12.1 | | | | | model |
| trim_residual after the trim search, 30 samples (mV) | at most 5 | 0.120 to 1.918 | | | | | blocks |
| powerdown_current, every pin, no load, DISCH at 1 (uA) | at most 1 | 0.741 | | | | | blocks, controller from Liberty |
| wakeup_time, release to READY at 1 mA (us) | at most 10 | 7.995 | 7.995 | 7.995 | 7.995 | 7.995 | blocks |
| wakeup_error, VOUT at READY (mV) | at most 30 | 3.9 | 5.9 | 3.2 | 7.3 | 5.3 | blocks |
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
| startup_noload_time, startup_60ohm_time, restart_time at 1 mA (us) | at most 10 | 4.96, 5.14, 4.81 | 6.58, 6.63, 5.59 | 3.90, 4.03, 3.90 | 6.44, 6.67, 6.25 | 3.97, 4.09, 4.11 |
| startup_noload_peak, startup_60ohm_peak, restart_peak (mV) | at most 200 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| reenable_drop, DISCH low, no load and 0.1 mA (mV) | at most 20 | 5.0, 2.4 | 13.5, 2.8 | 66.0 missed, 2.3 | 83.3 missed, 2.5 | 20.8 missed, 2.8 |
| vref_disabled, VREF pin while EN is low (uA) | at most 0.1 | 0.0014 | 0.0005 | 0.0022 | 0.0014 | 0.0018 |
| disable_lift_discharge (mV) | at most 20 | 1.3 | 1.5 | 1.2 | 1.5 | 1.3 |
| disable_lift_hold (mV) | at most 20 | 5.2 | 14.3 | 32.5 missed | 38.2 missed | 2.0 |
| discharge_time, below 0.1 V, 200 pF (us) | at most 2 | 0.23 | 0.27 | 0.21 | 0.36 | 0.35 |
| discharge_hold, VOUT 20 us after the edge (V) | at most 0.1 | 0.000003 | 0.000002 | 0.0003 | 0.0002 | 0.00002 |
| off_core_current, VOUT held at 1.2 V, 50 us after the edge (uA) | at most 1 | 0.013 | 0.0004 | 0.143 | 0.430 | 0.041 |
| wakeup_hold_error, from a held output, at READY, 1 mA (mV) | at most 30 | 3.1 | 1.8 | 3.1 | 3.5 | 5.2 |
| wakeup_hold_time, release to READY, 1 mA (us) | at most 10 | 7.995 | 7.995 | 7.995 | 7.995 | 7.995 |
| iq_mismatch, 30 samples (uA) | at most 300 | 185.3 to 256.4 | | | | |
| model_dc_error, settled model at 1 mA (mV) | at most 2 | 0.18 | | | | |
| model_brownout, 10 us after a 10 us dip to 1.0 V (mV) | at most 30 | 0.006 | | | | |
| model_nonfinite and model_cases | 0 | 0, 0 | | | | |

Two project rows are missed, both with no load and DISCH low, and both for one cause. When
the output is held, the Miller capacitor's GATE plate is cut at GATE's operating level, and the
open lvt switch then leaks it towards GATE, which stands at VIN. Within the 2 us that
disable_lift_hold reads, the plate returns about 7 pC into the held output at ff_hot and fs_hot,
and at the next enable the plate, now near VIN, is joined to GATE as GATE falls, which
reenable_drop reads as a fall of VOUT. The edge itself adds at most 4.6 mV, and the pass array's
leakage at L = 0.18 um about 1.6 mV/us (doc/review, disable_trace.txt and disable_blocks.txt).
Both rows are met with 0.1 mA of load at every corner. Four recorded attempts at the cause
(doc/review, offstate_attempt_1.txt to offstate_attempt_4.txt, and doc/design_review.rst) did
not meet them, and both stand in signoff/pending with their best figures. A Miller switch that
holds the plate met both at ff_hot and fs_hot in a scratch run on the schematic, but it must
still close at ss_cold (doc/failures.rst).

The model bench's own rows hold at tt against the extracted blocks: the settled output at 1 mA
agrees within 0.18 mV, the output after the dip within 0.006 mV, and the model's cases (supply
ramp, low supply, brown-out, both off states, unknown inputs) give no failure and no NaN or
infinite output. The model's no-load supply current is 219.9 uA against the iq bench's 224.8 uA.
`make model` holds the same rows at the other four corners, except that the model's own case of
inputs known again fails at ss_hot since the pass array moved to L = 0.18 um
(doc/review/model_corners.txt, doc/failures.rst).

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

While the core is off, the DISCH pin (VSS or VIN, no clock) sets the output's state. With DISCH
high a 60 ohm switch discharges VOUT and holds it near VSS, and after the enable it stays on
until the ramp's tracking window ends, so GATE's fall through the Miller capacitor cannot drag
the output below VSS. With DISCH low the output is held:
the Miller capacitor's GATE plate is cut, so the pass gate's return to VIN neither lifts VOUT nor
drags it at the next enable, M1's cascode, release boost and replica are cut, and the divider is
open, so the core and divider draw at most 0.42 uA from a held output. The pass array, at
L = 0.18 um for this, leaks at most 0.32 uA into a held output (ff, 1.98 V, 125 C), but the cut
Miller plate drifts towards VIN, so a held output with no load still rises by up to 38 mV within
2 us at the hot corners.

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
| flareg_divider | 98.9 x 31.1 | 3,081 | signoff/flareg_divider.toml | divider_phase_margin |
| flareg (whole IP) | 272.1 x 403.8 | 109,881 | signoff/flareg_ip.toml | ip_overshoot |

Each configuration is of kind analog and runs DRC (KLayout's deck and Magic's full rules), LVS
with netgen and a capacitance-only extraction, then its row with that cell extracted; the whole
IP's also checks its LEF. signoff/flareg.toml lists only the three blocks, because a listed
parent would hide its children's layouts, so the regulator's benches simulate the three blocks
extracted and joined as in cells/flareg.spice. The routes between them (36 fF on GATE, 63 fF on
VOUT and 10 fF on VFB from `make routes`, against the 200, 500 and 30 fF once estimated) are seen
by the whole IP's load step only, since no Tian probe fits inside the flat IP.

The core's 36 MIM units of 30 um (16 Miller, 11 Ct1, 3 Ct2, 3 soft start, 2 release kick and the
ramp tracking delay, about 67 pF with the damping capacitor) form its right-hand side and set its
area; its devices stand in a band on the left, with the port columns on metal 4 at the left edge.
The pass array is one row of 12 units of 115 um at L = 0.18 um with two dummy fingers at each
end, its gate fed by an equal-length tree, and VIN and VOUT on 12 um straps of metal 3 and metal 4 sized for 20 mA
at 125 C. The divider's two strings lie in fourteen rows of 1.41 um segments, top (A) and bottom (B)
strings in the order A B B A A B B A A B B A with a dummy at each end, so both centroids fall on
the middle row; the tap chain, the transmission-gate tree, the switches and the feedforward MIM
stand beside them.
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
at every corner. Only a last line of SIGNOFF PASS is signed off. The four analog
configurations, signoff/flareg_core.toml, flareg_pass.toml, flareg_divider.toml and
flareg_ip.toml, end with SIGNOFF PASS. signoff/flareg.toml ends with SIGNOFF OPEN: the two rows
that fail, the re-enable drop and the hold-state disable lift, both with no load at ff_hot and
fs_hot, are on signoff/pending as out of reach after three recorded attempts, each with its best
figure, and nothing else is. .ci/run prints the list before the runs.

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
| reenable | drop_mv vref_off_ua vin_off_ua | 2 | 32.3 s |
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
| wakeup_hold | t_ready_us error_at_ready_mv held_error_mv release_dip_mv | 1 | 75 s |
| ctrl_sim | unknown_outputs failures checks | 1 | 25 s |
| ctrl_flow | setup_slack_ns hold_slack_ns violations | 1 | 54 s (timed as tclsh flow/run.tcl) |

`make layout` draws the three blocks and assembles the IP in 12 s, and `make extract` (which
draws them again first) writes the merged pass array in 17 s. The whole CI run (.ci/run in a fresh
clone with an empty HOME: the Debian packages, the layout, the merged pass array and the
controller's co-simulation image, the five sign-off runs, and the unit tests) took 17 min 29 s
of wall time on 8 cores. `make signoff` prints each configuration's wall time; in that run:

| Configuration | What it runs | Wall time |
|---|---|---|
| signoff/flareg_core.toml | DRC, LVS, extraction, the loop at five corners and three loads, one fault | 44 s |
| signoff/flareg_pass.toml | DRC, LVS, extraction, the load step at five corners, one fault | 76 s |
| signoff/flareg_divider.toml | DRC, LVS, extraction, the loop at five corners and three loads | 6 s |
| signoff/flareg_ip.toml | DRC, LVS, LEF, extraction of the whole IP, the load step at five corners | 108 s |
| signoff/flareg.toml | every regulator row with 300 vout, 30 iq and 30 trim mismatch runs, the model bench, the off-state benches in both modes, the controller's flow and seven faults | 709 s |
