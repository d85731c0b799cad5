# COLSA

COLSA is a current-sense amplifier hard macro for a microcontroller on SKY130. It amplifies the
voltage across an external shunt by 20, or by 50 with the pin G50 high, and adds it to a
reference, from a 2.7 V to 3.6 V supply, with the shunt anywhere from ground to the rail, from
-40 C to 125 C:

    OUT = REF + G (INP - INN),  G = 20 (G50 low) or 50 (G50 high)

Its op amp has a rail-to-rail input made of an NMOS and a PMOS pair, both in weak inversion. A
current switch hands the tail current from the P pair to the N pair as the common mode rises. Each
pair has its own 6-bit trim DAC, which steers a binary fraction of that pair's own tail current
into the summing cascode, so each correction fades with its pair across the handover and the
trimmed offset, once settled, stays flat. The trim codes are pins, set at wafer sort by the trim
procedure in `colsa/trim.py`. Every device is a 5 V g5v0d10v5 MOS, res_high_po or cap_mim_m3_1.

```
             2.47 k    3.53 k          R2 = 120 k
 INP ──────/\/\/──┬──/\/\/──┬──────/\/\/──────────── REF
               TAP50P    TAP20P
                  └─ ─┬─ ─┘ gate selected by G50
                      │ VIP
 INN ── (the same, TAP50N and TAP20N) ──────────────────┐
                      │  │ VIN                          │
              ┌───────▼──▼────────┐ GP  ┌───────────────┐
 TP5..TP0 ───►│ colsa_core        ├────►│ colsa_output  ├──┴── OUT
 TN5..TN0 ───►│ P pair, N pair,   │ GN  │ class-AB,     │
              │ handover, 2 DACs, ├────►│ Miller C, Rz, │◄── G50
              │ summing cascode   │     │ switched part │
              └─────────▲─────────┘     └───────▲───────┘
                        │ VBP VBN VSW           │
                  ┌─────┴─────────┐             │
                  │ colsa_bias    ├─────────────┘
                  │ beta multiplier│
                  └───────────────┘
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| colsa_bias | `netlist/colsa_bias.sp` | Weak-inversion beta multiplier (1 uA, PTAT) with start-up, cascoded copies, VBP VBN VSW |
| colsa_core | `netlist/colsa_core.sp` | Both input pairs, tail, handover switch and 5 to 6 mirror, both DACs with low-voltage mirror inputs, steering switches and code inverters, folded summing cascode with a floating replica |
| colsa_output | `netlist/colsa_output.sp` | Floating class-AB pair, two translinear stacks, common-source output devices, Miller capacitors with nulling resistors, of which G50 switches 0.98 pF a side out (1.68 pF at 20, 0.7 pF at 50) |
| colsa_network | `netlist/colsa_network.sp` | res_high_po difference network, R1 = 4 strips in parallel, each cut at 21/51 for the gain-50 tap, R2 = 5 units in series, each side; a transmission gate a side from the selected tap to the op amp's input, its devices in wells of their own on the op amp's side |
| colsa_opamp, colsa | `netlist/colsa_opamp.sp`, `netlist/colsa.sp` | Parents that the benches include |

The top subcircuit is `colsa INP INN REF OUT G50 TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 VDD VSS`.
G50 and the code pins take VDD logic levels. Trim codes are offset binary with 32 at the centre.
Raising either code lowers the offset at the pins. The parts are trimmed at a gain of 20, and the
same codes hold at 50.

## Layout

colsa_core is drawn. `layout/colsa_core.py` draws it with `klayout.db` into
`build/gds/colsa_core.gds` (`make build`), and every bench of `signoff/colsa.toml` simulates its
extraction. The other blocks stay schematics with estimated wire loads.

![Drawn core](doc/colsa_core_layout.png)

The core is seven blocks side by side under one routing channel. Each block is a stack of device rows
with a strap channel of met3 at its right, and brings every net that leaves it to its top edge. The
channel above runs one met4 trunk for each net, with met3 risers onto the blocks' pins, and carries
the port labels.

| Block | File | Contents |
|---|---|---|
| Input pairs | `layout/pairs.py` | P pair and P-DAC tail device in an n-well on SP, N pair and N-DAC tail device in an isolated p-well on SN, each pair interleaved A B B A by finger pairs with dummies; handover switch, tail source, handover mirror, SN bleed |
| P-DAC input | `layout/inputs.py` | The P-DAC mirror input's followers, its turn-off (XDPB1 and XDPK drawn in the fingers of the tail source and the switch, XDPC and XDPG in those of the handover mirror), the VSW filter and the DP capacitor |
| N-DAC input | `layout/inputs.py` | The N-DAC mirror input's class-AB follower and shifter, the GDN diode, the NQ turn-off with its lifts, and the DN capacitor |
| DAC arrays | `layout/dac.py` | Both unit arrays in common centroid inside a ring of dummies, the steering switches and code inverters beside each |
| Bottom cascode | `layout/cascode.py` | Bottom mirror and bottom cascodes in A B B A rows, their gate bias, the floating replica's lower half |
| Top cascode | `layout/cascode.py` | Top sources, top cascodes and their replica in A B B A rows, the floating replica's upper half |
| Resistors | `layout/cascode.py` | Degeneration and cascode-gate resistors as chains of straight res_high_po bars |

`layout/devices.py` holds the device functions (rows of MOS fingers with their buses and taps, the
isolated-well ring, res_high_po, cap_mim_m3_1) and `layout/stack.py` the row stacking. Every row has
a body tap above and below it, so no diffusion lies 15 um or more from a tap, and no stripe is wider
than 20 um. `doc/render_layout.py` draws the picture above from the GDS.

`signoff/colsa_core.toml` is the core's own configuration, of kind analog. It runs DRC (KLayout and
Magic), LVS against `netlist/colsa_core.sp`, the extraction, and the `loop` bench on the extracted
core at the three corners (row phase_margin_extracted). Its planted fault,
`tests/faults/npair_well_to_vss.patch`, straps the N pair's p-well tap to VSS in a copy of the layout
script, and LVS must catch it.

## Results

The figures below come from the CI run of 2026-12-26 at commit 51265ce (a clean clone with an empty
HOME, `.ci/run` under `taskset -c 0,1`, 78 min 38 s on two cores), at the three corners of the
specification's limits (tt 3.3 V 25 C; ss_cold ss 2.7 V -40 C with high passives; ff_hot ff 3.6 V
125 C with low passives), with 12 mismatch samples a corner for the trim rows and 3 for the model's
rows. Every bench simulates the extracted core (Magic, capacitance only) with the schematics of
the bias block, the output stage and the network, which keep their estimated wire loads. The
sign-off tool's status column reads "met on the schematic" because those three blocks are
schematics. Worst values over corners, common modes and samples are given. Rows at a gain of 50
are the project's own and run the same benches with G50 high, except gain_change, which toggles
G50 itself. The commits after 51265ce change only comments, documents, the datasheet's plot
script, `signoff/pending` and the dacloop deck, which now takes both loops through one loop-gain
block over the same cases.

| Row | Gain | Limit | Worst | Where | From | Run |
|---|---|---|---|---|---|---|
| offset_trimmed | 20 | 0.5 mV | 0.145 mV | ss_cold sample 5 | extracted core | CI at 51265ce |
| offset_trimmed_g50 (project row) | 50, codes from 20 | 0.5 mV | 0.148 mV | ss_cold sample 5 | extracted core | CI at 51265ce |
| offset_held | 20 | 2.0 mV | 0.607 mV | ff_hot sample 6 | extracted core | CI at 51265ce |
| offset_held_stretch (stretch) | 20 | 1.0 mV | 0.607 mV | ff_hot sample 6 | extracted core | CI at 51265ce |
| handover_step | 20 | 0.3 mV | 0.188 mV | ff_hot sample 12 | extracted core | CI at 51265ce |
| trim_converged | 20 | 1 | 1 in all 36 samples | | extracted core | CI at 51265ce |
| offset_untrimmed (printed) | 20 |  | 1.382 mV | ss_cold sample 10 | extracted core | CI at 51265ce |
| gain_error | 20 | 1 % | 0.119 % | ff_hot | extracted core | CI at 51265ce |
| gain_error_g50 (project row) | 50 | 1 % | 0.325 % | ff_hot | extracted core | CI at 51265ce |
| bandwidth | 20 | 250 kHz | 356 kHz | ss_cold | extracted core | CI at 51265ce |
| bandwidth_g50 (project row) | 50 | 250 kHz | 337 kHz | ss_cold | extracted core | CI at 51265ce |
| phase_margin | 20 | 60 deg | 63.8 deg | ff_hot | extracted core | CI at 51265ce |
| phase_margin_g50 (project row) | 50 | 60 deg | 67.3 deg | ff_hot | extracted core | CI at 51265ce |
| swing_low | 20 | 0.1 V | 0.036 V | ff_hot | extracted core | CI at 51265ce |
| swing_low_g50 (project row) | 50 | 0.1 V | 0.036 V | ff_hot | extracted core | CI at 51265ce |
| swing_high | 20 | 0.1 V | 0.045 V | ff_hot | extracted core | CI at 51265ce |
| swing_high_g50 (project row) | 50 | 0.1 V | 0.045 V | ff_hot | extracted core | CI at 51265ce |
| supply_current (tt only) | 20 | 400 uA | 184 uA | tt | extracted core | CI at 51265ce |
| noise (stretch) | 20 | 35 nV/rtHz | 30.0 nV/rtHz | ff_hot | extracted core | CI at 51265ce |
| noise_g50 (stretch, project row) | 50 | 35 nV/rtHz | 26.6 nV/rtHz | ff_hot | extracted core | CI at 51265ce |
| function_typical | 20 | 1 % | 0.040 % | tt | extracted core | CI at 51265ce |
| function_corners | 20 | 1 % | 0.133 % | ff_hot | extracted core | CI at 51265ce |
| startup | 20 | 50 us | 5.1 us | ss_cold | extracted core | CI at 51265ce |
| gain_change (project row) | 20 to 50 and back | 20 us | 2.3 us | ss_cold | extracted core | CI at 51265ce |
| tap_gate_resistance (project row) | both | 1 kOhm | 693 Ohm | ss_cold | network schematic alone | CI at 51265ce |
| tap_gate_leakage (project row) | both | 1 nA | 0.86 nA | ff_hot | network schematic alone | CI at 51265ce |
| n_dac_headroom (project row) | 20 | 5 % | 1.75 % | ss_cold | extracted core | CI at 51265ce |
| p_dac_headroom (project row) | 20 | 5 % | 1.63 % | ff_hot | extracted core | CI at 51265ce |
| cm_step_recovery (project row) | 20 | 0.5 mV | 0.182 mV | tt | extracted core | CI at 51265ce |
| p_dac_loop_margin (project row) | 20 | 55 deg | 69.0 deg | ss_cold | extracted core | CI at 51265ce |
| n_dac_loop_margin (project row) | 20 | 55 deg | 59.4 deg | ff_hot | extracted core | CI at 51265ce |
| p_dac_shutoff (project row) | 20 | 1 % | 0.116 % | ff_hot | extracted core | CI at 51265ce |
| n_dac_shutoff (project row) | 20 | 1 % | 0.013 % | ff_hot | extracted core | CI at 51265ce |
| dac_leak (project row) | 20 | 1 % | 0.071 % | ff_hot | extracted core | CI at 51265ce |
| dac_loop_overload (project row) | 20 | 1 mV | 0.008 mV | tt | extracted core | CI at 51265ce |
| dac_loop_overload_g50 (project row) | 50 | 1 mV | 0.029 mV | tt | extracted core | CI at 51265ce |
| dac_loop_overload_high_supply (project row, ss_cold at 3.6 V) | both | 1 mV | 0.007 mV | ss_cold vdd=3.6 | extracted core | CI at 51265ce |
| cm_step_recovery_g50 (project row) | 50 | 0.5 mV | 3.205 mV, open | ss_cold | extracted core | CI at 51265ce |
| model_agreement | 20 | 0.2 mV | 0.040 mV | tt sample 2 | model against the extracted core | CI at 51265ce |
| p_dac_dnl (project row) | 20 | 1 LSB | 0.266 LSB | ss_cold sample 1 | model, weights from the extracted core | CI at 51265ce |
| n_dac_dnl (project row) | 20 | 1 LSB | 0.421 LSB | ss_cold sample 2 | model, weights from the extracted core | CI at 51265ce |
| n_dac_dnl_typical (project row) | 20 | 1 LSB | 0.020 LSB | tt, no mismatch | model, weights from the extracted core | CI at 51265ce |
| trim_yield (stretch) | 20 | 99 % | 100 % of 500 (95 % interval 99.26 to 100 %) | every corner | model, spreads from the schematic core | CI at 51265ce |
| core_area (printed) |  |  | 336,858 um2 | bounding box of the drawn core | drawn core | CI at 51265ce |

The models configuration, `signoff/colsa.toml`, ended SIGNOFF OPEN, with both planted circuit
faults caught (phase margin 55.9 deg at ff_hot with half the N-side Miller capacitor, N-DAC DNL
2.05 LSB at tt with two MSB units missing): its only failing item is cm_step_recovery_g50 at
ss_cold, 3.205 mV against 0.5 mV, which stands in `signoff/pending` with five recorded attempts.
cm_step_recovery, which read 0.522 mV at ss_cold before, meets its row at every corner since the
DAC input loops were mended (design notes, section Input stage). The core's own configuration,
`signoff/colsa_core.toml`, ended SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched, its
planted layout fault caught, and phase_margin_extracted met at every corner. The `swing` figures
come from a transient shown settled, because at ss_cold its operating point had come from
ngspice's transient fallback with the code pins at 0 (design notes, section Measurement).

Open in `signoff/pending`: cm_step_recovery_g50 at ss_cold, where the common-mode step drives OUT
into the top rail at a gain of 50 (design notes, section Output stage); cm_step_recovery at the
crossings of ss, -40 C and 3.6 V and of ff, 125 C and 3.6 V with high passives (design notes,
section Layout, Crossings with the mended DAC loops); and the CPU budget of the two-core CI run
(section Budget).

The COLSA datasheet gives these rows with least and typical values, the trim procedure and plots.

## Budget

A CI run that passes 120 minutes does not land, and CI may have two cores. The whole of `.ci/run`
on a clean clone with an empty HOME must therefore take at most 90 CPU-minutes by GNU time, and
at most 60 minutes under `taskset -c 0,1`, on a machine where tt sample 1 of the trim bench at
commit cad3639 (the sign-off's own header and netlist, one core) takes 116.5 s. On another
machine both bounds scale with that sample's time there. The sign-off tool sizes its pool from
the CPU affinity, and every ngspice run takes one thread, so `taskset -c 0,1` is a faithful
two-core run.

| Run | Cores | Wall | CPU-minutes (GNU time) | Reference sample on that machine | CPU-minutes scaled to 116.5 s |
|---|---|---|---|---|---|
| cad3639, clean clone (COLSA architecture, section Sign-off on two cores) | 8 | 26 min 17 s | 157 | 116.5 s | 157 |
| cad3639, the same under `taskset -c 0,1` (same source) | 2 | 75 min 52 s | 139 | 116.5 s | 139 |
| 355717c, clean clone under `taskset -c 0,1`, a slower machine, four more simulations beside it | 2 | 71 min 41 s | 139.0 | 226.2 to 305.5 s | 53.0 to 71.6 |
| b3da5c3, the same, alone on the machine | 2 | 60 min 10 s | 116.1 | 226.2 to 305.5 s | 44.3 to 59.8 |
| 51265ce, the same, beside simulations pinned to the other six cores | 2 | 78 min 38 s | 154.0 | 183.0 s | 98.0 |

The reference sample was run at cad3639 on a core of its own beside the CI run at 355717c, twice
(305.5 s and 259.7 s), and took 226 to 281 s in eight side-by-side pairings on the same machine
that day, so that machine is 1.9 to 2.6 times slower than the first. Scaled by the fastest of
these (226.2 s), the run at b3da5c3 took 59.8 CPU-minutes and 31.0 minutes, within both bounds.
A trim sample took 81.5 to 109.8 s of one core in that run (sample_cpu_s), and 105.7 to 150.9 s
in the run at 355717c, beside which the reference samples and two other benches ran.

The run at 51265ce, with the mended DAC input loops, took 78 min 38 s and 154.0 CPU-minutes. The
reference sample, run once at cad3639 on a core of its own beside it, took 183.0 s, so scaled it
took 98.0 CPU-minutes and 50.0 minutes: the CPU budget of 90 is missed and stands in
`signoff/pending`. A trim sample took 97 to 178 s of one core (76.9 minutes for the bench against
58.3), although its holds are a tenth as long, and the step at a gain of 50 and the overload
bench added 12 and 3.6 minutes.

The table below gives each bench's share, read from the file times of each run's folder, so it is
approximate (the folders' sums, 116.0 and 153.8 minutes in the runs at b3da5c3 and 51265ce, come
close to GNU time's totals, which also hold the build, the tests, DRC, LVS and the extraction).
Runs are those of the run at 51265ce.

| Bench | Runs | CPU-minutes in the CI run at b3da5c3 | CPU-minutes in the CI run at 51265ce | Longest run (min) |
|---|---|---|---|---|
| trim | 36 | 58.3 | 76.9 | 3.0 |
| model | 10 | 13.6 | 13.1 | 1.7 |
| step | 6 | 9.2 | 21.2 | 4.3 |
| loop | 6 | 5.6 | 6.0 | 1.3 |
| gain | 6 | 5.3 | 5.7 | 1.4 |
| gainchange | 3 | 3.7 | 3.8 | 1.3 |
| dacloop | 3 | 2.2 | 2.6 | 1.1 |
| startup | 3 | 1.9 | 2.1 | 0.8 |
| noise | 6 | 1.9 | 2.7 | 0.6 |
| swing | 6 | 1.4 | 1.7 | 0.4 |
| dac | 3 | 1.0 | 1.5 | 0.6 |
| function | 3 | 1.2 | 1.4 | 0.5 |
| yield | 3 | 1.2 | 1.1 | 0.4 |
| iq | 1 | 0.2 | 0.2 | 0.2 |
| tapgate | 3 | 0.1 | 0.1 | 0.0 |
| fault miller_half (loop) | 3 | 5.0 | 4.8 | 2.1 |
| fault ndac_msb_short (model) | 1 | 1.5 | 1.8 | 1.8 |
| `signoff/colsa_core.toml`, loop | 3 | 2.7 | 3.4 | 1.4 |
| overload | 8 | none | 3.6 | 0.6 |

In the run at 51265ce the spec check of `signoff/colsa.toml` took 4331 s of wall time, its two
planted faults 174 s, and `signoff/colsa_core.toml` DRC 37 s, LVS 11 s and extraction 10 s.
`make test` took 48 s of it. Every new bench or setting is timed at one
corner with `signoff sim` before it joins CI and is entered here.

## Model

`model/colsa.va` is a Verilog-A model of the macro at its pins, which `make build` compiles with
OpenVAF into `build/colsa.osdi`. It is continuous-time only. The output is

    OUT = REF + gain (INP - INN + vos)

with soft limits at swing_low and VDD - swing_high and one pole at f_pole. The offset vos is each
pair's offset with its DAC's correction, weighted by the N pair's share of the tail, a logistic in
the op amp's input common mode with the centre and width of the handover. Each DAC is six
segment weights, so a DAC whose segments are not binary behaves as the transistors do. Each
pair's own offset has a slope over common mode and a bend near the rail that takes its
headroom, and hands over on a logistic of its own. The network adds a common-mode slope against
REF (its ratio mismatch). G50 selects a gain, a pole and a slope of its own (gain_50, f_pole_50,
cm_slope_50), and the pairs' and DACs' offsets, which are the op amp's referred to the pins at 20,
reach the pins as (1 + 1/G) of the op amp's own at either gain. The model bench reads the three
from the transistors with G50 high (the network's nodes at three operating points and an ac run),
and model_agreement compares the curves at 20.

| Bench | Rows | What it does |
|---|---|---|
| `model` (`colsa/model.py`) | model_agreement, p_dac_dnl, n_dac_dnl, n_dac_dnl_typical | At its corner and sample, reads every parameter from the transistors (each pair's offset and segment weights at its trim point from 14 operating points, the network's gain and slope from its own nodes, the handover from the N-DAC's share over common mode, the pairs' bends from the curve at code 32, the pole and swing from an ac run and two operating points), trims the transistors with `colsa/trim.py`, and prints the largest difference of the model's and the transistors' offset curves at 21 common modes from 0 to VDD with the trimmed codes. The model then steps each DAC through its 64 codes at its trim point and prints its DNL. |
| `yield` (`colsa/trim_yield.py`) | trim_yield (stretch) | Draws 500 samples of the model's parameters, runs the trim search of `colsa/trim.py` on each with the model in ngspice, and prints the share whose trimmed offset stays within 0.5 mV from 0 to 3.3 V at 25 C, with its failures, the samples that did not converge and the 95 % Clopper-Pearson interval. The spreads come from an operating point of the schematic core at the corner and the kit's matching coefficients, with the devices found by their nets (`colsa/spread.py`). The folding sources and each DAC's tail device and mirror input are drawn once a sample, so they act on every parameter that they share. |

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, which is then built
again with `make build`. Each patch begins by saying that it is a deliberate test bug.

| Patch | Configuration | Slip | Caught by |
|---|---|---|---|
| `tests/faults/npair_well_to_vss.patch` | `signoff/colsa_core.toml` | The N pair's p-well tap strapped to VSS in the layout script | LVS |
| `tests/faults/miller_half.patch` | `signoff/colsa.toml` | Both parts of the N-side Miller capacitor, the one that stays and the one that G50 switches out, entered at half their area | phase_margin |
| `tests/faults/ndac_msb_short.patch` | `signoff/colsa.toml` | The N-DAC's MSB segment drawn and listed with 30 units in place of 32, in the schematic and the layout script alike | n_dac_dnl_typical (tt, no mismatch, one model run), as the model computes it from the transistors' segment weights; 2.05 LSB on the patched copy (signoff run of the faults at commit c9e7bed) |

## Use

    make test     # makes the virtual environment, builds, and runs the project's own tests
    make          # builds as needed, then runs the whole sign-off on every configuration

The first `make` creates a virtual environment in `build/venv` with the `python3` first on PATH
and installs the packages of `requirements.txt` there, because Debian's own Python refuses pip
outside one (PEP 668) and needs the package `python3-venv` to make one. The tests, the layout
script, `doc/plots.py` and the trim, model and yield benches all run `build/venv/bin/python`, so
they do not depend on PATH. Both commands also build the GDS of the core and the compiled model,
so they work from a fresh clone. Remove `build/` to make the environment again after changing
`python3`. `make BENCH` (trim, gain, loop, swing, iq, noise, function, startup, dac, step,
dacloop, gainchange, tapgate, model, yield) runs one bench at tt, and `make plots` draws the
datasheet's plots from a whole sign-off run. `build/venv/bin/python -m colsa.trim --process tt
--seed 3 --curve` trims one mismatch sample outside the sign-off and prints its codes, figures
and offset curve (with `PDK_ROOT` set, which make takes as `/opt/pdk` when it is unset).

The project needs `signoff`, the sign-off command of this workplace, together with ngspice and
libngspice, OpenVAF, Magic, Netgen and KLayout. The last line of a sign-off run is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the one list of open items, which CI prints.

CI (`.ci/run`) runs with `PATH=/usr/local/bin:/usr/bin:/bin`, as a fresh account has it, so that
a Python earlier on another PATH cannot hide a missing step. It installs `python3-venv` where it
is missing, checks that the tools are installed and runs `make test`, then `make`. The second runs
`signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on
SIGNOFF FAIL or ERROR of any, or on a sign-off that exits with an error.

## Trim procedure

`colsa/trim.py` acts as the wafer-sort tester. It holds one ngspice session open through
libngspice and sets the code pins with `alter` on their sources, so the deck is never expanded
again. At 25 C and 3.3 V it searches TP by successive approximation at a common mode of 0.2 V,
then TN at VDD - 0.2 V, each ending with the better of two neighbouring codes, and checks the
offset at mid-supply. A search converges when its residual is within 0.11 mV and its code is
neither 0 nor 63. The trim bench then sweeps the common mode from 0 to VDD at every
supply and temperature of the grid (2.7, 3.3, 3.6 V by -40, 25, 125 C), with the codes held, then once at a gain of 50 at 25 C and 3.3 V with the same codes (G50 set by one `alter`, no
second search, offset read as (V(OUT) - V(REF))/50), and once more untrimmed at 20.

The session sets ngspice's HSPICE compatibility mode, which the kit's models need and which the
sign-off tool sets for its decks. Every operating point of the macro needs gmin stepping, because
its weak-inversion branches on the kit's 5 V models do not converge by plain Newton iteration
(Design notes, section Measurement). The session solves with KLU. The search and the mid-supply
check read separate operating points. Each sweep is one transient instead, in which the common
mode climbs a staircase of levels, each reached by a 1 ms ramp and held for 40 ms, so only its
first operating point needs gmin stepping. The levels lie every 50 mV within 0.3 V of each rail
and through the handover (0.8 V to 1.6 V at -40 C, 0.8 V to 1.65 V at 25 C, 0.7 V to 1.8 V at
125 C), and every 0.2 V between, where one pair works alone and the curve is smooth. Every level
is read at half its hold and at its end, and a level whose offset moves by more than 1 uV between
the two reads fails the run, as an ngspice error does. `--sweep points` sweeps the same levels
by separate operating points instead, for comparison, and `--coarse-error` prints how far
curves swept at every 50 mV lie from the straight lines through the kept levels, which bounds
how far the figures can move (1.3 uV over 198 curves, design notes, section Measurement, Sign-off
on two cores).

The bench prints the time of a sample as `sample_cpu_s`. Side by side on tt sample 1 of the
sign-off's own header and netlist, each run on its own core, a sample took 47 to 54 % of the CPU
time of commit cad3639 in four pairings (119 to 141 s against 246 to 263 s), against a budget of
55 %, with every printed figure the same.

## Documents

- `doc/design_review.rst`: the faults the plan was reviewed for, with their fixes and the runs
  that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
