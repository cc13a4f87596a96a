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

Corners, gate networks and the drawn array
------------------------------------------

IIP3 reading
   The 40 dB IM5 rule refused figures that were third order: a fifth-order term puts
   five times more at the IM3 frequency than at the IM5 frequency, so a 40 dB margin
   bounds the error at 0.25 dB. ``ruflex.twotone`` now reads the worst case of the
   fifth-order share, ``IIP3 = Pin + (Pfund - P(|IM3| + 5 |IM5|))/2``, from the weaker
   fundamental and the larger products, with IM5 taken at the floor where it lies under
   it. It refuses below 26 dB of IM5 margin (against the weaker IM3 product) or 10 dB of
   IM3 over the floor. Where the margin is under 40 dB it also reads the setting 6 dB
   lower, prints the lower reading, and refuses if either IM3 product's slope lies
   outside 3 +- 0.3 dB/dB, because a seventh-order term can null IM5. The twotone bench
   therefore runs every setting twice, each from rest, since a level step restarts the
   bias settling as the turn-on does. To pay for the second run the settling is back to
   150 ns and the step is 25 ps, which reads every tt figure within 0.07 dB of a 20 ps
   step (``twotone`` at tt, schematic, 12.0 CPU-minutes against about 18 at 20 ps). The
   step is 50 ps since the array was drawn (see "Extracted array and CPU").

   18 dB at ff_hot now reads +43.6 dBm. 24 dB at sf_cold is still refused, now by the
   lower reading: its two IM3 products lie 12.6 dB apart (-132.5 and -145.1 dBc at
   -24 dBm), and at -30 dBm IM5 lies only 16.0 dB under the weaker one. The bound reads
   +42.0 and +41.7 dBm at the two levels, and each product's slope lies within 3.03 to
   3.20 dB/dB. The IM5 level at -30 dBm moved from -174.3 to -180.8 dBc between 20 and
   25 ps steps, so it sits near what the simulator resolves (``twotone`` at sf_cold,
   schematic, first-cut gate networks). This is the fourth attempt on the row, after the
   three recorded above.

Gate networks
   Every gate resistor is sized with its own capacitance to the substrate. Switches of
   15 um and more get about 21 ns at ff_hot. A resistor stops growing where its own
   capacitance reaches a third of its gate's, so the smallest trim segments (46 to
   371 kOhm) keep a partial bootstrap. The three series bases that would otherwise stop
   short of 20 ns get a small MIM capacitor from the gate to each end of the arm (3, 6 and
   9 fF), so that the gate sees the arm's midpoint, which is its channel's. The slowest
   network has 51 ns at sf_cold, so the two edges of a change are 210 ns apart (four time
   constants) in the README and in the function, startup and quiescent benches.
   ``make gate-follow`` prints each gate's following ratio at 50 MHz and 1 GHz at tt,
   sf_cold and ff_hot. With the switch on at tt, the ratio at 50 MHz rose from 0.32 to
   0.87 on the 24 dB series base, from 0.81 to 0.97 on the 12 dB base and from 0.66 to
   0.95 on S2; the trim segments under 15 um keep 0.26 (3.6 um) to 0.84 (14.5 um), and
   the 1.8 um segment 0.07 at 50 MHz and 0.71 at 1 GHz. The time constants include the
   level shifter's output resistance, because one shifter drives S1 and S3 (about
   1.4 kOhm) and S2 sits on the weaker side (about 3.9 kOhm).

   The resize cost step accuracy. Off gates now float at RF, so off switches couple their
   channels through their overlap capacitances, where the segments' gates were held at
   AC ground through 20 kOhm before. At tt the 24 dB loss fell by 0.17 dB and the 18 dB
   loss by 0.10 dB, and the 24 dB step error at ss_hot rose from 0.55 to 0.74 dB
   (``sparam``, schematic). Putting only the segment resistors back to 20 kOhm restores
   0.18 dB of it. On the extracted array the clocked whole circuit's step error reached 1.038 dB at
   ss_hot (``signoff run`` in the working tree, not a clean clone), so
   ``function_corners`` stands in ``signoff/pending`` until the arms are re-centred.

Band sweep
   ``make iip3-band`` runs the 0, 12 and 24 dB settings with the lower tone at 50 MHz to
   1 GHz, with the spacing at 2 % of the tone, 50 points a period, 150 periods of
   settling and 100 analysed (``iip3band``, schematic of the first-cut branch array, no
   reading refused, floor at least 37 dB under IM3). With 20 kOhm on every gate the lossy
   settings lost up to 11 dB toward 50 MHz, and 24 dB at ss_hot fell under +20 dBm. After
   the resize every setting holds at least +23.7 dBm at every frequency at both corners.

   ==========  =====  ======  ======  ======  ======  =======
   IIP3, dBm   Gates  50 MHz  100     200     500     1000
   ==========  =====  ======  ======  ======  ======  =======
   tt, 0 dB    first  +43.3   +42.6   +40.7   +38.4   +38.3
   tt, 12 dB   first  +30.2   +33.9   +38.1   +41.9   +41.3
   tt, 24 dB   first  +26.0   +27.4   +29.8   +34.2   +36.9
   ss_hot, 0   first  +33.2   +33.5   +33.5   +33.4   +34.3
   ss_hot, 12  first  +21.4   +24.6   +27.3   +29.0   +29.1
   ss_hot, 24  first  +17.9   +19.1   +21.1   +24.4   +25.9
   tt, 0 dB    sized  +42.0   +41.9   +40.0   +38.0   +38.1
   tt, 12 dB   sized  +39.5   +41.0   +41.9   +41.3   +39.9
   tt, 24 dB   sized  +33.0   +34.9   +35.8   +36.2   +36.3
   ss_hot, 0   sized  +32.3   +33.0   +33.1   +33.2   +34.0
   ss_hot, 12  sized  +28.0   +28.5   +28.8   +28.8   +28.5
   ss_hot, 24  sized  +23.7   +24.8   +25.4   +25.7   +25.5
   ==========  =====  ======  ======  ======  ======  =======

Trim span
   ``make trim-iip3`` runs the 12 dB setting at every trim code at tt, with the tones 20
   and 3.2 MHz apart (``trimiip3``, schematic, sized gates, new reading). The first run
   lost the 6 dB lower records of the 20 MHz pair, because ``destroy all`` removed the
   run settings that had been set while the operating point's plot was current; the deck
   now returns to the constant plot first, and codes 5 to 7 were run again.

   ====  ==================  ===================  =====================
   Code  20 MHz, dBm         Netlist              3.2 MHz
   ====  ==================  ===================  =====================
   0     +34.6               first-cut schematic  refused (IM5 23.5 dB)
   1     +35.9               first-cut schematic  refused (IM5 20.9 dB)
   2     +37.2               first-cut schematic  refused (IM5 18.4 dB)
   3     +38.5               first-cut schematic  refused (IM5 15.9 dB)
   4     +39.9               first-cut schematic  refused (IM5 13.1 dB)
   5     +39.8 (6 dB lower)  extracted, fingers   refused (IM5 10.5 dB)
   6     +40.7 (6 dB lower)  extracted, fingers   refused (floor)
   7     +41.2 (6 dB lower)  extracted, fingers   refused (floor)
   ====  ==================  ===================  =====================

   The best and worst codes lay 6.6 dB apart at 20 MHz, short of the 8 dB that the
   trim-gain row needs with 2 dB of margin. Codes 0 to 4 and 5 to 7 came from different
   netlists, because the array was merged in between, so the sweep was run again on one
   netlist, the extracted array with merged fingers and re-centred arms (``trimiip3`` at
   tt, 50 ps steps, KLU).

   ====  ===============  ====================
   Code  20 MHz, dBm      3.2 MHz
   ====  ===============  ====================
   0     +34.6            refused (IM5 21.6 dB)
   1     +35.7            refused (IM5 19.3 dB)
   2     +36.9            refused (IM5 17.0 dB)
   3     +38.2            refused (IM5 14.7 dB)
   4     +39.3 (lower)    refused (IM5 12.6 dB)
   5     +40.4 (lower)    refused (IM5 10.3 dB)
   6     +41.4 (lower)    refused (IM5 7.5 dB, floor)
   7     +41.8 (lower)    refused (IM5 6.0 dB, floor)
   ====  ===============  ====================

   The codes now lie 7.2 dB apart, still short of 8 dB, and IIP3 still rises up to
   code 7, so the best point lies at or beyond the wide end of the span rather than
   inside it. A span that brackets the best point needs a wider series base or larger
   segments, which moves every step by more per code (see the trim sweep below), so the
   span is not fixed yet and stands in ``signoff/pending``.

   Every 3.2 MHz reading is refused: IM5 lies only 8.6 to 23.5 dB under IM3, and at
   codes 6 and 7 IM3 lies less than 10 dB over the floor. At 3.2 MHz the return
   capacitor is about 224 Ohm at the difference frequency, so the second-order products
   at the shunt return mix back to the IM5 frequencies. The trim procedure on the model
   must therefore read its 3.2 MHz pair with this in mind.

Step sequence
   The function bench runs from reset (24 dB) through 18, 6, 0, 12 and 24 dB, with the
   edges of each change 210 ns apart and the clock stopped between changes. It reads the
   600 MHz tone by I/Q demodulation over every run of four periods, which ignores the
   slow glitches that the gate edges couple in, and prints for each change the least
   loss less the loss of its lower end setting. With 120 ns edges and the first-cut gate
   networks the worst change (24 to 18 dB) read -0.03 dB at tt (``function``, schematic).

Branch array layout
   ``layout/ruflex_branches.py`` draws the array from the kit's PCells. Each branch
   uses one rppd unit, so arm ratios are unit counts, and switches of one finger width,
   so width ratios are finger counts. The series base is split in two halves around the
   trim segments. Each row of units has a dummy at each end with both ends on VSS, which
   LVS drops as a shorted dummy.

   ====  ===========  ==========  =========  =======  ======  =======  =====
   Step  Unit w/l um  Half of R1  Shunt arm  Finger   Base    Trim     Shunt
   ====  ===========  ==========  =========  =======  ======  =======  =====
   6     2.5 / 1.74   13 in par.  2 in par.  9.0 um   2 x 12  2, 4, 8  13
   12    4.0 / 1.51   3 in par.   2 in par.  7.5 um   2 x 6   1, 2, 4  20
   18    2.0 / 2.17   4 in par.   7 in par.  3.6 um   2 x 6   1, 2, 4  48
   24    4.0 / 0.96   2 in ser.   2 in par.  1.8 um   2 x 6   1, 2, 4  102
   ====  ===========  ==========  =========  =======  ======  =======  =====

   These are the units of the first drawing. The arms were re-centred later (see
   "Centring the steps" below). The arms lie within 1.7 % of the first cut. The 18 and 24 dB units were first chosen
   for the closest fit (2.16 and 0.95 um), which left their half arms 1.0 to 1.2 % low
   and the 24 dB step error at 0.79 dB at ss_hot; the longer units bring it to 0.78 dB
   on the schematic. The 6 dB finger width is 9.0 um because 8.95 um is off the 10 nm
   grid. The first drawing failed DRC and LVS where the dummy ties stopped 0.02 um short
   of the straps (M1.b, and 24 rppd devices against 16), and LU.b where the ring was the
   only substrate tap; the ties now overlap the straps, and a ptap strip runs under every
   switch row.

   ``signoff run signoff/ruflex_branches.toml`` passes DRC and LVS. For the first drawing
   its row held the 24 dB branch's loss at 600 MHz to 24.3 to 25.4 dB (24.71 to 24.90 dB
   over the four corners, extracted). One unit missing from a shunt arm (``tests/faults/missing_shunt_unit.patch``)
   gives 22.9 to 23.4 dB and fails the row. A finger off by one moves the loss by 0.2 dB
   at most, so only LVS sees it.

   Once ``make layout`` also extracted the array, the fault's build failed in CI, because
   the extraction compares the layout with the schematic and refuses the faulty one, and
   a failed build is no catch. The fault now builds with ``make layout-gds``, which draws
   the GDS alone, and the array's row catches it.

   The extracted rails put 57 fF on RFIN and 106 fF on RFOUT, against 30 fF estimated.
   S11 of the 0 dB setting moved from -15.6 to -12.8 dB at tt, and is -12.3 dB at
   sf_cold (``sparam``, extracted array, other blocks schematic). It holds, with little
   margin. The array is 250 um wide because of the 102 fingers of the 24 dB shunts, so
   the RFOUT spurs are long. Folding those shunts would shorten them.

Crossings
   ``make crossings`` runs the shortest bench of each block once at the crossings of the
   specification's ranges (``sweeps/crossings.toml``, kept outside ``signoff/`` so that CI
   does not run it; sized gates and the extracted array with re-centred arms, other blocks
   schematic). The
   RF core's shortest bench is ``sparam``; the level shifter's is ``shifter``, which flips
   the bypass shifter and checks that its outputs reach within 10 % of the rails and the
   gate settles well inside 210 ns. ff at 125 C with VDD 1.08 V and VDDH 3.6 V is the
   locked ff_hot corner, which CI runs, so the fast and hot crossing takes VDDH 3.0 V as
   well. The passives-against-transistors crossings run at 27 C.

   The decoder's bench is ``decoder``, which runs the synthesised decoder alone (sg13g2
   cells from Yosys, no routing parasitics) at all eight crossings. Every clocked input
   comes from a kit buffer fed through 1 kOhm, and every output carries 50 fF for its
   route and the level shifter it drives. From reset the decoder steps to 18, 6, 0, 12
   and 24 dB, each change on two edges 210 ns apart (the README's least), with every trim code at 7 so that
   every output switches at least once. After each edge, every output must stay within
   10 % of VDD over the last 10 ns before the next edge, and its shifter's output within
   10 % of VDDH. The settling time runs from the clock edge at the decoder's pin to the
   last sample of any output outside its band. The decoder rows below come from the
   decoder line of ``make crossings``, run on its own in the working tree with the cascoded
   shifters: seven crossings from the deck of 9eab1e2 (1 TOhm node shunt), and fs at
   125 C, whose operating point needs a 1 GOhm shunt, from the deck of 31f4e7c. One run costs about 10 CPU-minutes,
   because each time point carries the 79 cells and 21 shifters on transistors. With the
   earlier edges 30 ns apart the bench read 1 of 5 settings at ss and -40 C, under the
   README's own 210 ns rule. The deck now counts every window as failed when its
   transient stops short, where it had read empty windows as met.

   ==========================================  ========================================  ======
   Crossing                                    Figures                                   Result
   ==========================================  ========================================  ======
   sparam, ss, -40 C, 1.08 V, 3.0 V, res wcs   S11 -12.54, steps 0.15 to 0.41, IL 1.73   pass
   sparam, ff, 125 C, 1.08 V, 3.0 V, res bcs   S11 -13.06, steps 0.03 to 0.29, IL 1.96   pass
   sparam, ff MOS, res and cap wcs, 27 C       S11 -12.84, steps 0.18 to 0.43, IL 1.63   pass
   sparam, ss MOS, res and cap bcs, 27 C       S11 -12.65, steps 0.04 to 0.15, IL 1.83   pass
   shifter, ss, -40 C, 1.08 V, 3.0 V           settles in 75 ns                          pass
   shifter, ff, 125 C, 1.08 V, 3.0 V           settles in 37 ns                          pass
   shifter, sf, -40 C, 1.08 V, 3.6 V           settles in 87 ns                          pass
   shifter, sf, 125 C, 1.08 V, 3.6 V           settles in 60 ns                          pass
   shifter, fs, -40 C, 1.08 V, 3.0 V           settles in 50 ns                          pass
   shifter, fs, 125 C, 1.08 V, 3.0 V           settles in 41 ns                          pass
   decoder, ss, -40 C, 1.08 V, 3.0 V           every level met, settles in 5.7 ns        pass
   decoder, ff, 125 C, 1.08 V, 3.0 V           every level met, settles in 4.0 ns        pass
   decoder, sf, -40 C, 1.08 V, 3.6 V           every level met, settles in 4.3 ns        pass
   decoder, sf, 125 C, 1.08 V, 3.6 V           every level met, settles in 4.6 ns        pass
   decoder, fs, -40 C, 1.08 V, 3.0 V           every level met, settles in 5.2 ns        pass
   decoder, fs, 125 C, 1.08 V, 3.0 V           every level met, settles in 5.6 ns        pass
   decoder, ff MOS, res and cap wcs, 27 C      every level met, settles in 3.4 ns        pass
   decoder, ss MOS, res and cap bcs, 27 C      every level met, settles in 4.9 ns        pass
   ==========================================  ========================================  ======

   The shifter bench stopped at its first time point at ss and -40 C with "timestep too
   small" on the board inductor's node; ``itl4=200`` and ``rshunt=1e12`` (3.6 pA at VDDH)
   fixed it, and fs at 125 C read the same figures with and without them.

   The slowest outputs are those of the changes to 18 and 12 dB. To make sure that the
   decoder bench can fail, it was run at ss_cold on a scratch copy of the deck with SH_24
   and SEG_24_0 swapped at the decoder's instance. It reported the reset state and the
   changes to 18 and 24 dB as missed, and the other three as met, as expected.


Extracted array and CPU
   Magic writes every finger as its own device, 461 MOS instances against 28 in the
   schematic, and the RF benches ran about six times slower on it. ``layout/merge_fingers.py``
   merges the fingers that share gate, bulk, length and channel nets into one device with
   the summed width and junctions and ``ng`` set to the finger count; capacitors pass
   through. It moves the 24 dB step error at ss_hot from 0.93 to 0.98 dB (``sparam``,
   extracted). Even so, one ``signoff run signoff/ruflex.toml`` in the working tree took
   438 CPU-minutes (4020 s on 8 cores), and the clean-clone CI run 424, against 180.

   Most of that went to sf_cold. A 60 ns two-tone run of the 24 dB setting (the twotone
   deck cut short, extracted array) took the same 3570 Newton iterations at sf_cold and tt, but 20 s against 7 s: Sparse 1.3 pivots on
   the matrix values, and at -40 C it chose an order with 20400 fill-ins against 8100,
   so factoring took 12.9 s against 2.1 s. KLU orders by structure and took 3.9 s at
   sf_cold and 3.6 s at tt for the same run, and every bench now uses it. With KLU alone
   one mismatch sample at sf_cold stopped at the first time step of its 12 dB run on the
   board inductor's node; ``rshunt=1e12`` cured it, as it had in the shifter bench, and
   moved that reading by 0.0002 dB. The KLU readings of the twotone bench at sf_cold lie
   within 0.005 dB of the Sparse ones.

   The two-tone step went from 25 to 50 ps, which reads every setting within 0.09 dB of
   25 ps (0 dB, +34.30 against +34.38 dBm) and the others within 0.02 dB (``twotone`` at
   ss_hot, extracted array). The compression bench was tried at 40 ps, but its P1dB then
   fell from +15.6 to +8.0 dBm at 18 dB (``compress`` at ss_hot, extracted), so it keeps
   20 ps. A larger tolerance does not help: in the 24 dB run at ss_hot, reltol 1e-5 and
   1e-7 took the same iterations as 1e-6, and the floor next to IM3 (-133 dBc for 24 dB at ss_hot)
   did not move, because it is the skirt of the IM3 products themselves while the bias
   still drifts, not the simulator's resolution. With these changes the whole run took
   108 CPU-minutes (1321 s on 6 jobs, working tree) before the arms were re-centred, and
   120 after (1283 s on 7 jobs), with the per-bench table in the README.

Centring the steps
   After the gate resize every lossy step read low at every corner, because off switches
   now couple through their overlap capacitance and the bypass loss that the steps are
   measured against drifts by 0.8 dB over the corners. The signed errors at 600 MHz were
   -0.46 (tt), -0.16 (sf_cold), -0.98 (ss_hot) and -0.59 dB (ff_hot) for 24 dB, and the
   clocked whole circuit read 1.038 dB at ss_hot. Each branch's ratio of series-arm to
   shunt-arm resistance was raised by unit counts, keeping about the same unit width per
   arm, so that the errors are centred over the corners with 0.06 dB allowed for the
   clocked circuit at ss_hot. An ideal Pi predicted the shifts within about 6 %.

   ====  ===========  ==============  ==========  ================
   Step  Unit w/l um  Half of R1      Shunt arm   Ratio, old / new
   ====  ===========  ==============  ==========  ================
   6     2.5 / 1.69   12 in par.      2 in par.   0.308 / 0.333
   12    1.2 / 1.58   10 in par.      7 in par.   1.333 / 1.400
   18    1.0 / 2.32   8 in par.       15 in par.  3.50 / 3.75
   24    2.7 / 0.97   2 strings of 3  3 in par.   8.0 / 9.0
   ====  ===========  ==============  ==========  ================

   ====  ================  ================  ================  ================
   Step  tt                sf_cold           ss_hot            ff_hot
   ====  ================  ================  ================  ================
   6     -0.02 / +0.19     +0.08 / +0.31     -0.37 / -0.19     -0.03 / +0.17
   12    -0.08 / +0.13     +0.11 / +0.34     -0.51 / -0.34     -0.14 / +0.06
   18    -0.32 / +0.05     -0.07 / +0.34     -0.78 / -0.47     -0.42 / -0.06
   24    -0.46 / +0.27     -0.16 / +0.64     -0.98 / -0.37     -0.59 / +0.12
   ====  ================  ================  ================  ================

   The second table gives the signed step error in dB before and after (``sparam``,
   extracted array, other blocks schematic). The spread over corners grew, for 24 dB
   from 0.82 to 1.01 dB, because a change of resistor ratio moves the loss less at
   ss_hot, where the switches take a larger share of each arm. The 24 dB branch sits
   0.13 dB above centre because a shunt arm of more than three units would let the
   missing-unit fault stay inside the array's row, and no compact count lies between 8
   and 9. S11 of the 0 dB setting lost 0.16 dB (-12.37 dB at sf_cold), shared about
   evenly by the longer RFIN wiring of the 12, 18 and 24 dB rows. A more compact 12 and 18 dB
   variant (strings of two and three shorter units) put less capacitance on the ports but
   left S11 of the 0 dB setting at -12.21 dB at sf_cold, so it was dropped. The clocked whole
   circuit reads 0.47 dB at ss_hot (``function``, extracted array, before KLU).

   The new ratios moved the 24 dB branch at ff_hot close to a null of its IM3, and the
   twotone bench refused the setting there (``twotone`` at ff_hot, extracted array). At
   -24 dBm per tone the products lay at -173.7 and -181.9 dBm, and IM5 stayed near
   -215 dBm at both levels, so it is what the simulator resolves rather than fifth order.
   At -30 dBm the weaker IM3 product lay only 16.0 dB over it. Raising the level to
   -15 dBm made IM5 real, and the IM3 slope between -21 and -15 dBm read 3.32 dB/dB.
   At -18 dBm the setting reads +37.6 dBm, with IM5 28.3 and 26.5 dB under IM3 at the
   two levels and a slope of 3.23 dB/dB. The 24 dB level is therefore -18 dBm, and the
   other corners read within 0.02 dB of their -24 dBm figures (+24.49 dBm at ss_hot).
   The 1.2 GHz stretch figure stays refused at ff_hot at every one of these levels.

   The first two-string drawing of the 24 dB half arm met TM1.b where the RFIN and RFOUT
   straps met in the middle of the row. Strings of one arm now alternate in direction,
   the last one forwards, and a track net may carry several straps. The array's row
   ``branch_loss24`` moved with the design by +0.7 dB to 25.0 to 26.1 dB, the same width
   (25.32 to 25.71 dB over the corners, extracted), and the missing shunt unit reads
   24.36 to 24.52 dB, outside it at every corner.

Bypass layout
   ``layout/ruflex_bypass.py`` draws S1 above a metal1 MID bus and S3 as its mirror image
   below, in fingers of 10 um, so every MID strip of S1 meets the MID strip of S3 straight
   across the bus and the RF current never runs along MID. S2 stands turned at the end of
   MID. The outer buses are strapped to RFIN and RFOUT in 5 um of TopMetal1, and both
   rails run the full height at the sides, as in the array. The finger counts are the
   ``SWITCHES`` table at the top of the script, and S1 and S3 at 600, 900, 1100 and
   1300 um each passed DRC and LVS after a change of that table and the schematic alone.

   First drawn at 900 um, the bypass carried 353.7 fF of wiring
   (``ruflex_bypass.wiring_fF``). Of it, 22.5, 24.8 and 14.9 fF lay from RFIN, RFOUT and
   MID to VSS, against the 20, 20 and 10 fF that the schematic estimated, and 48 fF across
   each series switch from strip to strip. Each series gate had 50 fF to VSS and 20 fF to
   each of its channel nets. The gates sit behind their resistors, so at 1.2 GHz they
   follow the channel and this wiring loads the on path as well. Inside the whole core
   (``sparam`` at sf_cold and ss_hot, extracted array, VB = VDD) the drawn bypass moved S11
   of the 0 dB setting from -12.37 to -11.83 dB at sf_cold, past the -12 dB limit, and
   from -13.27 to -12.69 dB at ss_hot. Insertion loss rose by 0.04 dB to 2.44 dB at
   ss_hot. The fix is the narrower bypass with VB from VDDH chosen below ("Loss of the
   0 dB setting, bypass width and VB"). At 500 um the wiring is 212.6 fF and the cell is
   3617 um2.

   The bypass's own row holds its on-state loss at 1.2 GHz between 50 Ohm ports, gates
   driven through their resistors and VB at 0.3 VDDH from a bench source. At 500 um the
   four corners read 0.62 (sf_cold) to 1.27 dB (ss_hot), and the window is 0.45 to
   1.5 dB. At 900 um a switch pair drawn at half width read 1.39 dB at ss_hot against
   0.98 dB, while one finger missing from each moved the loss by 0.002 dB at most, which
   only LVS sees.

Arm model and trim
------------------

The model stands for the branch array alone. Each on arm is a ``ruflex_arm`` element in
``model/ruflex_arm.va``: a current that is a fifth-order polynomial in the arm voltage, with
its even terms, and a capacitance across the arm that is quadratic in that voltage. Each RF
node has a ``ruflex_node`` element, a junction capacitance quadratic in the node's offset
from VB. Off arms and the other node pairs keep only their capacitance. In the model
circuit the bypass, bias network and return capacitors stay on transistors from their
schematics, and each level shifter is replaced by its static output level (0 or VDDH),
because the shifters hold still during a two-tone test and hold 84 of the core's devices.

The model bench (``ruflex/model.py``, run by signoff at every corner) fits the model from
the extracted array at that corner in four steps:

1. An AC run at 1 GHz of the transistor core, with every segment of the setting on, gives
   each node's in-phase ratio to RFIN and each gate's in-phase ratio to its arm's first
   terminal.
2. A DC sweep of each arm moves its two terminals by those ratios and each on gate by its
   ratio, so the arm sees its in-circuit conditions, and a least-squares fit gives g1 to g5.
3. AC runs at swept bias give each node's capacitance with every node lifted together,
   and each pair's capacitance with one node lifted from VB by up to 0.3 V.
4. The 12 dB setting gets the same two-tone test on the model and on the transistors
   (1.00 and 1.02 GHz, -22 dBm and 6 dB lower, the twotone bench's reading).

Each fit must leave less than 5e-4 of the current (arms) or 2 % (capacitances), or the
bench fails.

The model took four attempts to agree with the transistors at the codes near the best
one. Each row below comes from ``signoff sim signoff/ruflex.toml model`` on the extracted
array, with the transistor figures from the same runs.

==========================================  ===============================================
Attempt                                     Result
==========================================  ===============================================
1. Gates at VDDH plus the mean terminal     The ranking came out reversed at tt: code 0 read
   voltage, series ratio 10^(-step/20)      +38.8 dBm and code 7 +34.0 dBm on the model,
                                            against +34.6 and +41.8 dBm on transistors.
2. Gates and terminals at their measured    Within 0.5 dB at codes 0 to 3 and 2.0 dB at code
   in-phase 1 GHz ratios                    5 at tt, but the model nulled IM3 at codes 6 and
                                            7 and its readings were refused there.
3. Pair capacitances as C(V), read over     Within 1 dB at every code at tt. At ff_hot code
   +-0.6 V                                  7 read 3.08 dB off, at sf_cold 2.38 dB.
4. The same, read over +-0.3 V              Code 7 within 0.2 dB at tt, 1.18 dB at ff_hot and
                                            2.76 dB at sf_cold. At the committed code 5:
                                            0.40 (tt), 3.55 (sf_cold), 0.13 (ss_hot) and
                                            2.28 dB (ff_hot), so the row is unmet at sf_cold.
==========================================  ===============================================

The shunt gates follow RFIN by only 0.13 to 0.15 in phase, because the shunt switch sits
at the return end of its arm, so a gate held at the mean of the arm's terminals
over-drives it. That was the first attempt's fault. Two transistor runs at tt, code 7,
with the 12 dB shunt or series gate resistors replaced by 1 GOhm, read +41.5 and
+41.5 dBm against +41.8 dBm, so the gate networks do not set the residual at the best
code. The missing piece was the voltage dependence of the off switches' capacitance
between RFIN and RFOUT, which the third attempt added. The fourth narrowed the
capacitance fits to the range that a two-tone test reaches (tens of mV on RFIN), where
the quadratic over 0.6 V had misplaced the local slope. At sf_cold the model still peaks
at codes 5 and 6 (+45.6 and +45.7 dBm) while the transistors read +42.0 dBm at code 5,
so near its best codes the model cancels more deeply than the array does at the cold
corner. The code-0 figures agree within 1.2 dB at every corner.

Trim procedure
   ``ruflex/trim.py`` picks each branch's code as a production tester would. The model
   circuit at tt gets two tones at 1.000 and 1.0032 GHz at -12 dBm each, and one record
   per code is read by the third-order formula. At 3.2 MHz spacing the record's floor lies
   about 137 dB under the tones, so the level is -12 dBm rather than the twotone bench's,
   and IM3 within 10 dB of the floor counts as the floor plus 10 dB, a lower bound. A code
   may move the model's step error at 600 MHz by at most 0.1 dB from the nominal code's,
   the share that the step budget gives the trim code. Of the codes within it the highest
   IIP3 wins, and codes within 1 dB of it go to the one nearer code 4, because the model
   reads IIP3 within about 1 dB of the transistors. The search runs as its own bench
   (``trim``, ``make trim-codes``) ahead of signoff, which checks the ``[[rebuilt]]`` view
   of ``trim/codes.toml`` before it runs any bench, and the model bench reads the result.

   The model's step errors track the transistor sweep of the table below within 0.05 dB
   (12 dB code 0 0.47 against 0.47 dB, code 4 0.13 against 0.13 dB). The codes found are 6,
   5, 4 and 4 for the 6, 12, 18 and 24 dB branches.

Trim gain
   The trim-gain row needs the transistor IIP3 at the committed 12 dB code 6 dB above the
   transistor IIP3 at the code that the model ranks worst (code 0 at every corner). It
   stays unmet, because the trim span is too narrow. Three trim rules were tried on the
   extracted array at tt:

   ====================================  ==========  ============================================
   Rule                                  12 dB code  Result
   ====================================  ==========  ============================================
   Nominal code, no search               4           4.7 dB
   Highest IIP3 with the step error      7           7.2 dB, but with the 18 and 24 dB branches
   within 0.35 dB at tt (the limit less                 at code 7 their IIP3 readings at tt and
   the budget's bypass drift and                        ff_hot and every mismatch sample were
   margin)                                              refused near their IM3 nulls
   The trim code's 0.1 dB step share,    5           5.76 dB (+40.34 against +34.58 dBm)
   1 dB tie to the nominal code
   ====================================  ==========  ============================================

   With the second rule, ``twotone`` at ff_hot refused the 24 dB setting at every level
   from -24 to -12 dBm at codes 5, 6 and 7 (IM5 margin 12 to 23 dB against 26 dB), with
   IIP3 bounds of +38 to +40 dBm, so the committed codes keep those branches where their
   readings hold. Reaching 6 dB with margin needs the wider span that review row L11 asks
   for (8 dB between the best and worst codes), which means redrawing the array.

   The second rule also moved the 24 dB branch loss of the drawn array to 24.92 to
   25.59 dB over the corners, under ``branch_loss24``'s 25.0 dB at ss_hot, so the array's
   missing-unit fault could catch nothing; with the 24 dB branch back at code 4 the row
   and its fault hold again. Its run also showed a numerical floor: with the default
   vntol of 1 uV the two-tone records near an IM3 null carried products at the IM5 bins
   that did not fall with the level, and 18 dB at ff_hot was refused at code 5. The
   two-tone source now sets vntol to 1 nV, which reads it (+41.6 dBm) at the same CPU.

Sweeps
------

``make trim-sweep`` prints the 600 MHz step error of every trim code of every branch,
with the other branches at code 4 (``trimsweep`` at tt, extracted array after the arms
were re-centred). Every code keeps its step within 0.73 dB of nominal. One code moves a
step by 0.02 to 0.14 dB, so the lowest codes of the 12, 18 and 24 dB branches exceed
the 0.1 dB that the step budget gives the trim code.

=====  =====  =====  =====  =====  =====  =====  =====  =====
Step   0      1      2      3      4      5      6      7
=====  =====  =====  =====  =====  =====  =====  =====  =====
6      0.39   0.33   0.28   0.23   0.19   0.16   0.12   0.09
12     0.47   0.37   0.28   0.20   0.13   0.07   0.01   0.04
18     0.48   0.35   0.24   0.14   0.05   0.02   0.09   0.15
24     0.73   0.59   0.47   0.37   0.27   0.19   0.12   0.05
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

Datasheet runs
--------------

These runs feed the curves of ``doc/datasheet.rst``, each once, on commit b05aaac. None of them
gates CI.

Band sweep on the extracted array
   ``make iip3-band`` ran again on the extracted array with the re-centred arms (``iip3band`` at
   tt and ss_hot, 47 CPU-minutes, 1433 s with two jobs). No reading was refused. At 1 GHz it reads
   within 0.5 dB of the CI run's ``twotone`` figures (12 dB at tt, +38.8 against +39.3 dBm) and
   within 0.1 dB for the other settings, with 20 ps steps against 50 ps.

   ==========  ======  ======  ======  ======  =======
   IIP3, dBm   50 MHz  100     200     500     1000
   ==========  ======  ======  ======  ======  =======
   tt, 0 dB    +42.0   +42.0   +40.3   +38.5   +39.0
   tt, 12 dB   +38.4   +39.5   +40.5   +40.3   +38.8
   tt, 24 dB   +32.7   +33.7   +34.3   +34.8   +35.1
   ss_hot, 0   +32.3   +33.0   +33.1   +33.3   +34.3
   ss_hot, 12  +27.7   +28.3   +28.6   +28.7   +28.4
   ss_hot, 24  +23.1   +23.7   +24.0   +24.4   +24.5
   ==========  ======  ======  ======  ======  =======

Level sweep
   ``make im3-levels`` runs the 0 and 24 dB settings at tt from -30 to 0 dBm per tone in 6 dB
   steps, with the settling, window and step of the twotone bench (``levels``, extracted array,
   4.2 CPU-minutes). The fundamental rises by 6.00 dB a step up to -6 dBm and by 5.99 dB from -6 to
   0 dBm. IM3 rises by 3.00 to 3.03 dB per dB at 0 dB and 3.01 to 3.17 dB per dB at 24 dB, and lies
   37 to 65 dB over the floor. Slopes of 1 and 3 from -30 dBm meet at +39.2 dBm (0 dB) and
   +35.4 dBm (24 dB), against +39.1 and +35.1 dBm from the twotone bench at tt.

Voltages across the hv devices
   ``make hv-stress`` drives one tone at +6 and +16 dBm into every setting at 1 GHz and 50 MHz,
   with VDDH at 3.6 V and VDD at 1.08 and 1.32 V (``stress`` at ff_hot, schematic of every block,
   6.4 CPU-minutes). ``ruflex.stress`` takes, for each group of devices, the largest gate-channel,
   drain-source and gate-bulk voltage and the largest reverse and forward junction bias after the
   tone has ramped up. The figures and the kit's limits are in the datasheet. With no RF the level
   shifters already put 3.6 V across their devices and every on switch has 3.6 V from gate to
   bulk, so VDDH = 3.6 V is over the process specification's 3.3 V gate-source limit for the
   shifters and over the model cards' 3.0 V for both.

Noise figure
   ``make noise-figure`` reads the noise figure of every setting from ``.noise`` at tt and ss_hot
   (``noise``, extracted array, 0.4 CPU-minutes), with the load noiseless and without KLU. At tt
   it reads 0.90, 7.16, 13.10, 19.02 and 25.24 dB at 600 MHz, within 0.013 dB of the available
   loss of the CI run's S-parameters for 0 and 24 dB, as a passive network at one temperature
   must. The rppd arms and the switch channels therefore make their thermal noise in ``.noise``.

Compression at settled bias
---------------------------

The compress bench holds each level for 20 ns, but the board coupling capacitors and the
return capacitors reach their DC levels through the rhigh bias feeds over tens of
microseconds. At sf_cold the bench below finds 20.4 kOhm of bias network behind RFIN in the
0 dB setting (18.5 kOhm at 24 dB, where the arms tie the ports to the returns) and
153 kOhm behind each return node, whose capacitance is 227 pF at 1 MHz. The ports therefore
settle with about 40 us and the returns with about 35 us, twice the 20 us that the start-up
notes give at tt. Under a large tone the switches and their junctions rectify, and the DC
current that they leave moves these levels over that time, which the compress bench never
sees.

The ``compress_settled`` bench runs the 0 and 24 dB settings with one tone at 1 GHz at
-4 dBm, which is the small-signal reference, and at +6, +10, +12, +14 and +16 dBm available power
(extracted array with merged fingers, other blocks schematic, board and 50 Ohm source and
load as in ``compress``). Every level is held until the levels of RFIN, RFOUT, SRI and SRO
stop moving, which takes far longer than a transient can afford: the bench costs about
4.5 ms of CPU per 20 ps step at sf_cold, so five time constants would take hours per level.
We therefore treat the DC levels of the four large-capacitor nodes as the slow state and
let the circuit find them as follows.

1. Each run starts from chosen levels, given as offsets from VB (``xdut.vb``, read from
   the operating point with no signal). ``.ic`` on the four nodes holds them in the
   operating point and releases them at t = 0, so the capacitors start charged while
   every other node starts from its own operating point. The tone ramps up over ten whole
   periods and the run lasts 200 ns at a 20 ps step, with the options of ``compress``.
2. The last 40 periods (160 to 200 ns) are read, after three time constants of the
   slowest gate network (51 ns). They give each node's DC level and the DC current that
   each large capacitor still takes: the mean ESL current of a board capacitor, and for
   a return node its capacitance times the slope between the two halves of the window.
3. Once settled, that current flows in the bias network instead and moves each level by
   Z I, where Z is the DC impedance between the four nodes. The bench finds Z from
   operating points with a 0.1 uA probe current into one node at a time, and the return
   capacitance from an AC run at 1 MHz in the 0 dB setting, where SRI and SRO hang on
   their own feeds. The probe sources carry no current in any transient.
4. A run whose predicted movement is under 0.5 mV at every node is accepted, and it is
   the measurement: gain, levels and drift all come from its own record.
   ``ruflex.settled`` recomputes Z I from the record and refuses the record at 0.5 mV or
   more. Otherwise the residual r, the window's levels plus Z I less the run's starting
   levels, sets the next start by a damped secant step (below). Each level starts from the
   levels that the one below settled at.

A level that has not settled after twelve runs, or whose transient aborts, ends its setting,
since the next level would have to start from its levels. The bench then writes an
``unsettled_*.cfg`` record in place of the level's record, and ``ruflex.settled`` prints the
figures of the levels that did settle and fails. An aborted transient must be caught in
the deck, because ``linearize`` pads the short plot with zeros, which would otherwise read
as a run with no movement left.

The first run, in the table below, was made at sf_cold (VB = 1.08 V) on the netlists
before VB followed VDDH, when VB was taken from VDD. It ran with every branch at trim code 4,
before the trim search moved the committed codes; the 0 dB setting does not depend on them.
It ran the levels -4, +6, +10 and +16 dBm with the plain step described next.

The first bench started each run from the window's levels plus Z I, a step that leaves
out how the rectified current changes with the levels. At sf_cold it overshot by about 10 %
at +16 dBm and the level took three runs. At ss_hot and at ff_hot_low, with VB at 0.9 V,
the first run of the 0 dB setting at +16 dBm predicted 6.3 V and 9.2 V of movement at the
ports, and the plain step diverged. There the rectified current falls steeply as the
levels rise, so each node is far stiffer than the plain step assumes. The bench now
divides the residual by a stiffness taken from the secant of the last step,
k = -mean((r - r_last) s_last) / mean(s_last^2) over the four nodes, floored at 1 (which
is the plain step), and scales the step s = r / k so that no node moves by more than
0.25 V in one run. The log prints k after each run. The limit is 0.5 mV because each
run starts the tone afresh, and the start of the tone excites the loop through both board
capacitors and the 24 dB series arm, which settles with about 300 ns. The accepted run at
24 dB and +16 dBm still carries 0.66 uA around that loop, and about half of its 0.33 mV
of predicted movement is the loop's, so a lower limit would mostly chase the loop. The
whole settled shift at 24 dB and +16 dBm moves the gain by only 0.013 dB (see below), so
the limit is worth well under 0.001 dB.

=======  ======  =========  ===========  =========  =========  =========  ====  ========
Setting  Level   Gain       Compression  RFIN       RFOUT      SRI        Runs  Movement
=======  ======  =========  ===========  =========  =========  =========  ====  ========
0 dB     -4      -1.366 dB               +0.02 mV   -0.02 mV   0.00 mV    1     0.00 mV
0 dB     +6      -1.369     0.003 dB     +0.23      -0.22      0.00       1     0.02
0 dB     +10     -1.374     0.009        +0.58      -0.54      0.00       1     0.06
0 dB     +16     -1.406     0.040        +4.50      +0.03      -12.86     3     0.10
24 dB    -4      -25.849                 +0.05      -0.05      +0.04      1     0.06
24 dB    +6      -25.852    0.003        +0.86      -1.02      +0.77      2     0.04
24 dB    +10     -25.858    0.009        +2.27      -2.65      +2.04      2     0.07
24 dB    +16     -25.883    0.035        +20.10     -9.24      +18.46     3     0.33
=======  ======  =========  ===========  =========  =========  =========  ====  ========

Levels are in dBm of available power, and the three node columns give each settled DC
level less its level with no signal (within 7 uV of VDD, which VB follows). Movement is the
largest predicted further movement of the four nodes in the accepted run. Across that
run's window the levels change by at most 0.5 uV at 0 dB and 20 uV at 24 dB between the
first and the last five periods. The whole run takes 14 transients and 630 CPU-seconds.

Neither setting compresses by 1 dB up to +16 dBm with the bias settled. At +16 dBm the
gain has fallen by 0.040 dB at 0 dB and 0.035 dB at 24 dB, so the datasheet can give input
P1dB above +16 dBm for both settings at sf_cold. The settled levels move little. At 0 dB
SRI falls by 12.9 mV and RFIN rises by 4.5 mV, and at 24 dB the input side rises by 20 mV
and the output side falls by 9 mV. The gain hardly moves with them, since the 20 ns hold
of ``compress`` reads the same +16 dBm gain within 0.0001 dB at 0 dB, and 0.013 dB less
loss at 24 dB.

Where the bias hardly moves (+6 and +10 dBm), this bench and ``compress`` agree within
0.0005 dB once the compress windows are read 0.5 ns shorter. As drawn, each compress window
but the last ends on the 0.5 ns ramp to the next level, which raises those gains by
0.033 dB (0 dB) and 0.040 dB (24 dB) at sf_cold and adds the same amount to the
compression that it reports at +16 dBm (``compress`` record at sf_cold, read again with
9 ns windows).

VB has since followed VDDH (0.3 VDDH), so the off-state margin at a given level is least
where VDDH is 3.0 V. ``make compress-settled`` of 6627efe runs the bench on the extracted
array and bypass with the committed trim codes at ss_hot (VB = 0.883 V from the operating
point) and at the two crossings with VDDH 3.0 V in ``sweeps/crossings.toml``: ss_cold (VB
= 0.848 V) and ff_hot_low (VB = 0.910 V, the lowest thresholds). The levels are -4, +6,
+10, +12, +14 and +16 dBm, each with up to twelve runs. Two earlier tries at the crossings
were cut short by machine restarts. In the run that the table gives, ss_hot took 57
minutes and ss_cold 45, and ff_hot_low hit the bench's 60-minute time-out in its last
level, so its rows come from a rerun of that corner alone with the time-out at 150 minutes
(81d6a38, 68 minutes). The table gives the settled levels as in the sf_cold table, now for
SRO as well, and compression from the gain at -4 dBm. A level marked unsettled gives the
levels that its last run started from.

==========  =======  =====  =========  ======  ======  ======  ======  ======  ====
Corner      Setting  Level  Gain       Compr.  RFIN    RFOUT   SRI     SRO     Runs
==========  =======  =====  =========  ======  ======  ======  ======  ======  ====
ss_hot      0 dB     -4     -1.953             +0.3    -0.2    +0.0    +0.0    1
ss_hot      0 dB     +6     -1.965     0.013   +2.5    -2.5    +0.0    -0.0    1
ss_hot      0 dB     +10    -1.987     0.034   +6.5    -6.4    +0.0    -0.0    1
ss_hot      0 dB     +12    -2.011     0.058   +11.3   -9.7    -1.8    +0.3    2
ss_hot      0 dB     +14    -2.181     0.228   +160.6  +114.6  +45.4   +92.8   10
ss_hot      0 dB     +16    -3.691     1.738   +750.3  +434.7  +521.3  +521.5  12
ss_hot      24 dB    -4     -25.599            +0.2    -0.2    +0.1    -0.2    1
ss_hot      24 dB    +6     -25.624    0.025   +4.2    -4.9    +3.3    -4.9    2
ss_hot      24 dB    +10    -25.678    0.079   +12.1   -13.2   +9.5    -13.2   3
ss_hot      24 dB    +12    -25.743    0.144   +22.3   -21.9   +17.2   -21.8   3
ss_hot      24 dB    +14    unsettled          +273.5  +133.8  +249.7  +133.9  12
ss_cold     0 dB     -4     -1.357             +0.1    -0.1    +0.0    +0.0    1
ss_cold     0 dB     +6     -1.365     0.008   +1.4    -1.4    +0.0    +0.0    1
ss_cold     0 dB     +10    -1.379     0.022   +3.6    -3.6    +0.0    +0.0    1
ss_cold     0 dB     +12    -1.394     0.036   +5.8    -5.8    +0.0    +0.0    1
ss_cold     0 dB     +14    -1.421     0.063   +10.4   -8.6    -2.8    +0.2    2
ss_cold     0 dB     +16    unsettled          +226.6  +174.0  -539.6  +98.8   12
ss_cold     24 dB    -4     -25.720            +0.1    -0.1    +0.1    -0.1    1
ss_cold     24 dB    +6     -25.727    0.007   +1.6    -1.9    +1.4    -1.9    2
ss_cold     24 dB    +10    -25.743    0.024   +4.3    -5.1    +3.8    -5.1    2
ss_cold     24 dB    +12    -25.765    0.045   +7.5    -8.9    +6.5    -8.9    2
ss_cold     24 dB    +14    -25.812    0.093   +14.9   -15.5   +12.8   -15.5   3
ss_cold     24 dB    +16    unsettled          +306.9  +161.2  +287.9  +161.2  12
ff_hot_low  0 dB     -4     -1.739             +0.2    -0.2    +0.0    +0.0    1
ff_hot_low  0 dB     +6     -1.748     0.009   +1.9    -1.8    +0.0    +0.0    1
ff_hot_low  0 dB     +10    -1.764     0.025   +4.7    -4.7    +0.0    +0.0    1
ff_hot_low  0 dB     +12    -1.782     0.043   +8.5    -6.7    -7.1    +0.1    2
ff_hot_low  0 dB     +14    -1.868     0.129   +112.2  +82.9   -181.7  +47.3   10
ff_hot_low  0 dB     +16    -2.666     0.927   +609.1  +447.6  +453.7  +462.1  11
ff_hot_low  24 dB    -4     -25.401            +0.2    -0.2    +0.1    -0.2    1
ff_hot_low  24 dB    +6     -25.416    0.015   +3.1    -3.6    +2.5    -3.6    2
ff_hot_low  24 dB    +10    -25.447    0.046   +8.4    -9.5    +6.6    -9.5    2
ff_hot_low  24 dB    +12    -25.482    0.081   +14.4   -16.0   +11.1   -16.0   2
ff_hot_low  24 dB    +14    -25.519    0.118   +83.8   +19.5   +76.3   +19.5   7
ff_hot_low  24 dB    +16    unsettled          +784.7  +388.9  +654.3  +389.2  12
==========  =======  =====  =========  ======  ======  ======  ======  ======  ====

Up to +12 dBm every corner and setting settles within three runs and the levels move by 22
mV or less. At +6 dBm, the level of the specification's P1dB row, the gain has fallen by
0.025 dB at most (ss_hot, 24 dB). Between +12 and +14 dBm the 0 dB setting changes its
behaviour: at ss_hot the ports rise by 115 to 160 mV at +14 dBm and by 435 to 750 mV at
+16 dBm, and the gain falls by 1.74 dB. At ff_hot_low the ports rise by 450 to 610 mV at
+16 dBm and the gain falls by 0.93 dB. With the bias settled, the input P1dB of the 0 dB
setting at ss_hot is therefore +15.0 dBm, interpolated in dB between +14 dBm (0.228 dB)
and +16 dBm (1.738 dB), against +16 dBm or more from the 20 ns hold of ``compress`` at the
same corner. This is the lowest settled P1dB that the runs give. The 24 dB setting at
ss_hot settled only up to +12 dBm (0.144 dB), so for it the runs give at least +12 dBm.
The datasheet quotes both. The 6, 12 and 18 dB settings were not run with settled bias. At
the specification's +6 dBm every settled run is compressed by 0.025 dB or less.

The onset follows the peak of the tone at the port against VB. A matched port carries a
peak of 1.26 V at +12 dBm, 1.58 V at +14 dBm and 2.0 V at +16 dBm, so with VB at 0.88 V
its negative peak reaches -0.38, -0.70 and -1.12 V. The n+ junctions of the switches on
the port, whose anode is the grounded substrate, then conduct on each negative peak, and
the current that they pass charges the port upward, as a peak detector does. The first run
of the 24 dB setting at +14 dBm at ss_hot puts 111 uA into the RFIN capacitor, and the
port then rises until the junction barely conducts. The port's higher level cuts the gate
drive of the on switches (gate at VDDH), which is where the gain goes. At ss_cold the
junctions need about 0.3 V more (about 2 mV/K over 165 K), and the 0 dB levels move by
only 10 mV at +14 dBm. In the 0 dB setting SRI, which the off bypass shunt switch joins to
MID, falls instead at ff_hot_low and +14 dBm and at ss_cold and +16 dBm; these runs do not
show why. This reading of the mechanism comes from the signs, sizes and onsets above; no
run with the junctions removed was made to confirm it. Off switches whose source swings
more than a threshold below their grounded gate may add to the same current. A higher VB
would move the onset up, at the cost of the off-state margin and the hv ratings that set
VB. Since every setting compresses by 0.15 dB or less at +12 dBm at every corner, 6 dB
above the specification's +6 dBm, VB stays.

The ``compress`` bench itself, run once at ff_hot_low on the same sources (the third call of
``make compress-settled``), finds no setting compressed by 1 dB up to +16 dBm, so it gives
+16 dBm or more for every setting, and its hv gate reading at +6 dBm is 2.31 V (XM124T2,
gate to drain, 24 dB setting), within the 3.0 V rating.

Four levels did not settle in twelve runs, and the bench ended those settings there.

- ss_hot, 24 dB, +14 dBm: the first run jumps to RFIN +273 mV, RFOUT +134 mV,
  SRI +250 mV and SRO +134 mV. The iteration then reaches its fixed point (start and
  window plus Z I agree within about 0.001 mV), but each run still carries about 1.6 uA
  around the board loop from the start of its own tone, so the predicted movement stays
  at +0.47, -0.53, +0.50 and -0.54 mV against the 0.5 mV limit. The limit cannot tell that
  loop from a drift of the bias. +16 dBm was not run, since it would start from these
  levels.
- ss_cold, 24 dB, +16 dBm: the same stall, at RFIN +306.9 mV, RFOUT +161.2 mV,
  SRI +287.9 mV and SRO +161.2 mV, with 1.7 to 2.0 uA around the loop and a predicted
  movement of +0.46, -0.54, +0.49 and -0.55 mV.
- ff_hot_low, 24 dB, +16 dBm: the same stall, larger, at RFIN +784.7 mV, RFOUT +388.9 mV,
  SRI +654.3 mV and SRO +389.2 mV, with 3.1 uA around the loop and a predicted movement of
  +0.52, -1.04, +0.55 and -1.07 mV.
- ss_cold, 0 dB, +16 dBm: the ports held at RFIN +226.6 mV and RFOUT +174.0 mV within
  0.3 mV and SRO at +98.8 mV, while SRI hunted between -532 and -545 mV over the last six
  runs. SRI's current is read from the 20 ns slope of a node behind 153 kOhm, and one
  scalar secant stiffness for all four nodes suits it poorly; the last run predicted
  0.51 mV of movement at SRI.

These levels have no settled gain, and they stand in ``signoff/pending`` as
``settled_compression``. Two changes to the method would likely settle them: acceptance on
the residual with the loop's current taken out of Z I, or one stiffness a node. Neither was
made.

``make compress-settled-check`` tests the procedure against literal runs of the same
circuit at +16 dBm (``compress_settled_check`` at sf_cold, extracted array, one process
per setting). Each setting first settles as above, then runs 2 us from the accepted run's
starting levels, ten times the 200 ns of a run and about 5 % of the time constants. At
0 dB a third run starts from the levels with no signal and lasts 1 us. The post compares
the levels over the last 40 periods with those over 160 to 200 ns, and with the drift that
this first window reads, carried over the time between them.

==============================  =========================  ===========================
Literal run at +16 dBm          Change of the levels       Drift of the first window
==============================  =========================  ===========================
0 dB, 1 us from no signal       SRI -0.345 mV, ports       SRI -0.349 mV, ports
                                +0.060 mV                  +0.059 mV
0 dB, 2 us from settled         SRI -0.004 mV, ports       SRI -0.004 mV, ports
                                +0.003 mV                  -0.003 mV
24 dB, 2 us from settled        RFIN +0.170, RFOUT         ports +0.006 mV
                                -0.161 mV, ports +0.005
==============================  =========================  ===========================

"Ports" is the mean of RFIN and RFOUT. The current around the board loop charges the
two coupling capacitors in opposite directions and decays within the run, so their
difference is not carried over. From the levels with no signal, SRI falls within 1.5 % of
what the first window predicts and the ports rise within 2.5 %, so the drift that one
200 ns run reads is the drift of the circuit. From the settled levels the 0 dB levels move
by 4 uV in 2 us. At 24 dB RFIN and RFOUT draw apart by 0.33 mV as the loop left by the
start of the tone dies away, against the 0.34 mV that the accepted run predicted between
them, and they end 0.18 mV from the bench's settled levels. The rest of that prediction,
0.15 mV common to both ports, belongs to the 40 us time constant and would take far
longer to show. The gain after 2 us lies within
0.0001 dB of the settled bench's at both settings. The check took 1460 CPU-seconds
(826 s for 0 dB, 625 s for 24 dB, run side by side).

A copy of the core with the coupling and return capacitors cut to a hundredth (10 pF and
2.3 pF) would settle literally within 2.5 us, and it was tried first (a trial deck at
sf_cold on the extracted array, not kept, with a 1 mV limit). It does not test
this circuit, because the on-chip capacitance of each port does not shrink with it. The
literal run at 0 dB settled with 0.65 us, against 0.41 us for 20.4 kOhm and two 10 pF
capacitors, which puts about 6 pF of junctions and gates on each port. As the tone
started, the levels jumped by 2.7 mV while that charge moved onto the 10 pF capacitors,
and the procedure stalled with 2.7 mV of predicted movement, while the literal run ended
about 0.9 mV from the levels it predicted. At 24 dB the levels moved by 250 mV, against
20 mV with the real capacitors, probably because 2.3 pF (70 Ohm at 1 GHz) no longer holds
the shunt arms at AC ground. With the real capacitors the on-chip capacitance is under 1 %
of each node's, so the check above uses them.

Planted faults
--------------

``signoff/ruflex.toml`` plants three faults, and ``signoff/ruflex_branches.toml`` the
missing shunt unit of the array. ``signoff run signoff/ruflex.toml --only spec,faults -j 2`` caught
the first two (working tree, extracted array, the other blocks schematic), and ``make signoff``
of commit d3f3b8b caught all three.

``tests/faults/single_edge_step.patch`` lets the decoder finish a change on the edge that
takes STEP, so the new series path comes on while the old shunts go off. The logic
testbench already compares the outputs after the first edge of every change, and it
reported 1286 mismatches, so ``logic_bench`` catches the fault and the testbench needed no
change. The fault cannot reach the transistor benches, because Yosys then merges the SH and
SER outputs of each branch into one net, which ``synth/spice_netlist.py`` refuses.

``tests/faults/bypass_shunt_gate_driver.patch`` hangs the gate resistor of the bypass shunt
S2 on DBYP, the driver of S1 and S3, in place of DBYPB. S2 then conducts in the 0 dB
setting and loads MID through its return capacitor. ``insertion_loss`` catches it on the
cheapest bench, ``sparam``, at every corner:

======  =======  ========  =======  =======
Limit   tt       sf_cold   ss_hot   ff_hot
======  =======  ========  =======  =======
2.5 dB  5.14 dB  6.33 dB   4.13 dB  5.07 dB
======  =======  ========  =======  =======

In a ``sparam`` run at tt on a patched copy, S11 of the 0 dB setting also rose to -8.7 dB
and every step error to more than 3 dB, since the steps are measured from the 0 dB setting.

``tests/faults/seg12_gate_on_base_driver.patch`` feeds the gate resistor of the 12 dB
weight-4 trim segment from the series base driver DSER12, so that segment is on at every
code of the 12 dB setting. The model is fitted on the array's own gate pins and does not
see it, while the transistors read the model's worst code 0 as code 4. In ``make signoff``
of commit d3f3b8b, ``model_error_worst`` read 4.25 dB at tt and 3.26 dB at ss_hot against
3 dB (2.05 and 2.14 dB at sf_cold and ff_hot), so the row catches it. The fault reruns the
model bench at the four corners, 9.0 CPU-minutes.

The faults check compares each fault with a clean run of every spec row. With ``--only
faults`` alone, signoff makes that clean run itself on one core per fault, so the run above
names ``spec`` as well and the check reuses its results. It took 124 CPU-minutes
(7438 s of user time, 3747 s of wall time), of which the two faults took 43 s of wall time.

Level shifter and VB from VDDH
------------------------------

Shifter rating
   The plain cross-coupled latch carried VDDH across the oxide of its own devices: 3.6 V
   gate-to-source at VDDH 3.6 V (``make hv-stress``, ff_hot, schematic), over the 3.3 V
   of the kit's process specification and the 3.0 V at which the hv model cards warn.
   ``ruflex_shifter`` is now a cascoded latch. The PMOS pair on VDDH drives PMOS cascodes
   whose gates sit at VCP = 0.25 VDDH, NMOS cascodes at VCN = 0.55 VDDH sit above the hv
   input pair, and the middle nodes are OUT and OUTB, which swing 0 to VDDH, so an on
   switch still gets VDDH on its gate. Every hv device of the shifter sees more than
   1.65 V somewhere, so all have the rated lengths (0.5 um PMOS, 0.6 um NMOS). VCN and
   VCP come from one rhigh divider of 6.6 MOhm on VDDH in ``ruflex_vref``, never from
   VDD, so they stand whenever VDDH does. With the first sizes the shifter bench read at
   most 2.70 V gate-to-source or gate-to-drain at sf_cold and ff_hot and 2.25 V at
   ss_hot, and every crossing of ``make crossings`` flipped.

Clamps on the latch nodes
   With the PMOS cascode off, the low latch node of the shifter is held only by leakage.
   In the operating point at -40 C the benches' 1 TOhm node shunt (``rshunt``) outweighs
   that leakage and pulls the node toward VSS, which put 3.14 V across the other latch
   PMOS at sf_cold. A 0.3/10 um NMOS from VDDH with its gate on VCN holds each latch node
   above VCN less a threshold. Stronger clamps, or diodes from VCN, broke the operating
   point at ff_hot. Each shifter is 12 devices, two of them the thin-oxide input inverter.

Slow flip at start-up
   The three shifters that reset turns on (the 24 dB shunt, series base and weight-4
   segment) flip as VDD rises, at 0.7 to 0.9 V. With a 20 um input device every start-up
   run at sf_cold stopped there with "timestep too small", whether VDDH rose in 1 us or in
   100 us, with KLU or Sparse, with gmin up to 1e-11 or with trapezoidal integration. A
   deck of the core alone, its inputs rising with VDD, stopped at the same time. The
   weak-side input device is now 80 um with a 40 um cascode, which flips the core alone at
   every corner. The whole circuit with the decoder still stopped at tt, sf_cold and
   ss_hot with gmin at 100 pS alone, and at sf_cold with trtol 1 alone, so the start-up
   deck holds the truncation error to trtol 1 at second order with gmin at 100 pS, which
   carries it through at all four corners.

VB from VDDH
   VB is 0.30 VDDH. An rhigh divider of about 1 uA sets the level through a
   diode-connected hv NMOS, and a follower of five times its width, with a 5 uA rhigh
   sink, drives the VB node, so VB tracks the divider over the corners (0.295 VDDH at
   ss_hot to 0.315 VDDH at ff_hot, from operating points of the sparam deck). The first
   follower ran at 0.5 uA. Near its level it then sources only subthreshold current, and
   with the 2.5 nF of board and return capacitors behind the feeds VB stood at 0.77 V when
   VDDH reached 3.6 V and was still 80 mV short of its level 140 us later (``startup`` at
   sf_cold). At 5 uA it stands at 0.97 V at the end of the ramp and 13 mV short 150 us
   later, with the RF nodes within 8 mV of it when the tone starts. The quiescent current
   rose to 7.41 uA at tt (``quiescent``), against 0.78 uA with the plain shifters and VB
   from VDD.

Gate voltages
   Three rows of the project's configuration hold the largest gate-to-source or
   gate-to-drain voltage of any hv device, shifters and switches: at 3.0 V with +6 dBm
   at 1 GHz in every setting, from the compress bench's +6 dBm step at every corner
   (``hv_gate_1g``), at 3.0 V with +6 dBm at 50 MHz, where the gates follow their channels
   least, at the two VDDH 3.6 V corners (``hv_gate_50m``), and at 3.3 V over power-up
   (``hv_gate_startup``). ``ruflex.stress --gate`` reads them from every hv device's
   terminals, and prints the time spent above 3.0 V beside them. The first 50 MHz run at
   ff_hot read 2.80 V, on the PMOS cascode of the bypass shifter (VDDH - VCP) in the 0 dB
   setting.

Power-up
   The first start-up run ramped VDDH in 1 us. VB follows VDDH, but the RF nodes reach it
   through the bias feeds and the 1 nF board capacitors with a 20 us time constant, and
   the shunt of the bypass, whose shifter powered up on, then read 3.59 V from gate to
   channel at 1.3 us, with 40 us above 3.0 V (sf_cold, first follower). VDDH must
   therefore rise in 100 us or longer, which the datasheet states, and the start-up bench
   ramps it in 100 us. The RF nodes then lag VB by about 0.2 V as VDDH rises. Over the
   ramp the largest hv gate voltage read 2.66, 2.90, 2.58 and 3.25 V at tt, sf_cold,
   ss_hot and ff_hot. At ff_hot it is the VCP decoupling capacitor for 2.4 us, when the
   reset setting's shifters flip together and pull VCP down from 0.94 to 0.53 V; more
   decoupling on VCP would take that out.

VDDH alone
   ``make vddh-alone`` holds VDD and every logic input at 0 V while VDDH rises in 100 us
   and stays. Both input devices of every shifter are then off and the latches hold
   what they powered up in. On f4860ec, with the 0.3u/30u latch clamps and the 16 pF on
   VCP, the bypass shifter's OUT came up at 0.31 VDDH (sf_cold) and 0.24 VDDH (ff_hot),
   about VB, so the bypass stayed off, and the 24 dB series shifter's OUT at 0.30 VDDH at
   sf_cold but at VDDH at ff_hot. The largest hv gate voltage read 2.79 V (sf_cold) and
   2.75 V (ff_hot), never above 3.0 V, the same as with the 10u clamps.

CPU with the cascoded shifters
   The 21 shifters grew from 6 to 12 devices each, and they sit in every bench. One twotone
   corner at tt went from 303 to 462 CPU-seconds (first sizes), and the function bench at
   sf_cold took 879 CPU-seconds, so the signoff run would have gone far past its
   180 CPU-minutes. The RF benches now drive each shifter input through 1 kOhm from its
   static level, in place of a kit inverter each, and the rest was found where the cost
   is:

   - The function and start-up benches carry their tone at 200 MHz, a third of the 600 MHz
     of the step rows, with the same 16 points a period, so each run holds a third of the
     time points. The step accuracy at 600 MHz stays with ``sparam``, while
     ``function_corners`` and ``startup`` now read the clocked circuit's step error at
     200 MHz, which the locked rows' descriptions still give as 600 MHz. The function bench
     reads each setting from two windows of four periods (40 ns), as long as before.
   - The compress bench holds -4, 0, +4, +6, +8, +12 and +16 dBm in place of every 2 dB.
     No setting has compressed by 1 dB up to +16 dBm at any corner in any run so far.
   - The start-up bench stops once at 240 us to write its power-up record and then goes
     on, so the power-up is simulated once.

   The function bench uses Sparse: with the cascoded shifters KLU found no operating point
   at sf_cold (gmin and source stepping and the transient operating point all failed),
   while Sparse found it and ran the corner in 419 CPU-seconds. The start-up bench keeps
   trtol 1 at second order (see "Slow flip at start-up"), which costs time in its tone
   (790 CPU-seconds for tt and sf_cold together).

   With the clamps at 0.3u/30u and every operating point found by Newton (next note), the
   clean-clone ``.ci/run`` of 6627efe took 132 CPU-minutes for ``signoff/ruflex.toml``
   (7822 s user and 92 s system under ``/usr/bin/time``, 8 jobs on 8 cores) and
   141 CPU-minutes for the whole job, against the 180 CPU-minutes of the signoff run's
   budget. The clean-clone run of 81d6a38, whose circuits and CI benches are those of
   6627efe, gave the same figures and took 149 CPU-minutes for ``signoff/ruflex.toml``
   (8845 s user, 98 s system) and 160 for the whole job. The simulated circuits and decks
   are the same, so the 17 CPU-minutes between the two runs come from the machine, not from
   the design; each run had one settled-compression process (one ngspice thread) beside it
   on the same 8 cores. Later clean-clone runs with nothing else running took 145
   (f772624) and 156 CPU-minutes (88b5a04), with the same figures again, so the same work
   varies by up to 18 % from run to run on this machine. The README lists the minutes of
   each bench in the run of 88b5a04.

Operating point of the RF benches
   The first full run with the cascoded shifters (``make signoff`` of 5a33d03) lost the
   twotone and compress benches at ss_hot and seven of the eight mismatch samples, because
   the Newton operating point did not converge and the transient that ngspice runs in its
   place lasted only 10 us. A 300 us fallback (``init`` in ``signoff/ruflex.toml``), gmin at
   100 pS and a 1 GOhm node shunt in the mismatch deck kept every row measured (clean-clone
   runs of f5ff8db and 9eab1e2), but at ss_hot the 0 dB point of the twotone and compress
   benches still came from the fallback, which runs with the tones on its own time axis.

   We then looked for the element that breaks Newton. The deck was an op-only copy of the
   twotone circuit (extracted array and bypass, the twotone options, KLU, rshunt 1 TOhm,
   gmin 100 pS, itl1 2000), run at the four corners in all five settings, with one element
   changed at a time:

   ========================================  ==================================================
   Change                                    Operating point
   ========================================  ==================================================
   none (latch clamps 0.3u/10u)              ss_hot 0 dB fails after gmin and source stepping,
                                             the other ss_hot settings need gmin stepping
   tolerances and solver                     ss_hot 0 dB still fails with reltol 1e-4, vntol
                                             1e-6, gmin 1 pS to 10 nS, itl1 30000 or Sparse
   VCN/VCP divider of plain resistors        ss_hot 0 dB fails (all three at the corner's
                                             values)
   one divider resistor plain                converges (any one of the three)
   divider decoupling removed                ss_hot 0 dB fails
   divider rhigh bodies on a terminal        ss_hot 0 dB fails
   bias network rhigh all plain              ss_hot 0 dB fails
   bypass as schematic                       ss_hot 0 dB fails
   shifters as ideal drivers                 converges in 0.02 s (diagnostic only)
   VCN from an ideal source                  converges, and through 300 kOhm or 1 MOhm too,
                                             but fails through 10 kOhm or 100 kOhm
   latch clamps removed                      all 20 converge (tt by gmin stepping), but the
                                             low latch node falls to 0.16 V at tt
   only MCL1 removed                         ss_hot 0 dB converges
   clamps 0.3u/2u, 4u or 6u                  fail at ss_hot or ff_hot
   clamps 0.3u/20u, 30u or 50u               all 20 converge, tt by dynamic gmin stepping
   VCN and VCP from NMOS followers           fail at ss_hot with 10u clamps and at sf_cold
                                             with 30u clamps (0.6 uA for both)
   ========================================  ==================================================

   The clamps are the cause. Each is a 0.3u NMOS follower from VDDH with its gate on VCN,
   which holds a latch node above VCN - Vtn against the benches' node shunt and is off
   otherwise. At 10u and stronger the 42 of them keep Newton from converging at ss_hot. The
   divider was not the cause in these decks: replacing all three rhigh resistors with plain
   ones failed too, while single swaps converged, so the earlier finding that plain
   resistors cure it holds only for that one change. Without clamps every point converges,
   but then the 1 TOhm shunt pulls the low latch node to 0.16 V at tt and 0.21 V at sf_cold,
   which would put 3.4 V across the other latch PMOS, so the clamps stay, at 0.3u/30u. They
   hold the low latch node at 1.18 V at sf_cold (1.21 V with 10u), and every corner and
   setting converges by Newton, at tt after dynamic gmin stepping. With the
   mismatch deck's 1 GOhm shunt all 20 points converge too. The transient-fallback init has
   left ``signoff/ruflex.toml``. itl1 stays at 2000, because at 300 the ss_hot points failed.
   Weak-inversion followers for VCN and VCP were built as a second fix and dropped, since
   they broke Newton again (last row).

Cascode bias under reset
   VCN and VCP come from one rhigh divider (0.5 uA at tt) with a MOS capacitor to either rail
   on each tap. When VDD arrives and reset flips the shifters together, their PMOS cascodes
   pull VCP down through their gate capacitance. With 1.0 and 3.0 pF on VCP it fell from 0.90
   to 0.35 V at ff_hot, and the startup bench read 3.25 V on the VCP capacitor and the PMOS
   cascodes, above 3.0 V for 2.4 us. A step change pulled it to 0.78 V (2.82 V, function
   bench at ff_hot). VCP now carries 4 and 12 pF, in the divider's ratio as before, so it
   still tracks the VDDH ramp. The startup bench at ff_hot reads 2.86 V with no time above
   3.0 V, and the function bench 2.74 V over its five changes. The capacitors draw no DC
   current, so VCN and VCP still take the divider's 0.5 uA at tt. Followers in weak
   inversion would hold VCP harder, but they broke Newton (Operating point of the RF
   benches), so we kept the divider and sized the decoupling instead.

Bypass gate time constant
   RGS1 and RGS3 were sized when the bypass was 900 um and gave the drawn 500 um switches
   15.0 ns at ff_hot. An AC run of the gate node (extracted bypass, switch on, channel at
   VB) reads 1.20 pF of gate at ff_hot and 1.15 pF at sf_cold, wiring included. At 9 um
   (17.6 kOhm at ff_hot, 29.5 kOhm at tt) the gate settles with 21.2 ns at ff_hot, 23.0 ns
   with the shifter's output, and 49 ns at sf_cold. RGS2 gives S2 20.6 ns and is unchanged.
   The 0 dB loss and S11 moved by under 0.01 dB (sparam at every corner) and the 50 MHz
   gate stress stayed at 2.77 V (hvgate at ff_hot).

Edge spacing of a step change
   A core deck at sf_cold that follows the decoder's sequence with every trim code at 7
   times each gate from its shifter's output crossing VDDH/2 to within 10 % of its level.
   The bypass gates settle in 89 ns (on) and 60 ns (off) with the 9 um resistors, and the
   slowest gate is the 24 dB series base, 122 ns with a time constant of 58 ns, against the
   92 ns that the README gave. Four time constants make 232 ns, over the 210 ns spacing
   that the benches and the README used, so the edges of a change now lie 240 ns apart in
   the function, startup, quiescent and decoder benches and in the README. At sf_cold the
   function bench reads 0.58 dB of step error and all five settings at 240 ns.

Stress probes
   The gate-voltage reader (``ruflex.stress --gate``) probes every sg13_hv device: the 21
   level shifters, the bias cell, the switches and the MOS capacitors. Devices that share
   all their nets are one entry. The function bench writes the hv nodes over its five step
   changes from its own run, and ``hv_gate_step`` holds that figure at 3.0 V at every
   corner. In every bench the worst device during a step change or at power-up is the VCP
   capacitor together with the PMOS cascodes of the shifters whose output sits at VDDH,
   because they all see VDDH - VCP.

Loss of the 0 dB setting, bypass width and VB
---------------------------------------------

The 0 dB setting passes the signal through the T bypass (S1 and S3, 900 um each, S2 of
50 um, all sg13_hv_nmos with l = 0.45 um) with the four Pi branches off across it. It has
the least margin of the five settings: 2.40 dB of insertion loss at 1.2 GHz at ss_hot
against a limit of 2.5 dB, and an S11 of -12.37 dB at sf_cold against -12 dB. We aim for
2.2 dB and -13 dB at every corner. The runs below split the loss into its parts and then
sweep the two levers we have, the bypass width and the bias VB.

Every figure in this section comes from the netlists before the cascoded level shifter and
the VDDH bias cell, with the branch array from its extracted layout (Magic, capacitance
only, fingers merged) and the bypass from a schematic. The bypass is a copy
in ``benches/bypass_core.spice`` with its width as a parameter and 10 um fingers, so the
kit's wrapper computes its junction areas from w and ng as it does for ``ruflex_bypass``.
The bias network, return capacitors and level shifters are the product cells. At 900 um
and VB = VDD the copy reads exactly what the ``sparam`` bench reads (2.400 dB and
-13.27 dB at ss_hot, 1.570 dB and -12.37 dB at sf_cold, and the same step errors).

Where the loss goes
~~~~~~~~~~~~~~~~~~~

``make breakdown`` runs the 0 dB setting with one element removed at a time (``breakdown``
at ss_hot, sf_cold and tt). Each element hangs on a series inductor that is 1 fH when the
element is kept and 1 H when it is removed, so the operating point is the same in every
case and the element is gone at RF (300 MOhm at 50 MHz). The board parts are shorted by
1 F in series with 1 uOhm, and the bypass junctions are removed by giving S1, S2 and S3
junction areas of 1e-20 m2 and no perimeter. Removing the bias feeds also removes the
small gate-to-arm MIM capacitors of three series gates, because they sit in the bias cell
and meet RFIN and RFOUT at the feed pins (a few fF).

The share is the whole loss less the loss without the element.

============================  ==============  =====  =======  ===============  =====  =======  ==========  =====
Removed                       ss_hot 1.2 GHz  share  600 MHz  sf_cold 1.2 GHz  share  600 MHz  tt 1.2 GHz  share
============================  ==============  =====  =======  ===============  =====  =======  ==========  =====
nothing (as built)            2.40                   1.60     1.57                    0.84     1.72
off branch array              1.94            +0.46  1.43     1.15             +0.42  0.68     1.31        +0.41
gate resistors (all 27)       2.37            +0.03  1.57     1.55             +0.02  0.81     1.69        +0.03
bias feeds                    2.37            +0.03  1.57     1.55             +0.02  0.82     1.70        +0.03
return capacitors             2.43            -0.03  1.61     1.59             -0.02  0.85     1.75        -0.02
board parts                   2.51            -0.11  1.61     1.67             -0.10  0.85     1.82        -0.10
bypass junctions              1.92            +0.48  1.36     1.15             +0.42  0.63     1.31        +0.42
bypass wire loads             2.38            +0.02  1.59     1.55             +0.02  0.83     1.71        +0.02
all but the bypass junctions  1.89            +0.51  1.36     1.11             +0.46  0.62     1.25        +0.47
all of the above              1.43            +0.97  1.14     0.71             +0.86  0.43     0.86        +0.87
============================  ==============  =====  =======  ===============  =====  =======  ==========  =====

The same runs give S11 at 1.2 GHz, which is the worst in-band value except with the
array removed (worst -18.4, -22.7 and -22.0 dB at ss_hot, sf_cold and tt) and in the
last two rows at ss_hot (-19.4 dB). They also give the port-side load at sf_cold, read
with both pins driven together by one ideal source (no board parts), so the bypass
carries no current and what the pins draw is the shunt load alone. C is its imaginary
part over omega and G its real part.

============================  ==========  ===========  ======  =========  =========  =========
Removed                       S11 ss_hot  S11 sf_cold  S11 tt  C 100 MHz  C 1.2 GHz  G 1.2 GHz
============================  ==========  ===========  ======  =========  =========  =========
nothing (as built)            -13.3       -12.4        -12.7   2.36 pF    1.84 pF    4.6 mS
off branch array              -26.9       -23.4        -25.4   1.11 pF    0.64 pF    3.8 mS
gate resistors (all 27)       -13.3       -12.4        -12.8   2.34 pF    1.83 pF    4.5 mS
bias feeds                    -13.3       -12.5        -12.8   2.34 pF    1.83 pF    4.6 mS
return capacitors             -13.5       -12.6        -13.0   2.33 pF    1.80 pF    4.8 mS
board parts                   -11.4       -10.6        -10.9   2.36 pF    1.84 pF    4.6 mS
bypass junctions              -14.0       -13.5        -13.8   1.87 pF    1.64 pF    2.9 mS
bypass wire loads             -13.6       -12.6        -13.0   2.31 pF    1.79 pF    4.6 mS
all but the bypass junctions  -20.9       -19.5        -20.3   1.02 pF    0.56 pF    3.7 mS
all of the above              -21.3       -24.0        -24.4   0.54 pF    0.35 pF    1.9 mS
============================  ==========  ===========  ======  =========  =========  =========

Two elements carry nearly all the loss that the channel does not: the off branch array
(0.46 dB at ss_hot, a fifth of the total) and the bypass's own junctions (0.48 dB). The
gate resistors, the bias feeds and the wire loads cost 0.02 to 0.03 dB each. Two
elements lower it. The board's 0.5 nH ESL and the shunt capacitance form a low-pass
section that matches better than the capacitance alone, and without the board parts S11
is about 1.8 dB worse. Without the return capacitors SRI and SRO float at RF, and the
port load gains conductance (4.6 to 4.8 mS at sf_cold). The channel itself, with everything else
removed, loses 1.43 dB at ss_hot and 0.71 dB at sf_cold.

Note that the junction capacitance is lossy. Removing the bypass junctions at sf_cold
takes 0.48 pF off the port load at 100 MHz but only 0.20 pF at 1.2 GHz, and 1.8 mS of
conductance with it. The kit's hv NMOS card sets the PSP substrate network in the plain
(rfmode 0) model too, with rbulko = rwello = 0.002 ng/w and rjunso = rjundo = 5000 l/w
(``sg13g2_moshv_parm.lib``). With 10 um fingers rbulko and rwello are 200 Ohm each
whatever the total width, so a wider switch puts more junction capacitance behind the
same resistance, and a wider bypass gains less than its on-resistance suggests. Whether
that network fits the drawn bypass (its substrate ties and guard ring) must be checked
once the bypass is drawn.

Width and VB
~~~~~~~~~~~~

``make bypass-vb`` runs every setting at every corner for bypass widths of 600 to
1300 um, with S2 fixed at 50 um (``bypassvb``, one run per width). The same deck ran 450,
500, 550 and 650 um with ``BYPASS_WIDTHS`` and ``BYPASS_OUT`` set on the command line. In
each run VB takes seven fixed values from 0.75 to 1.35 V, then k VDDH for k of 0.25, 0.30
and 0.35, then VDD as built. VB comes from a source of its own into the bias cell's VDD
pin, so the level shifters and the static drive stay on the corner's VDD. The shifter
outputs sit at 0 or VDDH either way, so this should read as moving VDD would, without
asking the shifters to switch from 0.75 V. Every operating point passes the bias check,
and the 0 dB runs check that the S1 gate sits at VDDH. At ff_hot every operating point needs dynamic gmin stepping, so a run there takes
about six minutes against one elsewhere.

The two figures that bind are the loss at ss_hot and S11 at sf_cold.

Insertion loss at 1.2 GHz, 0 dB setting, ss_hot (dB):

=======  ======  ======  ======  ======  ======  ======  ======
Width    0.75 V  0.85 V  0.95 V  1.05 V  1.15 V  1.25 V  1.35 V
=======  ======  ======  ======  ======  ======  ======  ======
450 um   2.13    2.19    2.26    2.36    2.49    2.66    2.90
500 um   2.09    2.14    2.21    2.29    2.41    2.57    2.78
550 um   2.07    2.11    2.17    2.25    2.35    2.50    2.69
600 um   2.05    2.09    2.14    2.22    2.31    2.44    2.63
650 um   2.05    2.08    2.13    2.19    2.28    2.41    2.58
750 um   2.05    2.08    2.12    2.17    2.25    2.35    2.50
900 um   2.06    2.09    2.12    2.16    2.23    2.32    2.44
1050 um  2.08    2.10    2.13    2.17    2.22    2.30    2.41
1200 um  2.10    2.12    2.14    2.17    2.22    2.29    2.39
1300 um  2.11    2.12    2.15    2.18    2.22    2.29    2.38
=======  ======  ======  ======  ======  ======  ======  ======

Worst S11 over the band, 0 dB setting, sf_cold (dB):

=======  ======  ======  ======  ======  ======  ======  ======
Width    0.75 V  0.85 V  0.95 V  1.05 V  1.15 V  1.25 V  1.35 V
=======  ======  ======  ======  ======  ======  ======  ======
450 um   -13.04  -13.13  -13.21  -13.30  -13.38  -13.46  -13.54
500 um   -12.88  -12.97  -13.05  -13.13  -13.22  -13.30  -13.39
550 um   -12.74  -12.82  -12.90  -12.98  -13.07  -13.15  -13.24
600 um   -12.61  -12.69  -12.77  -12.85  -12.94  -13.02  -13.11
650 um   -12.50  -12.58  -12.66  -12.74  -12.82  -12.90  -12.99
750 um   -12.33  -12.40  -12.48  -12.55  -12.63  -12.71  -12.79
900 um   -12.16  -12.22  -12.29  -12.35  -12.42  -12.50  -12.58
1050 um  -12.05  -12.10  -12.16  -12.22  -12.29  -12.35  -12.43
1200 um  -11.98  -12.03  -12.08  -12.14  -12.20  -12.26  -12.32
1300 um  -11.94  -11.99  -12.04  -12.10  -12.15  -12.21  -12.27
=======  ======  ======  ======  ======  ======  ======  ======

At ss_hot a lower VB is worth far more than width. Each 0.1 V adds 0.1 V of gate drive,
and from 1.35 to 0.75 V the 900 um bypass goes from 2.44 to 2.06 dB. Under about 0.95 V
the width matters little from 600 um up (2.12 to 2.15 dB at 0.95 V), because the junction and array losses, which grow
with width and with lower reverse bias, take over from the channel. At sf_cold S11 is set
mostly by the off array, and the bypass moves it by its junctions. At 1.05 V it reads
-13.30 dB at 450 um, -12.85 dB at 600 um and -12.35 dB at 900 um, and a higher VB helps
everywhere by shrinking the junction capacitance. At sf_cold
the loss also falls as the bypass gets narrower (1.37 dB at 450 um against 1.57 dB at
900 um, at 1.05 V), since the cold channel is strong and the junctions dominate.

The two corners therefore pull VB in opposite directions, and this is what a VB that is
a fraction of VDDH resolves: VDDH is 3.6 V at sf_cold and ff_hot and 3.0 V at ss_hot, so
one k gives the lower VB exactly where the drive is short. The table gives the three k
values at every corner (IL at 1.2 GHz and worst S11 of the 0 dB setting, and the worst
step error at 600 MHz over the four lossy settings). Widths over 900 um only lose S11
at sf_cold and are left out.

======  ====  ==========  ===========  ============  =========  ==========  ===========  =====  ======  =======  =========  ==========  ===========
Width   k     sf_cold IL  sf_cold S11  sf_cold step  ss_hot IL  ss_hot S11  ss_hot step  tt IL  tt S11  tt step  ff_hot IL  ff_hot S11  ff_hot step
======  ====  ==========  ===========  ============  =========  ==========  ===========  =====  ======  =======  =========  ==========  ===========
450 um  0.25  1.37        -13.17       0.62          2.13       -13.08      0.45         1.57   -13.28  0.28     1.73       -13.48      0.22
450 um  0.30  1.38        -13.32       0.56          2.22       -13.13      0.56         1.60   -13.42  0.19     1.76       -13.61      0.30
450 um  0.35  1.41        -13.47       0.49          2.36       -13.09      0.72         1.66   -13.54  0.15     1.82       -13.71      0.40
500 um  0.25  1.38        -13.01       0.64          2.09       -13.05      0.36         1.57   -13.14  0.32     1.71       -13.36      0.16
500 um  0.30  1.38        -13.16       0.60          2.17       -13.13      0.47         1.59   -13.29  0.24     1.73       -13.51      0.24
500 um  0.35  1.41        -13.31       0.53          2.29       -13.16      0.61         1.64   -13.43  0.14     1.78       -13.63      0.33
550 um  0.25  1.40        -12.86       0.66          2.07       -12.98      0.30         1.57   -13.01  0.35     1.70       -13.24      0.12
550 um  0.30  1.40        -13.01       0.62          2.14       -13.10      0.40         1.59   -13.16  0.28     1.72       -13.39      0.19
550 um  0.35  1.42        -13.16       0.56          2.25       -13.17      0.53         1.63   -13.31  0.19     1.76       -13.53      0.27
600 um  0.25  1.42        -12.73       0.68          2.05       -12.91      0.25         1.59   -12.89  0.38     1.71       -13.13      0.11
600 um  0.30  1.42        -12.88       0.64          2.12       -13.05      0.34         1.60   -13.04  0.31     1.72       -13.29      0.15
600 um  0.35  1.43        -13.03       0.58          2.22       -13.16      0.46         1.63   -13.20  0.22     1.75       -13.44      0.22
650 um  0.25  1.45        -12.62       0.68          2.05       -12.84      0.21         1.60   -12.78  0.39     1.71       -13.02      0.13
650 um  0.30  1.44        -12.76       0.65          2.10       -12.99      0.29         1.61   -12.93  0.33     1.72       -13.18      0.12
650 um  0.35  1.45        -12.91       0.60          2.19       -13.13      0.40         1.64   -13.09  0.25     1.75       -13.34      0.19
750 um  0.25  1.50        -12.44       0.68          2.05       -12.70      0.16         1.64   -12.60  0.40     1.74       -12.84      0.16
750 um  0.30  1.49        -12.57       0.65          2.09       -12.87      0.23         1.65   -12.75  0.35     1.74       -13.00      0.10
750 um  0.35  1.50        -12.72       0.61          2.17       -13.04      0.32         1.67   -12.91  0.28     1.76       -13.16      0.14
900 um  0.25  1.58        -12.25       0.66          2.06       -12.54      0.12         1.70   -12.41  0.40     1.78       -12.64      0.17
900 um  0.30  1.57        -12.37       0.63          2.10       -12.71      0.18         1.70   -12.55  0.35     1.78       -12.79      0.12
900 um  0.35  1.57        -12.50       0.60          2.16       -12.89      0.25         1.72   -12.70  0.29     1.79       -12.95      0.11
======  ====  ==========  ===========  ============  =========  ==========  ===========  =====  ======  =======  =========  ==========  ===========

The lossy settings are never the worst for S11. At every k point their worst over the
band is -15.0 dB or better, and at the fixed VB points the worst is -13.9 dB (1300 um,
1.35 V, ss_hot), against -14.15 dB as built. The step errors move with the bypass loss,
because the branches were sized for the bypass loss at tt. In the table they stay at
0.72 dB or less, and at k = 0.30 at 0.65 dB or less for every width swept.

Port-side capacitance at sf_cold, 0 dB setting, both pins driven together (no board
parts), at VB = 1.08 V (k = 0.30, which is VDD at this corner):

=======  ==========  ==========  ==========
Width    C, 100 MHz  C, 1.2 GHz  G, 1.2 GHz
=======  ==========  ==========  ==========
450 um   1.87 pF     1.72 pF     2.44 mS
500 um   1.92 pF     1.74 pF     2.70 mS
550 um   1.98 pF     1.77 pF     2.96 mS
600 um   2.03 pF     1.79 pF     3.22 mS
650 um   2.09 pF     1.80 pF     3.48 mS
750 um   2.19 pF     1.83 pF     3.97 mS
900 um   2.36 pF     1.84 pF     4.65 mS
1050 um  2.52 pF     1.85 pF     5.23 mS
1200 um  2.68 pF     1.84 pF     5.72 mS
1300 um  2.79 pF     1.84 pF     6.01 mS
=======  ==========  ==========  ==========

The capacitance at 100 MHz grows by about 0.11 pF per 100 um of bypass width. Taken
back to no bypass about 1.4 pF would remain, most of it the off array (removing the array
takes 1.25 pF off at 900 um). At 1.2 GHz the apparent capacitance hardly moves from
600 um up, because the added junctions sit behind the substrate network and show up as
conductance instead, which is loss.

IIP3 and compression against VB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make iip3-vb`` runs the ``twotone`` bench at ss_hot with VDD, and so VB, at 0.90,
1.00, 1.10 and 1.32 V, with the 900 um bypass as built. CPU is the user time of each
``signoff sim`` call under ``/usr/bin/time``, with the runs made one after another.

=====  ======  ======  ======  ======  ======  ============  =======
VB     0 dB    6 dB    12 dB   18 dB   24 dB   24 dB 1.2GHz  CPU
=====  ======  ======  ======  ======  ======  ============  =======
0.90   +37.2   +37.6   +36.4   +33.3   +31.6   +31.3         275 s
1.00   +37.1   +37.4   +35.4   +31.9   +30.3   +30.0         231 s
1.10   +36.7   +36.7   +34.1   +30.4   +28.7   +28.5         239 s
1.32   +34.4   +33.3   +29.5   +25.9   +24.5   +24.3         282 s
=====  ======  ======  ======  ======  ======  ============  =======

IIP3 is in dBm at 1.00 and 1.02 GHz. The 1.32 V row is the signoff figure at ss_hot. At
0.90 V (k = 0.30 at VDDH 3.0 V) the 24 dB setting gains 7.1 dB and the 0 dB setting
2.8 dB.

``make compress-vb`` runs the ``compress`` bench at ff_hot with VDD at 0.95 and
1.08 V. No setting compresses by 1 dB up to +16 dBm, the top of the sweep, at either VB,
so input P1dB reads +16.0 dBm throughout. The gain change from the -4 dBm level shows the
off-state margin shrinking as VB falls:

=======  ===============  ===============  ===============  ===============
Setting  +6 dBm, 0.95 V   +16 dBm, 0.95 V  +6 dBm, 1.08 V   +16 dBm, 1.08 V
=======  ===============  ===============  ===============  ===============
0 dB     -0.005           -0.172           -0.004           -0.113
6 dB     -0.001           -0.092           -0.001           -0.060
12 dB    -0.001           -0.084           -0.001           -0.062
18 dB    -0.003           -0.086           -0.003           -0.087
24 dB    -0.005           +0.004           -0.006           -0.066
=======  ===============  ===============  ===============  ===============

The two runs took 288 and 247 CPU-seconds. Note that with VB = k VDDH the lowest VB at
ff_hot is 0.25 x 3.6 = 0.90 V, and with k = 0.30 it is 1.08 V, the value of today.

Choice
~~~~~~

The bypass is now 500 um for S1 and S3 (50 fingers of 10 um, S2 unchanged), with
VB = 0.30 VDDH. It is the pair in the sweep that met both targets at every corner with
the largest margin on S11 (schematic bypass):

=======  ======  =======  ==========  ==========  ==========
Corner   VB      IL       S11, 0 dB   S11, lossy  Step error
=======  ======  =======  ==========  ==========  ==========
sf_cold  1.08 V  1.38 dB  -13.16 dB   -16.51 dB   0.60 dB
ss_hot   0.90 V  2.17 dB  -13.13 dB   -15.69 dB   0.47 dB
tt       0.99 V  1.59 dB  -13.29 dB   -16.38 dB   0.24 dB
ff_hot   1.08 V  1.73 dB  -13.51 dB   -16.45 dB   0.24 dB
=======  ======  =======  ==========  ==========  ==========

The reasons, in order of weight:

* The loss target binds at ss_hot and the match target at sf_cold, and only a VB that
  follows VDDH can serve both: it is 0.90 V where the drive is short and 1.08 V where the
  junctions are largest. A VB that follows VDD puts 1.32 V at ss_hot, where the best width in
  the sweep reads 2.35 dB.
* At sf_cold and ff_hot k = 0.30 gives VB = 1.08 V, today's value, so the off-state margin
  at ff_hot and the highest gate-to-channel voltage (VDDH - VB = 2.52 V at 3.6 V) do not
  move.
* The narrower bypass has 44 % less width, and so less junction area, which is what
  lowers the port load. The width costs loss only at ss_hot, where the lower VB pays it back.
* At ss_hot the two-tone run with this pair (``make bypass-pick``) reads +34.0, +38.0,
  +36.9, +33.5 and +31.8 dBm for 0 to 24 dB and +31.7 dBm for 24 dB at 1.2 GHz, against
  +34.4, +33.3, +29.5, +25.9, +24.5 and +24.3 dBm as built. The 0 dB setting loses 0.4 dB
  to the narrower bypass and every other setting gains 4.6 to 7.5 dB (270 CPU-seconds).
* At ff_hot the compression run with this pair (``make bypass-pick``) finds no setting
  compressed by 1 dB up to +16 dBm. The gain at +6 dBm moves by 0.006 dB at most, and at
  +16 dBm the 0 dB setting gives up 0.19 dB against 0.11 dB with the 900 um bypass
  (292 CPU-seconds).

The margins were thin: 0.03 dB on the loss at ss_hot and 0.13 dB on S11 at ss_hot. Three
other pairs in the sweep meet both targets everywhere. 500 um with k = 0.25 and 550 um
with k = 0.30 keep only 0.01 dB on S11 at sf_cold. 450 um with k = 0.25 keeps 0.07 dB on
the loss and 0.08 dB on S11 at ss_hot, but it lowers VB at ff_hot to 0.90 V. The drawn bypass took those margins and more (next section).

Commands
~~~~~~~~

Each run below was made once, on the netlists before the cascoded shifter, one ngspice run per core and never more than
two at once. The make targets run the same lines with ``-j 2``. The 100 MHz capacitance
was added to ``bypassvb`` after the first sweep, so sf_cold was run again for it.

.. code-block:: sh

   # breakdown (make breakdown)
   signoff sim signoff/ruflex.toml breakdown --corner ss_hot,sf_cold,tt -j 1 --out build/sweeps/breakdown

   # width and VB (make bypass-vb, and with BYPASS_WIDTHS and BYPASS_OUT for the others)
   signoff sim signoff/ruflex.toml bypassvb --corner sf_cold,ss_hot,tt,ff_hot \
     --at bypass_um=600,750,900,1050,1200,1300 -j 1 --out build/sweeps/bypassvb
   signoff sim signoff/ruflex.toml bypassvb --corner sf_cold,ss_hot,tt,ff_hot \
     --at bypass_um=500,650 -j 1 --out build/sweeps/bypassvb_narrow
   signoff sim signoff/ruflex.toml bypassvb --corner sf_cold,ss_hot,tt,ff_hot \
     --at bypass_um=450,550 -j 1 --out build/sweeps/bypassvb_narrower
   signoff sim signoff/ruflex.toml bypassvb --corner sf_cold \
     --at bypass_um=500,600,650,750,900,1050,1200,1300 -j 1 --out build/sweeps/bypassvb_cport

   # IIP3 and compression against VB, one after another
   make iip3-vb-0.90 iip3-vb-1.00 iip3-vb-1.10 iip3-vb-1.32
   make compress-vb-0.95 compress-vb-1.08

   # the chosen pair (make bypass-pick)
   signoff sim signoff/ruflex.toml twotone_bypass --corner ss_hot --at bypass_um=500 \
     --at vb_fraction=0.30 --out build/sweeps/twotone_bypass
   signoff sim signoff/ruflex.toml compress_bypass --corner ff_hot --at bypass_um=500 \
     --at vb_fraction=0.30 --out build/sweeps/compress_bypass

   # tables from the run folders
   python3 -m ruflex.sweeptable breakdown build/sweeps/breakdown/spec/breakdown
   python3 -m ruflex.sweeptable grid FOLDER --corners ss_hot --figure il_db_att0
   python3 -m ruflex.sweeptable fractions FOLDER --corners sf_cold,ss_hot,tt,ff_hot
   python3 -m ruflex.sweeptable port build/sweeps/bypassvb_cport/spec/bypassvb
   python3 -m ruflex.sweeptable compression build/sweeps/compressvb_0.95/spec/compress/ff_hot_vdd_0.95
