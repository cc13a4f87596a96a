Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. A second reading of the plan added cases C1 and C2. The first
whole circuit was reviewed again (L1 to L12), the layout of the branch array added
cases D1 to D5, and the model, faults and datasheet added M1, M2 and H1. A review of the
drawn array added L13 to L25, of which L17 to L19, L21, L22, L24 and L25 are closed by
the cascoded level shifter, VB from VDDH and the drawn bypass. The full runs with those
changes added S1 and S2. A review of the drawn bypass and the cascoded shifter added L26 to
L36, of which this page holds the repairs (L26 to L30, L32, L33 and L36), and the repairs
added S3. A later reading of the datasheet added H2, and a later CI run S4. Each row
below is a failing case that was found, how serious it is, what the design does about
it, and where it is checked. Rows whose check is not built yet say so, and the missing
check stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The trim code changes the series switch, which is part of the series arm. With the
       whole switch split into three segments, one code moves the 24 dB step by 0.3 to
       0.4 dB and two codes by 0.8 dB, which breaks the 1 dB step limit.
     - serious
     - The series switch is a fixed base of 3/4 of W1 plus segments of 1/16, 2/16 and
       4/16 of W1. Code 4 is nominal and the reset value.
     - ``step_error_att*`` rows at every corner with the committed codes;
       ``make trim-sweep`` prints the step error of all eight codes per branch, recorded
       in ``doc/design_notes.rst``
   * - R2
     - The port capacitance budget left out MID and the off arms. A 6 Ohm bypass puts
       0.74 pF on RFIN and S11 at 1.2 GHz reaches -11 dB in the 0 dB setting.
     - serious
     - Bypass width and the switch share of the branch arms were chosen in one sweep
       against S11 at ss_hot. The series switches sit between two halves of R1 and the
       shunt switches at the return end, so off switches hang behind their resistors.
     - ``s11_att0`` and ``insertion_loss`` rows at every corner; ``make s11-sweep``,
       recorded in ``doc/design_notes.rst``
   * - R3
     - Bypass loss drifts by up to 0.6 dB from tt to ss_hot, and the weakest gate drive
       (VDDH 3.0 V against VB 1.32 V) was on no corner.
     - serious
     - ss_hot runs at VDD 1.32 V and VDDH 3.0 V. The bypass was sized there first. The
       Pi arms are sized so that a common rise of switch resistance barely moves their
       loss (the IM3 cancellation ratio nearly gives this by itself).
     - ``step_error_att*`` rows at ss_hot
   * - R4
     - At -6 dBm per tone the two-tone reading sits in the fifth-order region, and at
       18 and 24 dB the output IM3 is below what a loose tolerance resolves.
     - serious
     - -10 dBm per tone at most, and lower where the IM5 rule asks (-12 to -24 dBm by
       setting). A figure is printed only when both IM5 products lie 40 dB below the IM3
       products and both IM3 products 10 dB above the floor of the empty bins. Fixed
       The 40 dB rule was later replaced by the bound of L1. Fixed 50 ps steps, gear,
       reltol 1e-6, 150 ns of settling before a 100 ns window.
     - ``tests/test_twotone.py`` (fifth-order and floor cases that must refuse); the
       ``iip3_att*`` rows; ``make im3-slope``
   * - R5
     - DC arm sweeps with the gate and one terminal held show a false cubic term and
       miss the body effect, so the model would miss the 3 dB agreement.
     - serious
     - Each DC sweep moves the arm's terminals and gates by their in-phase ratios from an
       AC run of the transistor core at 1 GHz. The gate at the mean terminal voltage
       over-drove the shunt switches and reversed the model's ranking, so it was dropped.
       The fit has even terms, node C(V) and pair C(V) from AC runs at swept bias.
     - ``model_error_trimmed`` and ``model_error_worst`` rows at every corner; the four
       attempts are in the design notes
   * - R6
     - The core settles through the bias feeds in tens of microseconds. A failed
       operating point becomes a transient from 0 V without an error, and then every
       bench prints figures of an unbiased circuit.
     - serious
     - Every deck compares RFIN, RFOUT, MID, SRI and SRO with VB before RF and prints
       no figure if one is 20 mV off. The start-up bench settles with adaptive steps
       before the tone.
     - the bias check in every bench; ``startup`` row at every corner
   * - R7
     - Gates behind 20 kOhm move in tens of nanoseconds, so a change from 24 to 18 dB
       passes through the new series arm alone and lets up to 8 dB more into the LNA.
     - moderate
     - The decoder changes a step over two consecutive clock edges: new shunts on and old
       series path off, then old shunts off and new series path on.
     - ``logic_bench`` row (two-edge order); ``function`` bench prints the least loss
       during each change
   * - R8
     - The level shifter is hardest at slow NMOS, fast PMOS, VDD 1.08 V, VDDH 3.6 V and
       -40 C. With VDDH alone the latches hold random states.
     - moderate
     - Corner sf_cold replaces ss_cold. NMOS pull-downs 16 and 64 um against 1 and 3 um
       pull-ups flip down to VDD 0.95 V there. The start-up bench ramps VDDH first.
     - ``function_corners`` and ``startup`` rows at sf_cold
   * - R9
     - A running 50 MHz clock costs about 25 uA in the decoder.
     - moderate
     - The clock may stop once a step has completed and is stopped for the quiescent
       figure.
     - ``quiescent_current`` row
   * - R10
     - With the board capacitor in series, 150 pF of return capacitance gives S11 of
       -14 dB at 50 MHz and fails below 110 pF.
     - moderate
     - Thick-oxide MOS under MIM. The first cut had four MOS devices per side, whose
       model gate resistance (35 Ohm each) left S11 at -12.5 dB at ss_hot; six larger
       devices per side give 222 pF and -14.4 dB.
     - ``s11_att24`` row at every corner
   * - R11
     - Committed trim codes go stale after any resizing.
     - moderate
     - The trim search is a bench of its own at tt. ``make trim-codes`` runs it ahead of
       signoff, which checks rebuilt views before its benches, and a ``[[rebuilt]]``
       entry compares the result with ``trim/codes.toml``.
     - ``rebuilt`` check of ``signoff/ruflex.toml``
   * - R12
     - The body effect acts on the series and shunt switches differently, so the width
       ratio is only a first-order cancellation condition.
     - moderate
     - The ratio was checked in two-tone runs of each branch against the width of its
       series switch (see the design notes); the trim covers the rest.
     - ``iip3_att*`` rows at every corner with the code held
   * - R13
     - A gate resistor shared by switches on different nodes couples their channels
       and leaks around the off bypass.
     - moderate
     - One rhigh gate resistor per switch, 27 in all. Switches that share a level
       shifter meet only at its output.
     - ``step_error_att24`` and ``iip3_att*`` rows; ``ruflex_bias`` read at review
   * - C1
     - CLK is timed at 20 ns but a step needs two edges about 120 ns apart. A user with
       a fast clock gets 20 ns between the two actions; a decoder that counts cycles
       leaves the tuner muted for a user who sends two edges and stops the clock.
     - serious
     - A step completes on two consecutive rising edges, and the CLK period must be at
       least 210 ns while a step changes (120 ns before the gate networks were resized,
       see L9). 20 ns is only the timing constraint of the flow.
     - ``logic_bench`` row; ``function`` bench (edges 210 ns apart, clock stopped
       between changes)
   * - C2
     - If the trim gain is read from the model, the model can show 6 dB while the
       transistors gain 1 dB and every row still passes.
     - serious
     - ``trim_gain_db`` is defined as the transistor IIP3 at the committed 12 dB code
       minus the transistor IIP3 at the code that the model ranks worst, both at tt.
     - ``trim_gain`` row at tt, unmet (pending); the ``seg12_gate_on_base_driver`` fault
       turns the worst code into code 4 on transistors only and fails
       ``model_error_worst``
   * - L1
     - The 40 dB IM5 rule refused IIP3 readings that were third order (24 dB at sf_cold,
       18 dB at ff_hot), although a fifth-order term moves the figure by 0.25 dB at most
       at that margin.
     - serious
     - The reading takes the worst case of the fifth-order share,
       ``IIP3 = Pin + (Pfund - P(|IM3| + 5 |IM5|))/2``, with IM5 read at the floor where it
       lies under it, and refuses only below 26 dB of IM5 margin or 10 dB of IM3 over
       the floor.
     - ``tests/test_twotone.py`` (known fifth-order share read within 0.05 dB, 20 and
       25 dB margins refused, floor case); ``iip3_att*`` rows, which read every setting
       at every corner on the extracted array
   * - L2
     - With 20 kOhm on every gate, the gates of the smaller switches stop following their
       channels toward 50 MHz, and series-shunt cancellation breaks there. IIP3 was
       measured only at 1 GHz.
     - serious
     - Gate resistors sized for at least 20 ns at ff_hot (see L8). The band sweep before
       the resize read +17.9 dBm at 50 MHz in the 24 dB setting at ss_hot, and +23.7 dBm
       after it.
     - ``make iip3-band`` and ``make gate-follow``, recorded in the design notes
   * - L3
     - The compression bench holds each level for 20 ns, so rectified current never moves
       the port bias, and +16 dBm is reported without the bias having settled.
     - moderate
     - ``make compress-settled`` holds 0 and 24 dB at sf_cold at -4, +6, +10 and +16 dBm
       until each level's own run predicts under 0.5 mV of further movement at RFIN,
       RFOUT, SRI and SRO. At +16 dBm the gain has fallen by 0.040 dB (0 dB) and 0.035 dB
       (24 dB), and the largest settled shift is +20.1 mV (RFIN, 24 dB).
       ``make compress-settled-check`` holds the settled levels for 2 us literally
       (within 0.18 mV, gain within 0.0001 dB).
     - the two make targets, recorded in the design notes, outside CI
   * - L4
     - The least loss during a change of step was printed but gated by nothing, so a
       decoder that drops the two-edge sequence passed.
     - moderate
     - Row ``step_sequence`` of the project's configuration, at every corner: during
       every change the loss stays at least that of the lower end setting less 1 dB.
     - ``step_sequence`` row (``function`` bench). The logic fault that must fail it is
       not planted yet (pending)
   * - L5
     - The signoff run cost 151 CPU-minutes on the first circuit, and a later machine may
       have 2 cores within the same 120 minutes of CI.
     - moderate
     - The signoff run must stay within 180 CPU-minutes. ``make signoff`` prints the
       CPU of every configuration with ``/usr/bin/time``, and the README keeps a
       per-bench table. KLU and 50 ps two-tone steps brought the run from 424 to 120
       CPU-minutes (D4).
     - the README's CPU table from the recorded run
   * - L6
     - The kit's RF variant of the MOS model moves S11 by 0.2 dB but stops the transient
       at its first step.
     - minor
     - rfmode stays 0.
     - none needed
   * - L7
     - The twotone bench printed ``bias_offset_mv_att24`` twice (1 GHz and 1.2 GHz).
     - minor
     - The 1.2 GHz run prints ``bias_offset_mv_1g2_att24``.
     - the twotone bench's output
   * - L8
     - A gate resistor sized for a long time constant on a small switch is mostly its own
       substrate capacitance, and then the gate cannot follow at all.
     - serious
     - Each resistor is sized with its own capacitance. Switches of 15 um and more get at
       least 20 ns at ff_hot, and no resistor grows past a third of its gate's
       capacitance, so the smallest trim segments keep a partial bootstrap.
     - ``make gate-follow`` (following ratio at 50 MHz and 1 GHz, tt and sf_cold); the
       band sweep
   * - L9
     - rhigh spreads 2.25 times over the corners, so four gate time constants at
       sf_cold exceed the 120 ns step spacing.
     - moderate
     - The two edges of a change are 210 ns apart, four of the slowest time constants
       at sf_cold (51 ns), in the README and in the function, startup and quiescent
       benches. The two-tone settling is back to 150 ns.
     - ``function_corners``, ``step_sequence`` and ``startup`` rows at sf_cold
   * - L10
     - A seventh-order term can null IM5 while it adds at IM3, and the L1 bound then
       reads high.
     - moderate
     - Where IM5 lies less than 40 dB under IM3, the setting is read again 6 dB lower,
       the lower reading is printed, and the figure is refused if the IM3 slope lies
       outside 3 +- 0.3 dB/dB.
     - ``tests/test_twotone.py`` (fifth and seventh order nulling IM5, slope cases). A
       null read where the floor lies more than 40 dB under IM3 is a listed miss
       (xfail), because only one level is read there
   * - L11
     - The trim-gain row had at most 1.7 dB of margin, and every later change erodes it.
     - serious
     - The 12 dB code sweep was run again on the transistors at tt with the new gates and
       reading, at 20 and 3.2 MHz spacing, before the span was fixed (design notes).
     - ``make trim-iip3``; the ``trim_gain`` row, unmet. The span was not widened, and
       three trim rules are recorded in the design notes (``trim_span`` pending)
   * - L12
     - The function bench's changes held no falling change between two lossy steps, so
       the L4 row could never fail.
     - minor
     - The bench runs 24 (reset), 18, 6, 0, 12 and 24 dB: five changes, three of them
       falling.
     - ``step_sequence`` row at every corner
   * - D1
     - The extracted RF rails and spurs put 57 fF on RFIN and 106 fF on RFOUT, against
       30 fF estimated, and S11 of the 0 dB setting has about 0.3 dB of margin at sf_cold.
     - serious
     - Kept as drawn for now. A more compact floorplan (folded 24 dB shunt switches,
       shorter RFOUT spurs) is the fix.
     - ``s11_att0`` row on the extracted array at every corner
   * - D2
     - A finger count off by one moves the 24 dB loss by 0.2 dB at most, inside the
       corner spread, so the array's own row cannot see it.
     - minor
     - LVS compares every device size within 1 %.
     - ``lvs`` of ``signoff/ruflex_branches.toml``
   * - D3
     - A unit resistor missing from one arm of the 24 dB branch.
     - moderate
     - Arm ratios are unit counts, and the array's row holds the 24 dB branch loss to
       25.0 to 26.1 dB.
     - ``branch_loss24`` row and the ``missing_shunt_unit`` fault
   * - D4
     - With the extracted array every RF bench at sf_cold cost about three times its tt
       run, and the signoff run reached 424 CPU-minutes on a clean clone. Sparse 1.3
       pivots on values and at -40 C filled in 2.5 times more.
     - serious
     - Every bench uses KLU, with ``rshunt=1e12`` because one mismatch sample stopped at
       its first time step without it. The two-tone step is 50 ps.
     - the README's CPU table from the recorded run; twotone readings with and without
       KLU at sf_cold agree within 0.005 dB (design notes)
   * - D5
     - Off switches whose gates float at RF behind the resized resistors lower the lossy
       steps, and with the bypass drift every step read low at every corner. The clocked
       whole circuit read 1.038 dB at ss_hot.
     - serious
     - The series-to-shunt arm ratio of every branch was raised by unit counts, so the
       errors are centred over the corners (24 dB from -0.98 to -0.37 dB at ss_hot). This
       moved the 24 dB IM3 at ff_hot near a null, where only a level of -18 dBm per tone
       reads within the IM5 rule, so that is the 24 dB level.
     - ``step_error_att*``, ``function_corners`` and ``startup`` rows at every corner;
       ``branch_loss24`` with its fault; ``iip3_att24`` at ff_hot
   * - L13
     - Each window of the compress bench but the last ends on the 0.5 ns ramp to the next
       level, which raises those gains by 0.033 dB (0 dB) and 0.040 dB (24 dB) at sf_cold
       and reports as much extra compression at +16 dBm (0.073 against 0.040 dB at 0 dB).
     - minor
     - Not mended yet. The error overstates compression, so the P1dB rows read low, never
       high. Moving each step of the PWL 0.5 ns later puts the ramp into the settling time
       that the reading leaves out.
     - ``make compress-settled`` agrees with ``compress`` within 0.0005 dB at -4, +6 and
       +10 dBm once the windows end 0.5 ns early
   * - M1
     - The arm model with linear capacitances between the nodes nulled the 12 dB IM3 at
       codes 6 and 7 and read 6 dB over the transistors there, and 3.1 dB over at ff_hot
       once the couplings had C(V) read over 0.6 V.
     - serious
     - The capacitance between each pair of nodes is read against the pair's voltage over
       0.3 V, the range of a two-tone test, and enters the model as C(V). The model now
       follows the transistors at every code at tt.
     - ``model_error_trimmed`` and ``model_error_worst`` rows at every corner
   * - M2
     - A single-edge change of step in the decoder, or the bypass shunt's gate resistor
       taken from the series driver, would pass unseen without a bench aimed at it.
     - moderate
     - Planted as the faults ``single_edge_step`` and ``bypass_shunt_gate_driver``.
     - ``logic_bench`` and ``insertion_loss`` rows, caught in the ``faults`` check
   * - H1
     - At VDDH 3.6 V the level-shifter devices see 3.6 V gate-source and drain-source,
       over the 3.3 V that the kit's process specification states for gates of 0.6 um
       and longer (ours are 0.45 and 0.40 um), and every on switch sees 3.6 V to 5.55 V
       from gate to bulk, over the 3.0 V of the kit's hv model cards.
     - serious
     - None chosen yet. A shifter that splits VDDH over two devices, or an on-gate level
       under VDDH, would bring the shifters under 3.3 V.
     - superseded by L17
   * - H2
     - The datasheet named neither the board ESL that the 0 dB S11 relies on nor holding
       RST_N low while VDD rises.
     - moderate
     - Both Ports tables and the Reset section name them.
     - ``s11_att0``; ``startup``
   * - L17
     - The level shifters are plain cross-coupled latches on VDDH, and at VDDH 3.6 V their
       devices carry 3.6 V from gate to source, over the 3.3 V of the process
       specification and the 3.0 V at which the hv model cards warn. An on switch holds
       VDDH - VB (2.52 V) across its oxide, and its 3.6 V from gate to bulk lies across
       the depletion layer under the inverted channel.
     - serious
     - Cascoded latch: PMOS cascodes at VCP = 0.25 VDDH, NMOS cascodes at
       VCN = 0.55 VDDH, both from an rhigh divider on VDDH, the middle nodes driving the
       gate resistors, rated gate lengths on every hv device, and weak NMOS clamps that
       hold the latch nodes above VCN less a threshold.
     - ``hv_gate_1g`` at every corner and ``hv_gate_50m`` at sf_cold and ff_hot, at most
       3.0 V; ``make crossings``
   * - L18
     - The 0 dB rows have the least margin and rested on a bypass drawn only as a
       schematic with 20 fF wire estimates.
     - serious
     - The bypass is drawn by ``layout/ruflex_bypass.py``, extracted and merged like the
       array, and every bench simulates it. Drawn at 900 um it moved S11 of the 0 dB
       setting at sf_cold from -12.37 to -11.83 dB, which L19 then mends.
     - ``signoff/ruflex_bypass.toml`` (DRC, LVS, ``bypass_loss``); every 0 dB row with
       the bypass extracted
   * - L19
     - With the bypass drawn, its fingers and rails add port capacitance and the 0 dB
       rows may fail.
     - moderate
     - Bypass width and VB chosen from one sweep at sf_cold and ss_hot together: 500 um
       with VB = 0.30 VDDH. Insertion loss meets the 2.2 dB target at every corner. S11
       of the 0 dB setting stays under the -12 dB limit but misses the -13 dB target at
       sf_cold and ss_hot after three recorded widths, and stands in ``signoff/pending``.
     - ``s11_att0`` and ``insertion_loss`` rows; the breakdown and sweeps in the design
       notes
   * - L21
     - The budgets named the bypass on-resistance as the dominant loss and the wrong
       corner for S11, and a node budget on MID would have forced a bypass that fails
       the loss limit.
     - serious
     - The 1.2 GHz loss was broken down by removing one element at a time: the off array
       and the bypass junctions cost about 0.45 dB each at ss_hot, the gate networks,
       bias feeds and wire loads 0.02 to 0.03 dB each. One budget for the total port
       capacitance is judged at sf_cold.
     - ``make breakdown`` and ``make bypass-vb``, recorded in the design notes
   * - L22
     - A cascoded shifter adds PSP devices to every RF bench and the signoff run was
       already near its 180 CPU-minutes.
     - serious
     - The fewest devices that hold the rating, the 1 GHz gate-voltage row on the compress
       bench's own +6 dBm step, and the static drive of the RF benches through 1 kOhm in
       place of 21 kit inverters. One twotone corner was timed first (tt: 303 s of CPU
       before, 462 s after). The function and start-up benches carry a 200 MHz tone with the
       same points a period (a third of the time points), the compress bench holds seven
       levels in place of eleven, and the start-up bench simulates its power-up once. No
       locked row left CI.
     - the README's CPU table from the recorded clean-clone run
   * - L24
     - At power-up the on switches' channels reach VB only through the bias feeds and
       the board capacitors, so for tens of microseconds gate-to-channel approaches VDDH,
       and with VDDH first the latches hold random states.
     - moderate
     - VB and the cascode biases come from VDDH. A VDDH ramp of 1 us put 3.59 V across the
       bypass shunt for 40 us above 3.0 V, so the datasheet asks for a VDDH rise of 100 us
       or longer, and the start-up bench ramps it so. VDD absent with VDDH present was run
       once and recorded.
     - ``hv_gate_startup`` at every corner, at most 3.3 V, with the time above 3.0 V
       printed; ``make vddh-alone``
   * - L25
     - IIP3 at ss_hot fell 11 dB under tt because a VB that follows VDD leaves the least
       gate drive where VDDH is lowest (24 dB: +24.5 dBm at ss_hot).
     - serious
     - VB = 0.30 VDDH from a divider and a follower: 0.9 V at ss_hot, 1.08 V at sf_cold
       and ff_hot, so the off-state margin and the largest gate-to-channel voltage at
       VDDH 3.6 V do not move.
     - ``iip3_att*`` and ``p1db_att*`` rows at every corner; the IIP3 against VB sweep in
       the design notes
   * - S1
     - With the cascoded shifters the Newton operating point failed at ss_hot and in
       seven of the eight mismatch samples, and the transient that ngspice runs in its
       place sees the two tones on its own time axis, so the mismatch runs stopped and the
       mismatch row had no figure.
     - serious
     - The mismatch deck sets a 1 GOhm node shunt, with which Newton converges in all
       eight samples; it moves IIP3 at tt by 0.05 dB at most. At ss_hot the 0 dB
       operating points of the twotone and compress benches still come from the fallback,
       with the tones on; no shunt tried converged in every setting there, and a search
       over shunts prints errors that void the run (design notes, Operating point of the
       RF benches).
     - ``iip3_mismatch`` on all eight samples; the rest is closed by L26
   * - S2
     - The decoder bench of ``make crossings`` changed step on edges 30 ns apart, under
       the 210 ns that the README asks, and at ss_cold with the cascoded shifters it read
       1 of 5 settings.
     - moderate
     - The bench keeps the README's rule: edges 210 ns apart and each setting judged after
       at least 210 ns.
     - the decoder line of ``make crossings`` at all eight crossings
   * - L26
     - At ss_hot the Newton operating point of the 0 dB setting failed, gmin and source
       stepping included, so the twotone and compress benches started from ngspice's
       transient fallback with the tones running.
     - serious
     - Swapping one element at a time in op-only copies of the twotone deck found the
       cause in the shifters' latch clamps (0.3u/10u followers from VDDH with the gate on
       VCN), not in the rhigh divider. At 0.3u/30u every corner and setting converges by
       Newton, at tt after dynamic gmin stepping, and the low latch node still stays at
       1.18 V at sf_cold. The fallback init left the configuration.
     - no transient-fallback note in the clean-clone signoff run; the swap table in the
       design notes (Operating point of the RF benches)
   * - L27
     - When reset flipped the shifters at ff_hot, VCP fell from 0.90 to 0.35 V and the
       PMOS cascodes saw 3.25 V at power-up, above 3.0 V for 2.4 us. No row read the
       device voltages during a step change.
     - moderate
     - VCP carries 16 pF (4 pF to VDDH, 12 pF to VSS) in place of 4 pF. The function
       bench writes the hv nodes over its step changes and a project row holds them at
       3.0 V. At ff_hot the start-up figure is 2.86 V and the step-change figure 2.74 V.
     - ``hv_gate_step`` and ``hv_gate_startup`` at every corner
   * - L28
     - RGS1 and RGS3 gave the 500 um bypass switches a gate time constant of 15.0 ns at
       ff_hot on 1.20 pF of extracted gate, under the 20 ns rule.
     - moderate
     - RGS1 and RGS3 are 9 um long, for 21.2 ns at ff_hot (23.0 ns with the shifter's
       output). RGS2 already gives S2 20.6 ns. The 0 dB loss and S11 moved by under
       0.01 dB, and the shunt-driver fault was rebased on the new schematic.
     - ``hv_gate_50m``, ``insertion_loss``, ``s11_att0``, ``function_corners``,
       ``step_sequence``, ``bypass_loss``
   * - L29
     - The stress reader probed 2 of the 21 shifters while the rows said "any hv device".
     - minor
     - Every sg13_hv device is probed, every shifter and the bias cell included. The bias
       cell's devices stand in one table that a test compares with the schematic.
     - ``tests/test_stress.py``; the hv gate rows
   * - L30
     - The signoff run took 299 CPU-minutes on a clean clone against 180.
     - serious
     - The operating points now converge by Newton, so no run spends 300 us in the
       fallback. The RF decks take the bias check from the transient's first point in
       place of a separate operating point, stop ten steps after the window and save only
       what they read, and the function bench saves only its probed nodes. No locked row
       left CI.
     - the README's CPU table from the clean-clone run under ``/usr/bin/time``
   * - L32
     - The growth of the RF benches was not explained: twotone 16 to 62, compress 15.8 to
       44, mismatch 10.8 to 39 and the model bench 9.1 to 30 CPU-minutes.
     - serious
     - Measured per analysis at tt and ss_hot: every transient takes 3.0 Newton iterations
       a time point whatever the tolerance, device evaluation is 80 to 85 % of it, and the
       21 shifters are about three quarters of that. At ss_hot the 0 dB fallback cost 16 to
       27 s a run, repeated in each analysis. Run alone two at a time, the RF benches took
       about half of the reported minutes, so part of the growth was the load of 7 jobs on
       8 cores.
     - the README's per-bench table
   * - L33
     - Followers for VCN and VCP as strong as VB's would take about 5 uA each.
     - serious
     - VCN and VCP keep the divider's 0.5 uA at tt, held by decoupling. Weak-inversion
       followers of 0.6 uA for both were built and dropped, because they broke Newton at
       ss_hot or sf_cold.
     - ``quiescent_current``; ``hv_gate_step``
   * - L36
     - The settled-bias compression was run only at sf_cold, while VB now follows VDDH,
       so the least off-state margin lies at VDDH 3.0 V (ff_hot_low, ss_cold).
     - moderate
     - ``make compress-settled`` runs ss_hot and the two VDDH 3.0 V crossings, and the
       compress bench at ff_hot_low. The settled 0 dB setting compresses by 1 dB at
       +15.0 dBm at ss_hot, against +16 dBm or more from ``compress``, and the datasheet
       quotes that figure with at least +12 dBm for the 24 dB setting. At +6 dBm no
       settled run compresses by more than 0.025 dB, so the P1dB row keeps its margin
       and VB stays. Four of the top levels did not settle
       within twelve runs (the 24 dB setting above +12 dBm at ss_hot and above +14 dBm
       at the crossings, and 0 dB at +16 dBm at ss_cold). The settling method is not
       mended.
     - ``make compress-settled`` (6627efe; ff_hot_low on 81d6a38) and ``compress`` at
       ff_hot_low; the settled-compression table in the design notes;
       ``settled_compression`` in ``signoff/pending``
   * - S3
     - The slowest gate at sf_cold, the 24 dB series base, settles with 58 ns, so four
       time constants make 232 ns against the 210 ns between the edges of a step change.
     - moderate
     - The edges of a change lie 240 ns apart in the README and in the function,
       startup, quiescent and decoder benches.
     - ``function_corners``, ``step_sequence`` and ``startup`` at every corner
   * - S4
     - On the machine of 2026-12-25 the unchanged signoff run took 215 CPU-minutes with 8
       jobs and 234 held to 2 cores, where ``.ci/run`` took 2 h 16 min, against 180
       CPU-minutes and 120 minutes. A third run that day took 159.
     - serious
     - None yet: the cause was not found, and no bench has been made cheaper.
     - the README's CPU paragraph; ``ci_cpu_budget`` in ``signoff/pending``
