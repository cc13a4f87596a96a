Bypass loss, bypass width and VB
================================

The 0 dB setting passes the signal through the T bypass (S1 and S3, 900 um each, S2 of
50 um, all sg13_hv_nmos with l = 0.45 um) with the four Pi branches off across it. It has
the least margin of the five settings: 2.40 dB of insertion loss at 1.2 GHz at ss_hot
against a limit of 2.5 dB, and an S11 of -12.37 dB at sf_cold against -12 dB. We aim for
2.2 dB and -13 dB at every corner. The runs below split the loss into its parts and then
sweep the two levers we have, the bypass width and the bias VB.

Every figure here simulates the branch array from its extracted layout (Magic,
capacitance only, fingers merged) and the bypass from a schematic. The bypass is a copy
in ``benches/bypass_core.spice`` with its width as a parameter and 10 um fingers, so the
kit's wrapper computes its junction areas from w and ng as it does for ``ruflex_bypass``.
The bias network, return capacitors and level shifters are the product cells. At 900 um
and VB = VDD the copy reads exactly what the ``sparam`` bench reads (2.400 dB and
-13.27 dB at ss_hot, 1.570 dB and -12.37 dB at sf_cold, and the same step errors).

Where the loss goes
-------------------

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
------------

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
-------------------------------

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

Recommendation
--------------

We recommend a bypass of 500 um for S1 and S3 (50 fingers of 10 um, S2 unchanged) and
VB = 0.30 VDDH. It is the pair in the sweep that meets both targets at every corner with
the largest margin on S11, the row with the least margin today:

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

The margins are thin: 0.03 dB on the loss at ss_hot and 0.13 dB on S11 at ss_hot. Three
other pairs in the sweep meet both targets everywhere. 500 um with k = 0.25 and 550 um
with k = 0.30 keep only 0.01 dB on S11 at sf_cold. 450 um with k = 0.25 keeps 0.07 dB on
the loss and 0.08 dB on S11 at ss_hot, but it lowers VB at ff_hot to 0.90 V. A drawn bypass adds wiring and its own junction layout (L19), which the
wire-load estimates only guess at, so the pair should be checked again on the drawn
bypass before the branches are re-centred for its loss.

The step errors stay under 1 dB at every corner with this pair, but the branches were
sized for the bypass loss at tt, and the 24 dB step at sf_cold stays the worst (0.60 dB).
The trim codes were chosen with the 900 um bypass and VB = VDD, so the trim search must
be rerun with the new pair before signoff. VB = 0.30 VDDH also needs its own source: an
rhigh divider from VDDH into the existing RVB low-pass serves, and the quiescent, startup
and stress benches must be rerun with it.

Commands
--------

Each run below was made once on this branch, one ngspice run per core and never more than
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
