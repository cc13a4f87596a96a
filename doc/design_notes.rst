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
   3600 um per side give 222 pF with 4.2 Ohm at 50 MHz (an AC run of the cell at ff_hot),
   and S11 is then -14.4 dB at ss_hot. The area grows to about 0.086 mm2 of MOS gate for both sides, over the 0.07 mm2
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

IM5 rule at -10 dBm per tone
   With the floor fixed, every setting but 0 dB was still refused at -10 dBm per tone at
   tt, because IM5 sat 28 to 39 dB under IM3 against the 40 dB the rule asks. The IM5
   products were real (15 dB over the floor, and unchanged with 300 ns of settling in
   place of 150 ns). At 24 dB the margin grew by only about 1 dB per dB of lower drive:
   28.0 dB at -10 dBm, 30.7 dB at -14 dBm, 34.2 dB at -17 dBm and 41.7 dB at -22 dBm. The
   cancelled third-order terms leave the fifth-order terms exposed, which the reference
   also reports above -8 dBm. The two-tone bench now drives each setting at its own level,
   about 2 dB below the highest level that passed at tt: -12, -15, -19, -24 and -24 dBm
   for 0, 6, 12, 18 and 24 dB.

   The first full run at every corner still refused three figures: 12 dB at ff_hot
   (IM5 margin 38.9 dB, IM5 5 dB over the floor), 18 dB at ff_hot (36.8 dB, IM5 at the
   floor) and 24 dB at sf_cold (29.9 dB, IM5 11 dB over the floor, IM3 at -132.5 dBc, so
   the third-order reading would be +42 dBm). The floor near the tones grows with the
   drive, so it comes from the bias settling that the tones start, not from the
   simulator's tolerances. The bench now settles for 300 ns before the window instead of
   150 ns, and 12 dB runs at -22 dBm. To pay for the longer runs, the 1.2 GHz pair runs
   at 24 dB alone, which was the setting of least IIP3 at 1 GHz at tt and ss_hot.

   The second full run (third attempt) brought the floor near the tones to -177 to
   -181 dBc and passed 12 dB at every corner, but two figures are still refused, each with
   its IM5 product 9 to 17 dB over the floor: 18 dB at ff_hot (IM5 margin 35.4 dB, IM3
   -135.8 dBc at -24 dBm) and 24 dB at sf_cold (29.7 dB, IM3 -132.5 dBc at -24 dBm). At tt
   the same levels pass with 45.7 and 45.6 dB. The three attempts are:

   ====  ==============================================  ===================================
   No.   Measurement                                     Refused
   ====  ==============================================  ===================================
   1     -10 dBm per tone, 150 ns settling               6, 12, 18, 24 dB at tt
   2     per-setting levels, 150 ns settling             12, 18 dB at ff_hot, 24 dB at sf_cold
   3     300 ns settling, 12 dB at -22 dBm               18 dB at ff_hot, 24 dB at sf_cold
   ====  ==============================================  ===================================

   Both rows stay in ``signoff/pending`` with these readings. Read as third order they
   give +43.9 and +42.3 dBm, but the rule is kept as it is.

Start-up at sf_cold
   With VDD ramped in 1 us, ngspice stopped with "timestep too small" at 2.25 us
   (VDD near 0.3 V, node ``clk``), in the decoder's input stage. A 10 us ramp passes, and
   reset is now held until 20 us, after VDD has settled. A settling time of 100 us left
   the RF nodes 30 mV from VB at tt, so the tone now starts at 250 us (the feeds settle
   with about 20 us and 2.3 nF through the VB resistor).

Cost of the whole-circuit bench
   With the 79-cell decoder on transistors, one time point of the function bench costs
   about 32 ms. At reltol 1e-4 the 600 MHz tone held the steps below the 100 ps maximum and
   the run took over half an hour. At the default reltol of 1e-3 the steps stay at 100 ps
   (3028 points for the first 300 ns, 96 s), and the loss, a ratio of two amplitudes taken
   with the same steps, is not biased by it.

Sign of the reset step in the function bench
   The first whole-circuit run at tt printed a step error of 47.8 dB and four settings
   of five, because the error of the 24 dB setting after reset added 24 dB where it
   should subtract it. The amplitudes themselves were right (62.85 mV rms at 0 dB and
   4.04 mV after reset, 23.84 dB apart). The deck is corrected.

Cost of the compression bench
   The compression bench ran at a 10 ps step, about 130 s a setting. It now runs at 20 ps
   (50 points a period at 1 GHz); at tt the small-signal gains moved by 0.02 dB at most
   and every setting still reads +16 dBm (``compress`` at tt, both steps).

Sweeps
------

``make trim-sweep`` prints the 600 MHz step error of every trim code of every branch,
with the other branches at code 4 (``trimsweep`` at tt, schematic). Every code keeps its
step within 0.36 dB of nominal.

=====  =====  =====  =====  =====  =====  =====  =====  =====
Step   0      1      2      3      4      5      6      7
=====  =====  =====  =====  =====  =====  =====  =====  =====
6      0.27   0.21   0.16   0.12   0.07   0.04   0.01   0.01
12     0.30   0.20   0.11   0.04   0.04   0.10   0.15   0.20
18     0.33   0.20   0.09   0.01   0.11   0.18   0.25   0.31
24     0.35   0.21   0.08   0.03   0.13   0.22   0.29   0.36
=====  =====  =====  =====  =====  =====  =====  =====  =====

``make s11-sweep`` runs the 0 dB setting with the bypass width free (``s11sweep`` at
ss_hot, schematic, the bypass drawn in the deck as in ``ruflex_bypass``). 900 um is the
width of least S11, and 500 um misses the 2.5 dB insertion loss.

==========  ===============  =====================
Width       Worst S11        Insertion loss 1.2 GHz
==========  ===============  =====================
500 um      -14.7 dB         2.55 dB
700 um      -15.8 dB         2.33 dB
900 um      -16.0 dB         2.25 dB
1100 um     -15.8 dB         2.22 dB
1300 um     -15.6 dB         2.21 dB
==========  ===============  =====================

``make im3-slope`` runs every setting at -16 and -10 dBm per tone (``slope`` at tt,
schematic). The IM3 products rise by 3.05, 3.08, 3.13, 3.15 and 3.00 dB per dB of drive
for 0, 6, 12, 18 and 24 dB, and the fundamentals by 1.00, so the products measured at
these levels are third order.
