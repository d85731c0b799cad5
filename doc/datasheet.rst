COLSA datasheet
===============

COLSA is a current-sense amplifier hard macro on SKY130. It amplifies the voltage across an
external shunt by 20, or by 50 with G50 high, and adds it to a reference,
OUT = REF + G (INP - INN), from a supply of 2.7 to 3.6 V and from -40 to 125 C, with the shunt
anywhere from ground to the rail. Its op amp has a
rail-to-rail input of an N pair and a P pair, and a current switch hands the tail current from
the P pair to the N pair as the common mode rises. Each pair has its own 6-bit trim DAC, which
steers a fraction of that pair's tail current, so each correction fades with its pair across the
handover. The codes are set once at wafer sort and held on the code pins. Every device is a 5 V
g5v0d10v5 MOS, res_high_po or cap_mim_m3_1.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description
   * - INP
     - input
     - Shunt, high side. It sees about 126 kOhm (R1 = 6 kOhm and R2 = 120 kOhm) to REF.
   * - INN
     - input
     - Shunt, low side. It sees about 126 kOhm to OUT.
   * - REF
     - input
     - Output reference, usually VDD / 2 from a low-impedance source.
   * - OUT
     - output
     - REF + G (INP - INN), rated into 10 kOhm and 20 pF to mid-supply.
   * - G50
     - input
     - Gain select, G = 50 when high and 20 when low. CMOS levels (VSS or VDD).
   * - TP5 to TP0
     - input
     - P-pair trim code, TP5 the MSB. CMOS levels (VSS or VDD), held after trim.
   * - TN5 to TN0
     - input
     - N-pair trim code, TN5 the MSB. CMOS levels (VSS or VDD), held after trim.
   * - VDD
     - supply
     - 2.7 to 3.6 V.
   * - VSS
     - supply
     - Ground.

Both codes are offset binary with 32 at the centre, where the DAC adds no correction. Raising
either code lowers the offset at the pins, input-referred at a gain of 20, by about 0.13 mV a step
on TP and 0.11 mV on TN, at 25 C and 3.3 V. These are the mean steps over each code's range at tt,
from the segment weights that the model bench reads from the transistors: 0.135 mV on TP and
0.109 mV on TN without mismatch, and 0.127 to 0.145 mV and 0.102 to 0.110 mV over three mismatch
samples (signoff sim of the model bench at tt, commit 8a1873d).

INP and INN see the same resistance at both gains. G50 moves the op amp's inputs from one tap of
the network to the other and switches part of the compensation out, so the bandwidth and the
phase margin stay about the same at 50 as at 20. OUT reaches its new value within 0.5 % a few
microseconds after G50 changes, either way. The codes trimmed at 20 hold at 50.

Electrical characteristics
--------------------------

Each figure is the least, typical or greatest over the three corners of the specification and
every case of its bench, with 12 mismatch samples a corner for the trim rows and 3 for the
model's rows:

- tt: tt, 3.3 V, 25 C
- ss_cold: ss, 2.7 V, -40 C, high resistors and capacitors
- ff_hot: ff, 3.6 V, 125 C, low resistors and capacitors

Typical is the median of the samples at tt for rows with mismatch samples and the worst case at
tt for the others. The output is loaded with 10 kOhm and 20 pF to mid-supply. Every bench
simulates the drawn core's extraction (Magic, capacitance only) with the schematics of the bias
block, the output stage and the network. Every figure is from the CI run of 2026-12-26 at commit
51265ce (COLSA, section Results), read from its run folders. Rows at 50 are measured with G50
high and the codes trimmed at 20.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 12 8 12 11

   * - Parameter (row)
     - Least
     - Typical
     - Greatest
     - Limit
     - Unit
     - Worst at
     - From
   * - Offset after trim, 25 C and 3.3 V, common mode 0 to VDD (offset_trimmed)
     - 0.039
     - 0.071
     - 0.145
     - at most 0.5
     - mV
     - ss_cold sample 5
     - extracted core
   * - Offset at a gain of 50 with the codes trimmed at 20, 25 C and 3.3 V (offset_trimmed_g50)
     - 0.036
     - 0.070
     - 0.148
     - at most 0.5
     - mV
     - ss_cold sample 5
     - extracted core
   * - Offset with the codes held, every supply and temperature (offset_held, offset_held_stretch)
     - 0.097
     - 0.244
     - 0.607
     - at most 2.0 (stretch 1.0)
     - mV
     - ff_hot sample 6
     - extracted core
   * - Offset step across the handover after trim, 25 C (handover_step)
     - 0.051
     - 0.092
     - 0.188
     - at most 0.3
     - mV
     - ff_hot sample 12
     - extracted core
   * - Trim converged, 1 = yes (trim_converged)
     - 1
     - 1
     - 1
     - at least 1
     -
     - 1 in all 36 samples
     - extracted core
   * - Offset before trim, codes 32 (offset_untrimmed, printed)
     - 0.124
     - 0.615
     - 1.382
     - none
     - mV
     - ss_cold sample 10
     - extracted core
   * - Gain error, OUT from 0.25 V to VDD - 0.25 V (gain_error)
     - 0.0003
     - 0.039
     - 0.119
     - at most 1
     - %
     - ff_hot
     - extracted core
   * - Gain error at 50 (gain_error_g50)
     - 0.0016
     - 0.098
     - 0.325
     - at most 1
     - %
     - ff_hot
     - extracted core
   * - Closed-loop -3 dB bandwidth into 20 pF (bandwidth)
     - 356
     - 498
     - 965
     - at least 250
     - kHz
     - ss_cold
     - extracted core
   * - Closed-loop -3 dB bandwidth at 50 (bandwidth_g50)
     - 337
     - 466
     - 888
     - at least 250
     - kHz
     - ss_cold
     - extracted core
   * - Loop phase margin into 20 pF (phase_margin)
     - 63.8
     - 67.3
     - 76.2
     - at least 60
     - deg
     - ff_hot
     - extracted core
   * - Loop phase margin at 50 (phase_margin_g50)
     - 67.3
     - 70.2
     - 77.6
     - at least 60
     - deg
     - ff_hot
     - extracted core
   * - Output low level (swing_low, swing_low_g50)
     - 0.021
     - 0.027
     - 0.036
     - at most 0.1
     - V
     - ff_hot, either gain
     - extracted core
   * - Output high level below VDD (swing_high, swing_high_g50)
     - 0.032
     - 0.037
     - 0.045
     - at most 0.1
     - V
     - ff_hot, either gain
     - extracted core
   * - Quiescent supply current, tt only (supply_current)
     -
     - 184
     -
     - at most 400
     - uA
     - tt
     - extracted core
   * - Input-referred noise at 10 kHz (noise, stretch)
     - 21.0
     - 27.5
     - 30.0
     - at most 35
     - nV/rtHz
     - ff_hot
     - extracted core
   * - Input-referred noise at 10 kHz at 50 (noise_g50, stretch)
     - 17.8
     - 24.4
     - 26.6
     - at most 35
     - nV/rtHz
     - ff_hot
     - extracted core
   * - Gain error of the whole macro in transient through the handover (function_typical, function_corners)
     - 0.0004
     - 0.040
     - 0.133
     - at most 1
     - %
     - ff_hot
     - extracted core
   * - Start-up after a supply ramp of 1 us or 1 ms (startup)
     - 0
     - 3.2
     - 5.1
     - at most 50
     - us
     - ss_cold
     - extracted core
   * - Settling within 0.5 % after G50 changes, either way (gain_change)
     - 0.61
     - 1.66
     - 2.28
     - at most 20
     - us
     - ss_cold
     - extracted core
   * - Common-mode step of 0 V to VDD and back in 100 ns, OUT from 3 us after each edge (cm_step_recovery)
     - 0.091
     - 0.182
     - 0.182
     - at most 0.5
     - mV
     - tt
     - extracted core
   * - The same at 50 (cm_step_recovery_g50)
     - 0.084
     - 0.261
     - 3.205
     - at most 0.5, missed
     - mV
     - ss_cold
     - extracted core
   * - Model against the transistors, offset over common mode at 21 points (model_agreement)
     - 0.004
     - 0.011
     - 0.040
     - at most 0.2
     - mV
     - tt sample 2
     - model against the extracted core
   * - DAC differential non-linearity at its trim point (p_dac_dnl, n_dac_dnl)
     - 0.083
     - 0.189
     - 0.421
     - at most 1
     - LSB
     - N-DAC, ss_cold sample 2
     - model, weights from the extracted core
   * - Trim yield over 500 drawn samples (trim_yield, stretch)
     - 100
     - 100
     - 100
     - at least 99
     - %
     - every corner (95 % interval 99.26 to 100 %)
     - model, spreads from the schematic core

A start-up time of 0 means that OUT was already within 1 % of its ideal value when the supply
reached 90 % of its final value (the 1 ms ramp). The held offset is largest with the common mode at
the top rail when hot, where the N pair has the least drain headroom. The common-mode step meets
its 0.5 mV at every corner at a gain of 20. At 50 it misses at ss_cold, where the step drives OUT,
which settles 0.24 V below VDD with 20 mV across the shunt and TP at 63, into the top rail, and at
three crossings of the ranges it misses at 20 or 50 (Design notes, sections Output stage and
Layout). The offset rows are settled values. While the common mode rises through the start of
the handover, the N-DAC input loop turns on and OUT leaves its settled value for a few
microseconds, by more than the offset after trim. No row covers this transient. The gain change
settles within 0.5 % of OUT's new distance from REF. When G50 rises, OUT first steps the wrong way
by up to 45 mV for less than a microsecond at a common mode of 0.1 V. The project's rows on the
DACs' headroom and input loops and on the tap gates concern the inside of the macro and are left
out here.

Trim procedure
--------------

The tester trims each part once at wafer sort, at 25 C and 3.3 V, with REF and the load return
at VDD / 2 and INP and INN tied to one common-mode source. The offset is read as
(V(OUT) - V(REF)) / 20 at each setting.

1. Set TN to 32 and the common mode to 0.2 V, where the P pair works alone.
2. Search TP by successive approximation from the MSB. Starting from code 0, set each bit in
   turn from TP5 to TP0 and keep it if the offset is still positive, because raising a code
   lowers the offset.
3. Read the offset also at the code one above the result, if there is one, and keep the code
   with the smaller offset magnitude.
4. With TP held, search TN in the same way at a common mode of VDD - 0.2 V (3.1 V), where the
   N pair works alone.
5. With both codes set, read the offset at mid-supply (1.65 V).

The part passes when each search ends within 0.11 mV of zero at a code other than 0 or 63, and
the offset at mid-supply is within 0.5 mV. The sequence takes at most 15 readings, all with G50
low. The codes are then held on the pins, and no retrim follows over supply, temperature or
gain.

Area
----

The drawn core measures 983.3 um by 342.6 um, a bounding box of 336,865 um2 (core_area in the
CI run at commit 51265ce). The bias block, the output stage and the network are still
schematics, so the macro's own area is not known yet.

.. figure:: colsa_core_layout.png
   :width: 100%

   The drawn core, rendered from its GDS.

Plots
-----

The plots were drawn by ``doc/plots.py`` from the run folders of the CI run of 2026-12-26 at
commit 51265ce, and ``make plots`` draws them again from any whole sign-off run. Each plot finds
its own run: the trim sample at tt with the largest held offset, the loop run with the lowest
phase margin and the step run at a gain of 20 with the largest deviation.

.. figure:: offset_common_mode.png
   :width: 100%

   Offset against common mode, before and after trim at 25 C and 3.3 V, and after trim with the
   codes held over supply and temperature. Sample 6 at tt (codes 27 and 24, 0.086 mV after trim,
   0.582 mV held, 0.833 mV before trim).

.. figure:: loop_gain.png
   :width: 100%

   Loop gain and phase of the six cases at ff_hot, the corner with the lowest phase margin
   (63.8 deg at 523 kHz with 20 pF and a common mode of VDD - 0.1 V, at a gain of 20).

.. figure:: cm_step.png
   :width: 100%

   OUT after each edge of a common-mode step, input-referred against its settled value, at a gain
   of 20 at tt, the corner with the largest deviation from 3 us after an edge (0.182 mV on the
   rising edge with TP at 63 and TN at 0, against 0.093 mV at ss_cold and 0.091 mV at ff_hot).
