Design notes
============

Each note is a failure met while building the macro, with its cause and the fix. Figures name
the run that made them. Runs marked "block" were made on one block with ideal bias or a
stand-in for its neighbours, outside the sign-off tool; all others are ``signoff sim`` runs of
the benches in ``signoff/colsa.toml``.

Input stage
-----------

Slope factors differ from the plan
   The plan took n of about 1.0 for nfet_g5v0d10v5 and 1.45 for pfet_g5v0d10v5, which gave an
   N tail of 0.7 times the P tail. The kit gives gm/Id of about 21 /V for the P pair and 18 /V
   for the N pair at their operating points (block run at tt, 25 C), so the N tail must be
   larger. The handover mirror is 5 to 6, a ratio of 1.2, and both pairs give about 170 uS at
   tt.

DAC correction did not fade completely
   With no input current, the low-voltage input loops of the DAC mirrors could not pull the
   mirror gates off. At ff and 125 C the P-DAC kept 13 % of its LSB in the N region and the
   N-DAC 3 % in the P region. A copy of the handover current now turns the P-DAC input off
   once the P pair is off, and biases the N-DAC follower, with a 10 nA pull-up on its gate
   node. The leftover is 0.2 to 0.5 uV (block run at ff, 125 C).

DAC mirror input at the rail
   A plain diode input on the N-DAC mirror leaves the DAC tail device without headroom at the
   top rail. A copy of the core with that input, run by hand through ``bench/dac.sp`` at ss,
   -40 C and 2.7 V with typical passives, gave an N-DAC span of 0.009 mV at VDD against
   1.06 mV at the trim point. At tt the span at the trim point was 3.26 mV against 6.62 mV at
   mid-supply, so the code found there would overcorrect by two. Both DAC mirrors therefore
   have a low-voltage input, a follower loop that holds the DAC tail device's drain about
   0.25 V from its rail. With it the span stays within 1.8 % of the trim point's at the rail
   and 0.8 V inside it (``dac`` at ss_cold, tt and ff_hot).

DAC span point inside the handover
   The first ``dac`` bench compared the N-DAC span at mid-supply with its trim point. At 2.7 V
   mid-supply lies in the handover, where the N correction fades with its pair by design, and
   the bench reported 21 % at ss_cold. Both mid-range points now lie 0.8 V inside the rails.

N pair in triode near the top rail when hot
   The top folding nodes sat below VDD by the folding sources' degeneration drop and the
   top cascode's bias drop, both PTAT I R drops. At 125 C and a common mode of VDD the
   N pair was left with 64 mV from drain to source, and the held offset reached 3.1 mV
   (``trim`` at tt, sample 4). The degeneration is now 0.12 V and the cascode bias drop
   0.27 V at 25 C, which leaves the N pair 0.2 V at 125 C. The same sample then holds
   0.17 mV over the whole supply and temperature grid.

Bottom cascode squeezed in the N region when hot
   The bottom cascode gate was set for the 22 uA that the mirror carries in the P region and
   left 6 mV of margin at 4.5 uA in the N region at ff and 125 C. The bias drop was cut to
   0.37 V and the mirror's degeneration to 10 kOhm (block run at ff, 125 C).

Replica stack starved at ss and -40 C
   Two PMOS Vsg of about 1.3 V each do not fit in 2.7 V. The replica's stacks now copy the
   output stage's device densities, with the second stack device's body on its source.

Trim polarity
   The first trim run on the macro pinned every code at 1 or 63 (``trim`` at tt). Raising
   either code lowers the offset at the pins, so the search's polarity is -1 for both pairs.

Bias
----

Beta multiplier oscillated when fully cascoded
   A version whose own cascode gates came from its own current oscillated at ss and -40 C
   with a 2 us period. The reference core is now plain, and only the output copies are
   cascoded, fed from plain copies (block transient at ss, -40 C).

Cascoded users short of current
   Plain diode references gave the cascoded sources in the core about 8 % less than Iref,
   because their drain voltages differ. The unit references now run under cascodes of their
   own.

Start-up pull-up length
   A single pull-up of L = 40 um has no model bin (the kit stops at 20 um), so the pull-up is
   three devices in series.

Output stage
------------

Idle current spread
   Output devices of 60/24 with stacks whose densities did not match the output devices gave
   idle currents from 22 to 180 uA over corners (block runs). Matching the stacks' densities
   and shrinking the output devices to 32/0.5 and 14/0.5 brought it to 41 to 100 uA at tt for
   branch currents of 14 to 4 uA. The spread left comes from the floating pair working in weak
   inversion while the summing branch current changes with the common mode.

Measurement
-----------

Recovered operating points read as failures
   The trim bench first failed two samples at tt because ngspice printed "Dynamic gmin
   stepping failed" inside a common-mode sweep. ngspice then went on to true gmin stepping,
   which converged. Only the transient fallback or an abort now fails a run
   (``tests/test_ngspice.py``).
