Design notes
============

These notes keep each design failure met while the first cut was built, with its cause
and the fix. Figures come from ngspice 45 runs of the schematic (xschem netlists with the
kit's junction areas and the wire-load estimates drawn in the cells), named by bench and
corner.

Sizing of the Pi branches
-------------------------

Each branch is a matched Pi for its step plus the bypass loss, because the steps are
measured from the 0 dB setting. With 0.85 dB of bypass loss and arm resistances scaled by
0.92 (so that tt sits between the low-resistance ff_hot and the high-resistance ss_hot
arms), the arms are:

========  ==========  =========  ========  =========  ========
Step      R series    R shunt    W1        Wsh        Wsh/W1
========  ==========  =========  ========  =========  ========
6 dB      40.2 Ohm    122.6 Ohm  286 um    119 um     0.41
12 dB     95.7 Ohm    73.1 Ohm   120 um    151 um     1.26
18 dB     198.9 Ohm   57.9 Ohm   58 um     172 um     2.97
24 dB     400.7 Ohm   51.6 Ohm   29 um     184 um     6.42
========  ==========  =========  ========  =========  ========

W1 is set so that the series switch is 20 % of its arm at tt (about 2.3 kOhm um at a
gate drive of 2.1 V). Wsh follows from the IM3 cancellation condition for equal shunt
widths, (Wsh/W1)^3 = (A + A^3) R1^4 / ((1 - A)^4 Rsh^4), after "A wideband IM3
cancellation technique for CMOS attenuators" (equation 1, rewritten for arms that are a
resistor in series with a switch). A useful side effect: the same ratio makes the
attenuation of each branch nearly insensitive to a common rise of all switch resistances.
For the 12 dB branch, a first-order zero of the loss needs Rsw,shunt/Rsw,series = 0.77 and
cancellation asks for 0.80, so the 2.35 times higher on-resistance at ss_hot moves the
step error by only 0.5 dB.

A scratch sweep of the series width (whole W1 scaled, branch in the full core with ideal
gate drive, tt, -4 dBm per tone) put the IIP3 peak at 1.0 to 1.19 times the computed W1
for every branch, +40 to +41 dBm; at 0.75 times W1 (code 0) it fell to +38 (6 dB), +33
(18 dB) and +32 dBm (24 dB).

Failures and fixes
------------------

Return capacitor series resistance (S11 at 50 MHz)
   The first return capacitor had four MOS devices and five MIM units per side, about
   130 pF. The hv MOS model puts a fixed 35 Ohm gate resistance in every instance, so the
   capacitor had 4.4 Ohm of series resistance at 50 MHz and only 47 pF left at 1.2 GHz.
   S11 of the 24 dB setting at 50 MHz was -12.5 dB at ss_hot (``sparam``). Six devices of
   3600 um per side give about 223 pF and lower resistance; S11 is then -14.4 dB at
   ss_hot. The area grows to about 0.086 mm2 of MOS gate for both sides, over the 0.07 mm2
   that the plan allowed.

Two-tone source started at a crest
   The first two-tone runs started the tones as cosines. ngspice computes the operating
   point with the sources at their value at t = 0, so the coupling capacitors were
   charged to the 0.4 V crest and the output carried a decaying offset of 0.12 V with a
   50 ns time constant. The floor of the empty bins was -74 dBc. The tones now ramp up
   over 20 ns from zero (a PWL envelope times the tones), and the operating point sees no
   signal. The compression, function and start-up benches use the same ramp.

Uneven time steps
   With gear and a fixed maximum step, ngspice still shortened steps where its truncation
   error estimate asked for it, and ``linearize`` then interpolated a non-uniform record.
   ``trtol=1e7`` lets every step run at the maximum step, so the record is uniform apart
   from the few steps after a breakpoint.

Drift of the bias network
   The rectified RF moves the DC level of the ports, which settles through the bias feeds
   over microseconds. Over a 100 ns rectangular window the drift leaked into every empty
   bin. ``ruflex.twotone`` fits and removes a quadratic drift from the off-product bins
   before the FFT (the fit cannot touch a product, which ``tests/test_twotone.py``
   checks).

Last step of the transient
   ngspice shortens the last step to land on the stop time, and the sample there carried
   an error of about 3e-4 of the signal. Inside the window it set a flat floor near
   -134 dBc, which held every IM5 product at the floor. The decks now run 10 ns past the
   window, and the sidecar's ``stop`` key ends the window there. The floor of the 0 dB
   setting dropped to -157 dBc and its IM5 margin rose from 39.3 to 42.6 dB.

Decoder took STEP one edge early
   The first decoder registered STEP on one edge and then ran the two sequencing edges,
   so a change needed three edges. The start-up bench, which clocks twice, saw the 0 dB
   setting stuck in its first phase (47 dB of loss). STEP is now taken on the first edge
   of a change, so a change completes on two consecutive edges as the datasheet states.

ngspice control language
   ``wrdata sparam_att$step.txt`` reads ``$step.txt`` as one variable name; the decks
   write ``{$step}``. A ``meas`` after ``linearize`` finds no vector, because
   ``linearize`` makes a new plot holding only the linearized vector; the sidecar is now
   written before ``linearize``.
