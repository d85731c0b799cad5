Design review
=============

The plan was read by reviewers who had only the requirements and the plan. They worked
concrete cases by hand from the kit's model cards and reported each fault with its failing
case. The plan was fixed before any circuit was drawn. A second reading of the plan and the
specification later added rows 9 and 10. A reading of the landed schematics and benches, before
the core was drawn, added rows 11 to 17, and a reading of the plan for the two mode pins and the
whole macro drawn added rows 18 to 21. A reading of the plan for sign-off on two cores and for
the DAC input loops over the whole fade found rows 22 to 26. The table keeps the result. Rows, benches and
figures are the ones named in ``signoff/colsa.toml`` and the specification's limits.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both pairs were given one slope factor. With the kit's real slope factors the P region
       at ss_cold loses bandwidth, the N region at ff_hot loses phase margin, and the N-DAC
       spans too little.
     - high
     - Each pair is sized from its own simulated gm/Id. The handover mirror sets the N tail so
       that both pairs give the same gm, and each DAC fraction comes from its own pair.
     - ``loop`` bench at low, handover and high common mode, every corner (bandwidth,
       phase_margin); trim_converged
   * - 2
     - Output devices sized at ss_cold only. At ff_hot with OUT 0.1 V from a rail, the load
       and the network draw up to 200 uA and the device drops 107 to 154 mV.
     - high
     - On-resistance of 0.45 kOhm or less at ff, 125 C, 3.6 V with 200 uA, checked at ss_cold
       and at fast, hot and 2.7 V. The output pole and Rz are rechecked with the larger gates.
     - ``swing`` bench at every corner (swing_low, swing_high); crossings run
   * - 3
     - DAC units at the pair's current density are 0.5 um2 half devices with 29 % mismatch.
       The mid-scale step is negative in a third of DACs, the handover step fails in a
       quarter of runs, and the convergence test could never fail.
     - high
     - One common-mode-gated DAC tail device per pair takes the fraction, and a binary mirror
       sized for 2 % unit mismatch splits it into six segments. Convergence needs the measured
       residual at the chosen code within one LSB and a code away from both ends.
     - ``trim`` bench over 36 samples (trim_converged, handover_step); the search's tests
       against a weak, a reversed and a heavy MSB segment (``tests/test_search.py``)
   * - 4
     - With the N pair's body at VSS its slope factor changes from the trim point to the
       handover, so the N correction is 9 to 11 % off where it matters.
     - medium
     - The N pair and its DAC tail device sit in an isolated p-well tied to SN, the P pair and
       its DAC tail device in an n-well tied to SP.
     - handover_step; model_agreement (``model`` bench)
   * - 5
     - The kit models all MOS mismatch as threshold shifts, which do not scale with temperature,
       while the weak-inversion correction is PTAT. The trimmed offset drifts by about 0.35 of
       the untrimmed offset at 125 C.
     - medium
     - Untrimmed sigma of 0.6 mV or less for each pair, from large pairs and folding sources
       whose share is 0.35 mV or less.
     - ``trim`` bench grid (offset_held, offset_held_stretch)
   * - 6
     - Flicker noise of a small N pair reaches 22 to 26 nV/rtHz at 10 kHz, so the total reaches
       32 to 36 nV/rtHz at ff_hot with the common mode high.
     - medium
     - N pair of about 1,100 um2 a device, noise budgeted for each pair region.
     - ``noise`` bench at low and high common mode (noise, a stretch row)
   * - 7
     - Resetting ngspice at every code change re-expands the deck, so a trim sample takes about
       2 minutes and CI about 72 core-minutes.
     - medium
     - One libngspice session a sample, codes set by ``alter`` on the code-pin sources, no reset.
       The time of one sample is recorded with the trim bench.
     - CI wall time; ``sample_cpu_s`` printed by the ``trim`` bench. Every operating point of
       the macro needs gmin stepping, so the sweeps now run as transient staircases. A sample on
       the extracted core still takes 184 to 308 s (CI run at commit 7262450), so the budget is missed and listed in
       ``signoff/pending``
   * - 8
     - With a 1 ms supply ramp and REF at VDD/2, OUT settles to 1 % of its final value only
       90 us after VDD crosses 90 %, whatever the circuit does.
     - medium
     - OUT is measured against its instantaneous ideal, V(REF) + 20 (V(INP) - V(INN)).
     - ``startup`` bench at every corner (startup)
   * - 9
     - The N-DAC mirror has a diode input. At ss_cold, 2.7 V and Vcm = VDD the DAC tail
       device's drain would have to sit below its source, so the correction stops. At 3.3 V the
       N trim point leaves about 20 mV across it and the code found there overcorrects at
       mid-supply.
     - high
     - Each DAC mirror has a low-voltage input that holds its DAC tail device's drain about
       0.25 V from the rail and drives the mirror gates through a level shift. The P-DAC gets
       the same input at the bottom rail.
     - ``dac`` bench at every corner (the project's rows n_dac_headroom and p_dac_headroom,
       span within 5 % of the trim point's); ``trim`` bench (offset_trimmed, offset_held,
       handover_step)
   * - 10
     - Bandwidth and phase margin are required with the extracted core, but the loop bench
       runs on schematics. A wiring capacitance of 1 pF at VIN costs about 1 degree at ff_hot,
       where the budget leaves little.
     - medium
     - Once the core is drawn, its extracted netlist replaces the schematic in every bench of
       the macro, so the ``loop`` bench runs on it at every corner and all three common modes.
     - ``loop`` bench on the extracted core at every corner (bandwidth, phase_margin), and the
       row phase_margin_extracted of ``signoff/colsa_core.toml``
   * - 11
     - A common-mode step judged at code 32 cannot see the DAC inputs, because both DACs' outputs
       cancel there. With TP 63 and TN 0 a step of 0 V to VDD in 100 ns settles within 10 mV at
       OUT only after 15 us at tt and 26 us at ss_cold, because each DAC mirror gate is slewed by
       1 uA.
     - high
     - DAC mirror inputs that slew fast and settle without ringing. A step bench at code 32 and
       at full scale both ways, judged against the settled output.
     - ``step`` bench, project row cm_step_recovery, every corner on the extracted core; the
       crossing of ff, 125 C and 3.6 V with high passives misses it and is open in
       ``signoff/pending``; ``dacloop`` bench, project rows p_dac_loop_margin and
       n_dac_loop_margin (55 deg), every corner
   * - 12
     - Once the core is drawn every bench simulates its extraction. A fault patched only into the
       schematic leaves the simulated netlist unchanged or breaks the layout match, and a layout
       patch without a build step leaves the clean GDS in the copy.
     - high
     - A fault in the drawn core patches the layout script (and the schematic where the circuit
       changes) and is built again with ``make build``.
     - the layout fault ``tests/faults/npair_well_to_vss.patch`` in ``signoff/colsa_core.toml``
       (caught by LVS); the circuit fault ``tests/faults/ndac_msb_short.patch`` in
       ``signoff/colsa.toml``, which draws the N-DAC's MSB segment with 30 units in both the
       schematic and the layout script, is built again, and is caught by the model's DNL (project
       row n_dac_dnl_typical at tt without mismatch, since row 24; 2.05 LSB on the patched copy,
       the CI run at commit b3da5c3)
   * - 13
     - Magic writes one device a stripe, so the extraction holds several times the schematic's
       devices and every trim operating point costs in proportion. CI could reach an hour or more.
     - medium
     - Count the extraction's devices and time its operating points before the benches switch to
       it. Sweep the trim bench's common mode by a transient staircase, checked against separate
       operating points.
     - design notes, sections Layout (Operating points on the extraction) and Measurement; CI
       wall time; ``sample_cpu_s`` of the ``trim`` bench
   * - 14
     - colsa_core had ports VCP and VCN that connected to nothing inside it, a floating pin on the
       drawn block.
     - low
     - VCP and VCN are internal to colsa_bias, which uses them for its own cascodes.
     - LVS of ``signoff/colsa_core.toml``
   * - 15
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and the P-DAC switches and
       code inverters are such devices in the noise bench, so its figure could read low.
     - low
     - The contribution of every device was printed at 10 kHz at tt, both common modes. Only the
       idle bit-5 inverter NMOS read negative, by 7.8e-6 nV/rtHz at most.
     - design notes, section Measurement (Negative noise of fully-on NMOS in the noise bench)
   * - 16
     - A nulling resistor swapped with its Miller capacitor moves the phase margin by under 0.1
       degree, since the zero sits near 100 MHz, so such a planted fault would not be caught.
     - high
     - The planted loop fault enters one side's Miller capacitor at half its area (both of its
       parts, since G50 switches one of them).
     - the circuit fault ``tests/faults/miller_half.patch`` in ``signoff/colsa.toml``, caught by
       phase_margin (55.8 deg at ff_hot on the patched copy of the gain-50 output stage, ``signoff
       sim`` of ``loop``, 2026-12-26)
   * - 17
     - A yield bench cannot see the trim bench's samples, a sigma from 3 to 12 samples is 21 to
       50 % uncertain, independent draws lose the terms that several parameters share (a DAC tail
       device's mismatch scales all six segments by over 10 %), and 500 draws cannot tell 99.5 %
       from 98.5 %.
     - medium
     - Spreads from the schematic core's operating point and the kit's matching coefficients,
       with the devices found by their nets. The folding sources and each DAC's tail device and
       mirror input are drawn once a sample. The yield is printed with its failures, the samples
       that did not converge and its 95 % Clopper-Pearson interval.
     - ``yield`` bench at every corner (trim_yield, a stretch row); ``tests/test_trim_yield.py``
   * - 18
     - Tap gates of the gain setting with their bodies at the rails. At ss, -40 C and 2.7 V with
       the op amp's input at 1.35 to 1.55 V, body effect leaves both devices near threshold, and
       an NMOS of 10/0.5 beside a PMOS of 20/0.5 reaches 4.5 kOhm, which would put the input
       pole near the loop crossover.
     - high
     - Each gate device's body sits on the op amp's side of the gate, the NMOS in its own
       isolated p-well and the PMOS in its own n-well, sized for 1 kOhm or less over the op amp's
       whole input range at ss, -40 C and 2.7 V.
     - ``tapgate`` bench at every corner (project rows tap_gate_resistance and
       tap_gate_leakage); ``loop`` bench at both gains at the handover common mode, every corner
       and the crossings (bandwidth, phase_margin, bandwidth_g50, phase_margin_g50)
   * - 19
     - R1 as one series string with a tap. Its ratio sigma would rise about four times, the
       handover step would fail in about 3 samples in 10, and the 2.47 kOhm piece's heads would
       move the gain at 50 by 0.25 % at -40 C.
     - high
     - R1 stays four parallel strips a side, each cut at the same fraction for the gain-50 tap,
       with the four cut points joined. R2 stays five units.
     - ``trim`` bench over its 36 samples at both gains (handover_step, offset_trimmed,
       offset_trimmed_g50); ``gain`` bench at 50, every corner (gain_error_g50)
   * - 20
     - A gain of 50 on the compensation of 20. The closed-loop bandwidth falls to GBW/51, about
       160 kHz at ss_cold, under the specification's 250 kHz, and a row of 100 kHz would have
       eased that limit for the new setting.
     - high
     - G50 also switches part of each Miller capacitor out, on the GP or GN side of its nulling
       resistor. bandwidth_g50 holds 250 kHz and phase_margin_g50 60 deg.
     - ``loop`` bench at 50, every corner (bandwidth_g50, phase_margin_g50); ``gainchange``
       bench (gain_change)
   * - 21
     - CI already took 32 to 37 minutes and a trim sample 111 to 178 s, and the gain of 50 adds a
       sweep to every trim sample, runs of four benches and new benches, with no time line.
     - medium
     - The gain-50 sweep runs in the trim bench's open session with one ``alter`` of G50 and no
       second search, the ``gain`` bench sweeps only its two ends, and every new bench was timed
       at one corner before it joined CI. The README keeps a budget table.
     - CI wall time; the README's budget table
   * - 22
     - Phase margin of the DAC input loops at a 1 % share. Each loop is switched off on purpose
       below a small share, so at 1 % there is no loop to measure, and a kept loop crosses over
       near 1 to 2.5 kHz with its dominant pole at a few Hz, which a sweep from 1 kHz reads as
       -180 deg. A common mode typed 10 mV off moves the share by a third.
     - high
     - 55 deg at shares of 100 %, 30 % and twice each loop's designed turn-off share (4 % for the
       P loop, 3.2 % for the N loop), each share set at the corner from the handover current
       against the tail's, read through a copy of the handover diode, with the AC sweep from 1 Hz.
       Below the turn-off a clean shut-off, and no limit cycle in overload. Both loops were mended
       for it (design notes, section Input stage).
     - ``dacloop`` at every corner (p_dac_loop_margin, n_dac_loop_margin, p_dac_shutoff,
       n_dac_shutoff); ``overload`` at every corner and at ss, -40 C, 3.6 V (dac_loop_overload,
       dac_loop_overload_g50, dac_loop_overload_high_supply); ``swing`` at the crossings
   * - 23
     - Two of the suggested loop fixes break other rows. A follower biased from a current that
       never fades left 13 % of the P-DAC's current flowing at ff, 125 C, about 0.44 mV of
       correction at TP 63 in the N region. A dominant pole moved to a node whose conductance does
       not fade meets the fading pole at some share, with a margin near 7 deg there.
     - high
     - Neither was built. Each follower's bias fades with its loop or has its own off path (XDPC
       and XDPG on the P side, NQ with XDNV, XDNW and XDNO on the N side), and the dominant poles
       stay on DP and DN, whose conductance fades with the loop. The fade is held by a project row.
     - ``dac`` at every corner (dac_leak, 1 % of each DAC's span at its trim point); ``model``
       (model_agreement)
   * - 24
     - The planted DAC fault aimed at a one-minute transistor bench would escape. The ``dac``
       bench's rows are ratios of spans, and two units missing from the N-DAC's MSB scale every
       span alike, while the specification needs a circuit fault that moves a figure of the model.
       On the row n_dac_dnl the fault costs nine model runs.
     - high
     - The fault stays on the model's N-DAC DNL, aimed at the project row n_dac_dnl_typical at
       tt without mismatch, so it costs one model run. The row n_dac_dnl stays as it was.
     - faults check of ``signoff/colsa.toml`` (``tests/faults/ndac_msb_short.patch``, 2.05 LSB
       on the patched copy against 1 LSB, 1.5 minutes of one core in the CI run at commit
       b3da5c3)
   * - 25
     - The budgets did not add up. The per-bench table came from run folders on a loaded machine
       and summed to more than GNU time's total, a profiled split was set against an unprofiled
       total, and the levers give a trim sample near 56 % of its time rather than 40 %. On the
       slower machine the levers would leave 68 to 82 minutes on two cores.
     - high
     - One baseline, GNU time of the whole clean-clone run, with the per-bench table marked as
       approximate shares. The trim sample is budgeted at 55 % of its time side by side on the
       same header and netlist, and the whole run at 90 CPU-minutes scaled by the time of that
       sample on the machine that runs it, with the two-core run recorded.
     - CI on a clean clone under ``taskset -c 0,1`` and GNU time (commit b3da5c3: 60 min 10 s
       and 116.1 CPU-minutes on a machine 1.9 to 2.6 times slower, 44 to 60 CPU-minutes scaled);
       the README's budget table
   * - 26
     - Acceptance by the same figures to the printed digits at tt alone would fail every correct
       KLU change, since decks print ten digits, and would miss the figures nearest their limits,
       which lie at ss_cold and ff_hot. Shorter plateaus in ``step`` would move its reference by
       up to 0.1 mV.
     - medium
     - Every bench is compared before and after at the three corners and at the pending
       crossings, with a tolerance for each kind of figure. The plateaus of ``step`` and the
       transient of ``swing`` are part of their measures and stay.
     - side-by-side runs in the design notes (section Measurement, Sign-off on two cores)
