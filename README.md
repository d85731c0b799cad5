# COLSA

COLSA is a current-sense amplifier hard macro for a microcontroller on SKY130. It amplifies the
voltage across an external shunt by 20 and adds it to a reference, from a 2.7 V to 3.6 V supply,
with the shunt anywhere from ground to the rail, from -40 C to 125 C:

    OUT = REF + 20 (INP - INN)

Its op amp has a rail-to-rail input made of an NMOS and a PMOS pair, both in weak inversion. A
current switch hands the tail current from the P pair to the N pair as the common mode rises. Each
pair has its own 6-bit trim DAC, which steers a binary fraction of that pair's own tail current
into the summing cascode, so each correction fades with its pair across the handover and the
trimmed offset stays flat. The trim codes are pins, set at wafer sort by the trim procedure in
`colsa/trim.py`. Every device is a 5 V g5v0d10v5 MOS, res_high_po or cap_mim_m3_1.

```
             R1 = 6 k        R2 = 120 k
 INP ──────/\/\/───┬──────/\/\/──────────── REF
                   │ VIP
 INN ──────/\/\/───┼───┬──/\/\/────────────────────┐
                   │   │ VIN                       │
              ┌────▼───▼──────────┐ GP  ┌───────────────┐
 TP5..TP0 ───►│ colsa_core        ├────►│ colsa_output  ├──┴── OUT
 TN5..TN0 ───►│ P pair, N pair,   │ GN  │ class-AB,     │
              │ handover, 2 DACs, ├────►│ Miller C, Rz  │
              │ summing cascode   │     └───────▲───────┘
              └─────────▲─────────┘             │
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
| colsa_output | `netlist/colsa_output.sp` | Floating class-AB pair, two translinear stacks, common-source output devices, Miller capacitors with nulling resistors |
| colsa_network | `netlist/colsa_network.sp` | res_high_po difference network, R1 = 4 units in parallel, R2 = 5 in series, each side |
| colsa_opamp, colsa | `netlist/colsa_opamp.sp`, `netlist/colsa.sp` | Parents that the benches include |

The top subcircuit is `colsa INP INN REF OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 VDD VSS`.
Trim codes are offset binary with 32 at the centre. Raising either code lowers the offset at the pins.

## Layout

colsa_core is drawn. `layout/colsa_core.py` draws it with `klayout.db` into
`build/gds/colsa_core.gds` (`make build`), and every bench of `signoff/colsa.toml` simulates its
extraction. The other blocks stay schematics with estimated wire loads.

![Drawn core](doc/colsa_core_layout.png)

The core is six blocks side by side under one routing channel. Each block is a stack of device rows
with a strap channel of met3 at its right, and brings every net that leaves it to its top edge. The
channel above runs one met4 trunk for each net, with met3 risers onto the blocks' pins, and carries
the port labels.

| Block | File | Contents |
|---|---|---|
| Input pairs | `layout/pairs.py` | P pair and P-DAC tail device in an n-well on SP, N pair and N-DAC tail device in an isolated p-well on SN, each pair interleaved A B B A by finger pairs with dummies; handover switch, tail source, handover mirror, SN bleed |
| DAC inputs | `layout/inputs.py` | Followers of both DAC mirror inputs, their sinks and gate lift, the two loop capacitors |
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

The figures below come from the CI run of 2026-12-25 at commit ecac66f (a clean clone with an empty
HOME, `.ci/run`, 25 min 41 s on 8 cores), at the three corners of the specification's limits (tt
3.3 V 25 C; ss_cold ss 2.7 V -40 C with high passives; ff_hot ff 3.6 V 125 C with low passives), with
12 mismatch samples a corner for the trim rows. Every bench simulates the extracted core (Magic,
capacitance only) with the schematics of the bias block, the output stage and the network, which
keep their estimated wire loads. The sign-off tool's status column reads "met on the schematic"
because those three blocks are schematics. Worst values over corners, common modes and samples
are given. A trim sample took 115 to 194 s of one core.

| Row | Limit | Worst | Where |
|---|---|---|---|
| offset_trimmed | 0.5 mV | 0.126 mV | ff_hot sample 10 |
| offset_held | 2.0 mV | 0.330 mV | tt sample 1 |
| offset_held_stretch (stretch) | 1.0 mV | 0.330 mV | tt sample 1 |
| handover_step | 0.3 mV | 0.214 mV | tt sample 9 |
| trim_converged | 1 | 1 in all 36 samples | |
| offset_untrimmed (printed) | | 1.335 mV | ss_cold sample 4 |
| gain_error | 1 % | 0.130 % | ff_hot |
| bandwidth | 250 kHz | 384 kHz | ss_cold |
| phase_margin | 60 deg | 63.9 deg | ff_hot |
| swing_low | 0.1 V | 0.036 V | ff_hot |
| swing_high | 0.1 V | 0.045 V | ff_hot |
| supply_current (tt only) | 400 uA | 181 uA | tt |
| noise (stretch) | 35 nV/rtHz | 29.8 nV/rtHz | ff_hot |
| function_typical | 1 % | 0.045 % | tt |
| function_corners | 1 % | 0.132 % | ff_hot |
| startup | 50 us | 3.5 us | tt |
| n_dac_headroom (project row) | 5 % | 1.74 % | ss_cold |
| p_dac_headroom (project row) | 5 % | 1.58 % | ff_hot |
| cm_step_recovery (project row) | 0.5 mV | 0.690 mV, missed | tt |
| p_dac_loop_margin (project row) | 55 deg | 68.3 deg | ss_cold |
| n_dac_loop_margin (project row) | 55 deg | 67.4 deg | ff_hot |
| model_agreement | 0.2 mV | not built yet | |
| trim_yield (stretch) | 99 % | not built yet | |
| core_area (printed) | | 318,514 um2 | bounding box of the drawn core |

The core's own configuration, `signoff/colsa_core.toml`, ended SIGNOFF PASS in the same run: DRC
clean in KLayout and Magic, LVS matched, its planted layout fault caught, and the row
phase_margin_extracted met with 63.9 deg at ff_hot. The models configuration ended SIGNOFF OPEN,
with cm_step_recovery and model_agreement open in `signoff/pending`. In that run ngspice found one
operating point of the `swing` bench only by its transient fallback, which the sign-off tool
reports as a note and which was not looked into further.

The COLSA datasheet gives these rows with least and typical values, the trim procedure and plots.

## Use

    make          # builds and runs the whole sign-off
    make test     # runs the tests of the project's own measurements and trim procedure

`make BENCH` (trim, gain, loop, swing, iq, noise, function, startup, dac, step, dacloop) runs one
bench at tt.
`python3 -m colsa.trim --process tt --seed 3 --curve` trims one mismatch sample outside the sign-off
and prints its codes, figures and offset curve.

The project needs `signoff`, the sign-off command of this workplace, together with ngspice and
libngspice, OpenVAF, Magic, Netgen and KLayout. The last line of a sign-off run is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the one list of open items, which CI prints.

CI (`.ci/run`) installs the Python packages in `requirements.txt`, builds, runs the tests and the
whole sign-off on every configuration in `signoff/`, and fails on SIGNOFF FAIL or ERROR of any.

## Trim procedure

`colsa/trim.py` acts as the wafer-sort tester. It holds one ngspice session open through
libngspice and sets the code pins with `alter` on their sources, so the deck is never expanded
again. At 25 C and 3.3 V it searches TP by successive approximation at a common mode of 0.2 V,
then TN at VDD - 0.2 V, each ending with the better of two neighbouring codes, and checks the
offset at mid-supply. A search converges when its residual is within one LSB (0.11 mV) and its
code is neither 0 nor 63. The trim bench then sweeps the common mode from 0 to VDD in 50 mV steps
at every supply and temperature of the grid (2.7, 3.3, 3.6 V by -40, 25, 125 C), with the codes
held, and once more untrimmed.

The session sets ngspice's HSPICE compatibility mode, which the kit's models need and which the
sign-off tool sets for its decks. Every operating point of the macro needs gmin stepping, because
its weak-inversion branches on the kit's 5 V models do not converge by plain Newton iteration
(Design notes, section Measurement). The search and the mid-supply check read separate operating
points. Each sweep is one transient instead, in which the common mode climbs a staircase of 50 mV
levels, each reached by a 1 ms ramp and held for 400 ms, so only its first operating point needs gmin
stepping. Every level is read at half its hold and at its end, and a level whose offset moves by
more than 1 uV between the two reads fails the run, as an ngspice error does. `--sweep points`
sweeps by separate operating points instead, for comparison.

The bench prints the time of a sample as `sample_cpu_s`. On the schematic, tt, seed 3 took 27 s of
one core with the staircase against 196 s by separate operating points, with the same figures
(standalone runs of 2026-12-25 at commit d774423). With the drawn core's extraction, `signoff sim`
of `trim` at tt without mismatch took 91 s, and the same sample by separate operating points 793 s.
The plan's budget is one minute, and the open item in `signoff/pending` stays until a sign-off run
has timed the extracted core at every corner.

## Documents

- `doc/design_review.rst`: the faults the plan was reviewed for, with their fixes and the runs
  that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
