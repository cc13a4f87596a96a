Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. A second reading of the plan added cases C1 and C2. Each row
below is a failing case that was found, how serious it is, what the design does about
it, and where it is checked. Rows whose check is not built yet say so, and the
missing check stands in ``signoff/pending``.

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
       10 ps steps, gear, reltol 1e-6, 300 ns of settling before a 100 ns window.
     - ``tests/test_twotone.py`` (fifth-order and floor cases that must refuse); the
       ``iip3_att*`` rows, of which 18 dB at ff_hot and 24 dB at sf_cold are refused and
       pending; ``make im3-slope``
   * - R5
     - DC arm sweeps with the gate and one terminal held show a false cubic term and
       miss the body effect, so the model would miss the 3 dB agreement.
     - serious
     - The sweeps must hold the gate at VDDH plus the mean terminal voltage and move
       both terminals in their in-circuit ratio.
     - ``model_error_trimmed`` and ``model_error_worst`` rows, not built yet (pending)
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
     - The model bench will regenerate the codes at tt and a ``[[rebuilt]]`` entry will
       compare them with ``trim/codes.toml``.
     - not built yet (pending)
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
       least 120 ns while a step changes. 20 ns is only the timing constraint of the
       flow.
     - ``logic_bench`` row; ``function`` bench (edges 120 ns apart, clock stopped
       between changes)
   * - C2
     - If the trim gain is read from the model, the model can show 6 dB while the
       transistors gain 1 dB and every row still passes.
     - serious
     - ``trim_gain_db`` is defined as the transistor IIP3 at the committed 12 dB code
       minus the transistor IIP3 at the code that the model ranks worst, both at tt.
     - ``trim_gain`` row, not built yet (pending, with this definition)
