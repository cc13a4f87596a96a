Ruflex datasheet
================

Ruflex is a step attenuator hard macro in IHP SG13G2 for an automotive broadcast tuner. It is
placed between the antenna input and the LNA and sets 0, 6, 12, 18 or 24 dB of loss in a 50 Ohm
system from 50 MHz to 1.2 GHz. Each lossy setting has its own Pi branch, and every arm of a branch
is an rppd resistor in series with an sg13_hv_nmos switch. The widths of the series and shunt
switches are chosen so that the third-order current of the series switch cancels that of the two
shunt switches, which keeps IIP3 at +20 dBm or more at every corner. The 0 dB setting is a T bypass
of two series switches with a small shunt switch between them.

The series switch of each branch is a fixed base with three trim segments. A decoder in sg13g2
standard cells takes the step and trim pins, and 21 cascoded sg13_hv level shifters drive the
switch gates from 1.2 V to VDDH, each gate through its own rhigh resistor so that it follows its
channel at RF. Every RF node sits at the bias VB, 0.3 VDDH from an rhigh divider and a source
follower, and no DC current flows in the RF core.

Every figure on this page names the run that made it. Unless a figure says otherwise, the RF
figures simulate the branch array and the bypass from their extracted layouts (Magic, capacitance
only, each switch's fingers merged into one device) inside the whole core, and the bias network,
VDDH bias cell, return capacitors, level shifters and decoder from their schematics. The band,
level and trim plots and the noise figure come from runs made before the cascoded level
shifters, VB from VDDH and the drawn bypass, and their captions name those runs.

Ports and supplies
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Direction
     - Function
   * - RFIN, RFOUT
     - analog
     - 50 Ohm ports, biased at VB inside. Each must be AC-coupled on the board by 1 nF. The
       macro's figures assume 0.2 Ohm of ESR and 0.5 nH of ESL in each coupling path
       (``benches/board.spice``), and the 0 dB setting's S11 at 1.2 GHz relies on that
       inductance: without the board parts it is about 1.8 dB worse (``make breakdown``
       on the extracted array and the schematic bypass, before the cascoded level
       shifters; design notes).
   * - VDDH
     - supply
     - switch drive, level shifters and RF bias, 3.0 to 3.6 V, rising in 100 us or longer
   * - VDD
     - supply
     - decoder and shifter inputs, 1.08 to 1.32 V
   * - VSS
     - supply
     - ground and substrate
   * - CLK
     - input
     - STEP and TRIM are taken on the rising edge
   * - RST_N
     - input
     - asynchronous reset, active low. Hold it low while VDD rises, and again after any
       loss of VDD (see Reset).
   * - STEP[2:0]
     - input
     - setting, see below
   * - TRIM6[2:0], TRIM12[2:0], TRIM18[2:0], TRIM24[2:0]
     - input
     - trim code of the series switch of each branch; 4 is nominal and the reset value

The digital inputs are 1.2 V CMOS levels referred to VDD. The macro works from -40 to 125 C.
The quiescent current, taken from both supplies with CLK stopped, is in the specification table
below.

Operation
---------

Settings
   STEP selects the loss relative to the 0 dB setting. Codes 5 to 7 give 24 dB, the setting that
   best protects the LNA.

   ======  ======
   STEP    Loss
   ======  ======
   0       0 dB
   1       6 dB
   2       12 dB
   3       18 dB
   4 to 7  24 dB
   ======  ======

Changing the setting
   A change takes two consecutive rising edges of CLK. The first edge takes STEP, turns the new
   branch's shunt switches on and turns the old series path off. The second edge turns the old
   shunt switches off and the new series path on. The output therefore never sees less loss than
   the lower of the two settings. Each switch gate sits behind an rhigh resistor, and the slowest
   gate settles with a time constant of 58 ns at sf_cold (122 ns to within 10 % of its level), so
   the two edges of a change must be at least 240 ns apart.
   CLK may stop once a change has completed, and must be stopped for the quiescent current. A STEP
   that changes between the two edges of a change is taken one edge after that change completes.

   The routed decoder is timed at a 20 ns clock with STEP and TRIM arriving 1 to 4 ns after the
   rising edge (``make flow``), which gives a worst setup slack of 14.56 ns and a worst hold slack
   of 0.14 ns over the slow and fast corners. The 20 ns clock is a timing constraint of the flow
   only. While a setting changes, the 240 ns rule above sets the clock.

Trim
   The series switch of each branch is a base of 3/4 of its nominal width plus segments of 1/16,
   2/16 and 4/16, which TRIMn[0], TRIMn[1] and TRIMn[2] turn on. The decoder holds the trim code
   of the selected branch only, and loads it again on every rising edge that does not start a
   change. The codes are chosen once, at tt and 27 C, by a two-tone test of the Verilog-A arm
   model at 1 GHz with the tones 3.2 MHz apart, as a production tester would, and held at every
   corner. The test takes the code of highest IIP3 whose step error at 600 MHz stays within
   0.1 dB of the nominal code's, and of codes within 1 dB of the best the one nearer code 4
   (``ruflex/trim.py``, design notes). The committed codes in ``trim/codes.toml`` are 5, 4, 4
   and 4 for the 6, 12, 18 and 24 dB branches. One code moved a step by 0.02 to 0.14 dB
   (``make trim-sweep`` at tt, extracted array, before the cascoded shifters and the drawn
   bypass).

Reset
   RST_N low sets 24 dB and trim code 4 at once, without CLK. Hold RST_N low while VDD rises,
   and again after any loss of VDD. The decoder's registers come up unknown, and without a
   reset a wrong switch pattern can stand until STEP changes.

Power-up
   VDD must rise before or with VDDH, and VDDH must take 100 us or longer to rise. VB and the
   cascode biases of the level shifters follow VDDH, but the RF nodes reach VB only through the
   bias feeds and the 1 nF board capacitors, with a time constant of about 20 us, so a faster
   VDDH would leave every switch that is on with up to VDDH across its oxide (3.59 V for 40 us
   above 3.0 V with a 1 us ramp at sf_cold). With VDDH alone both inputs of every level shifter
   are low, the shifters hold the state they powered up in, and a reset held low takes effect
   when VDD arrives. The RF nodes settle to VB within about 150 us of the end of the VDDH
   ramp, and RF figures hold only after that. The ``startup`` bench ramps VDDH in 100 us and
   then VDD with RST_N low, and reads the 24 dB setting after the core has settled.

Specification
-------------

.. include:: datasheet_table.rst

Input P1dB reads +16.0 dBm where a setting does not compress by 1 dB up to +16 dBm, the top of the
``compress`` sweep. That bench holds each level for 20 ns, so the port bias has not settled to the
rectified current. Held until the bias has settled (``make compress-settled`` of 6627efe and, at
ff_hot_low, 81d6a38, schematic blocks with the extracted array and bypass, design notes, Compression
at settled bias), the 0 dB setting reaches 1 dB of compression at +15.0 dBm at ss_hot, interpolated
between +14 dBm (0.23 dB) and +16 dBm (1.74 dB). Above about +13 dBm the ports' DC level rises, most
likely as the negative peaks of the tone open the switches' substrate junctions, and the higher
level cuts the gate drive of the on switches. At ff_hot_low the 0 dB setting is compressed by 0.93
dB at +16 dBm, and at ss_cold by 0.063 dB at +14 dBm, its last settled level. The 24 dB setting is
compressed by 0.144 dB at +12 dBm at ss_hot, and by 0.118 and 0.093 dB at +14 dBm at ff_hot_low and
ss_cold; its higher levels did not settle within the bench's twelve runs (``settled_compression`` in
``signoff/pending``). The 6, 12 and 18 dB settings were not run with settled bias. With the bias
settled, this datasheet therefore gives an input P1dB of +15.0 dBm for the 0 dB setting and of at
least +12 dBm for the 24 dB setting, the worst figures of these runs. At the specified +6 dBm every
settled run is compressed by 0.025 dB or less.

IIP3 at 1 GHz is at least +31.9 dBm in every setting at every corner, the least at ss_hot in the 24
dB setting. Every operating point of the RF benches is found by Newton's method, with gmin stepping
at most (design notes, Operating point of the RF benches). Two stretch rows are not met. S21 varies
by 1.06 to 1.11 dB over the band in the worst setting against 1 dB. The 1.2 GHz IIP3 row has no
figure in the table, because the reading is refused at ff_hot (IM5 lies 25.7 dB under the weaker IM3
product at the lower level, against 26 dB) and signoff then gives the row none; the ``twotone`` post
logs of the same run read +37.2 dBm at tt, +39.8 dBm at sf_cold and +31.8 dBm at ss_hot. The model
rows compare the Verilog-A model of the branch array with the extracted array in the 12 dB setting,
at the committed code and at the code that the model ranks worst. The trim gain is the transistor
IIP3 at the committed code less the transistor IIP3 at the model's worst code, at tt. One binding
row is unmet: the trim gain reads 3.94 dB against 6 dB, because the trim does not straddle the
cancellation point on the drawn array. The design notes keep the attempts.

Curves
------

.. figure:: ruflex_sparam.png

   S21 and S11 of every setting at tt, drawn by ``make plot-sparam`` from the ``sparam`` run
   folder of the clean-clone CI run of 88b5a04 (extracted array and bypass, committed trim
   codes). The dashed line is the S11 limit.

.. figure:: ruflex_iip3.png

   IIP3 at 1 GHz of every setting at the four corners, drawn by ``make plot-iip3`` from the
   values of the same run (``twotone``, extracted array and bypass). ss_hot, with VDDH at 3.0 V
   and VB at 0.9 V, gives the least gate drive and the least IIP3.

.. figure:: ruflex_iip3_band.png

   IIP3 of the 0, 12 and 24 dB settings with the lower tone from 50 MHz to 1 GHz and the tones
   2 % apart, at tt and ss_hot, drawn by ``make plot-band`` from ``make iip3-band`` (``iip3band``,
   extracted array, commit b05aaac with every branch at trim code 4, no reading refused). The least figure is +23.1 dBm, in the
   24 dB setting at 50 MHz at ss_hot. The low end of the band is where the gates of the smallest
   trim segments follow their channels least (``make gate-follow``, design notes).

.. figure:: ruflex_levels.png

   Output power per tone of the fundamental and of the larger IM3 product against the input
   power per tone, in the 0 and 24 dB settings at tt, with the floor of the empty bins. Drawn by
   ``make plot-levels`` from ``make im3-levels`` (``levels``, extracted array, commit b05aaac, trim
   code 4).
   The dashed lines extrapolate with slopes of 1 and 3 from -30 dBm and meet at +39.2 dBm (0 dB)
   and +35.4 dBm (24 dB). Between levels IM3 rises by 3.00 to 3.03 dB per dB in the 0 dB setting
   and by 3.01 to 3.17 dB per dB in the 24 dB setting, the steepest between -6 and 0 dBm.

.. figure:: ruflex_branches_layout.png

   The branch array as drawn by ``layout/ruflex_branches.py`` from the kit's PCells, 251.7 by
   159.9 um, rendered by ``make layout-png``.

.. figure:: ruflex_bypass_layout.png

   The bypass as drawn by ``layout/ruflex_bypass.py`` from the kit's PCells, S1 and S3 of
   50 fingers of 10 um mirrored about the MID bus, 91.1 by 39.6 um, rendered by
   ``make layout-png``.

.. figure:: ruflex_trim.png

   IIP3 of the 12 dB setting at tt against the trim code, from the model bench (model, every
   code) and from ``make trim-iip3`` (extracted array, tones 20 MHz apart), drawn by
   ``make plot-trim`` from ``make signoff`` of commit d3f3b8b, before the cascoded shifters and
   the drawn bypass.

Noise figure
------------

The noise figure comes from an ngspice ``.noise`` run of the core with the source resistor noisy
and the load noiseless (``make noise-figure``, ``noise`` bench at tt and ss_hot, extracted array,
commit b05aaac). The bench runs without KLU, which breaks ``.noise``, and takes the source's noise
at the circuit's own temperature.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Setting
     - 0 dB
     - 6 dB
     - 12 dB
     - 18 dB
     - 24 dB
   * - NF at 600 MHz, tt
     - 0.90 dB
     - 7.16 dB
     - 13.10 dB
     - 19.02 dB
     - 25.24 dB
   * - Worst NF in the band, tt
     - 1.48 dB
     - 7.47 dB
     - 13.48 dB
     - 19.47 dB
     - 25.74 dB
   * - Worst NF in the band, ss_hot
     - 2.19 dB
     - 7.78 dB
     - 13.70 dB
     - 19.67 dB
     - 25.90 dB

As for any passive network at one temperature, the noise figure equals the available loss. At tt
it lies within 0.013 dB of the available loss that the S-parameters of the CI run give for the 0
and 24 dB settings, both at 600 MHz and at the worst point of the band. It lies up to 0.24 dB
under the insertion loss into 50 Ohm, which also counts the mismatch of the output port.

Voltages across the hv devices
------------------------------

Every switch and return capacitor of the RF core and the latch of every level shifter is a
thick-oxide sg13_hv device, and each of them meets VDDH or the RF swing. The kit gives these
limits:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Where in the kit
     - What it says
   * - SG13G2 Process Specification, Rev. 1.2, section 1 (General Information)
     - The thick gate oxide is for a 3.3 V supply voltage.
   * - the same, section 2.4 (HV-NMOS)
     - VGS at most 3.3 V (maximum) at 27 C, for gate lengths of 0.6 um and more. Drain
       breakdown BVDSS at least 5.3 V (10 by 0.45 um, VGS = VBS = 0). Junction breakdown at
       least 12 V.
   * - the same, section 2.5 (HV-PMOS)
     - VGS at most 3.3 V (maximum) at 27 C, for gate lengths of 0.5 um and more. BVDSS at least
       5.3 V in magnitude, junction breakdown at least 12 V.
   * - SG13G2 Layout Rules, Rev. 0.4, section 5.8 (GatPoly), rules Gat.a3 and Gat.a4
     - The least gate length of a 3.3 V NFET is 0.45 um, of a 3.3 V PFET 0.40 um.
   * - the hv MOS model cards of the kit's ngspice library (sg13g2_hv_nmos_psp,
       sg13g2_hv_pmos_psp and their RF variants)
     - Header: maximum drain-source voltage 3.3 V. Safe-operating-area limits VGS_MAX, VGD_MAX,
       VGB_MAX and VDS_MAX of 3.0 V, and VDB_MAX and VSB_MAX of 1.6 V. The model checks them
       only when SWSOA is set, and the kit's library sets SWSOA to 0, so no ngspice run reports
       them.

The RF switches are 0.45 um long, the least length of the layout rules, and the process
specification states its 3.3 V gate-source limit for longer gates only, so the design holds
them to the model cards' 3.0 V from gate to channel at +6 dBm. The level shifters and the VDDH
bias cell use the rated lengths (0.6 um NMOS, 0.5 um PMOS, 1 um in the bias cell).

Four rows of the signoff configuration hold the largest gate-to-source or gate-to-drain voltage
of any hv device: at 3.0 V with +6 dBm at 1 GHz in every setting at every corner
(``hv_gate_1g``), at 3.0 V with +6 dBm at 50 MHz at the two VDDH 3.6 V corners
(``hv_gate_50m``), at 3.0 V over the step changes of the ``function`` bench at every corner
(``hv_gate_step``), and at 3.3 V over power-up (``hv_gate_startup``). Each reads every level
shifter and every hv device of the VDDH bias cell. Their figures are in the specification table.
Over power-up the largest is 2.90 V at sf_cold (2.86 V at ff_hot), against 3.3 V.
With VDDH alone and VDD absent the largest is 2.79 V (``make vddh-alone``, sf_cold and
ff_hot, commit f4860ec).

``make hv-stress`` drives one tone at +6 dBm (the specified P1dB level) and at +16 dBm (the top
of the compression sweep) into every setting, at 1 GHz and at 50 MHz, and takes the largest
voltage across each device after the tone has ramped up (``stress`` bench at ff_hot with VDDH at
3.6 V, VDD at 1.08 and 1.32 V, schematic of every block, because the bench probes inner nets of
the branch array and of every level shifter, commit f4860ec). Each entry is the worst over the
devices of a group, the settings, both frequencies and both values of VDD. Gate-channel is the
larger of the gate-source and gate-drain voltages. Junction is the largest reverse bias of a
drain or source to the bulk, and forward is the most that a junction is forward biased (a
negative value is the least reverse bias).

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 10 10 10

   * - Devices
     - Input
     - Gate-channel
     - Drain-source
     - Gate-bulk
     - Junction
     - Forward
   * - Bypass series S1, S3
     - +6 dBm
     - 2.57 V
     - 0.59 V
     - 4.24 V
     - 1.82 V
     - -0.45 V
   * - 
     - +16 dBm
     - 2.74 V
     - 1.89 V
     - 5.62 V
     - 3.43 V
     - 0.82 V
   * - Bypass shunt S2
     - +6 dBm
     - 2.49 V
     - 0.63 V
     - 3.76 V
     - 1.76 V
     - -0.51 V
   * - 
     - +16 dBm
     - 2.80 V
     - 2.10 V
     - 4.11 V
     - 3.19 V
     - 0.68 V
   * - Branch series switches and segments
     - +6 dBm
     - 2.79 V
     - 0.60 V
     - 4.03 V
     - 1.82 V
     - -0.45 V
   * - 
     - +16 dBm
     - 3.45 V
     - 2.00 V
     - 4.96 V
     - 3.43 V
     - 0.79 V
   * - Branch shunt switches
     - +6 dBm
     - 2.57 V
     - 0.68 V
     - 3.80 V
     - 1.82 V
     - -0.45 V
   * - 
     - +16 dBm
     - 3.02 V
     - 2.34 V
     - 4.23 V
     - 3.43 V
     - 0.81 V
   * - Return capacitors
     - +6 dBm
     - 1.30 V
     - 0.00 V
     - 1.30 V
     - 0.00 V
     - 0.00 V
   * - 
     - +16 dBm
     - 1.71 V
     - 0.00 V
     - 1.71 V
     - 0.00 V
     - 0.00 V
   * - VB capacitor
     - +6 dBm
     - 1.15 V
     - 0.00 V
     - 1.15 V
     - 0.00 V
     - 0.00 V
   * - 
     - +16 dBm
     - 1.23 V
     - 0.00 V
     - 1.23 V
     - 0.00 V
     - 0.00 V
   * - Shifter NMOS
     - +6 dBm
     - 1.98 V
     - 2.09 V
     - 1.98 V
     - 3.65 V
     - 0.00 V
   * - 
     - +16 dBm
     - 1.98 V
     - 2.19 V
     - 1.98 V
     - 3.74 V
     - 0.01 V
   * - Shifter PMOS
     - +6 dBm
     - 2.75 V
     - 1.99 V
     - 2.70 V
     - 3.60 V
     - 0.05 V
   * - 
     - +16 dBm
     - 2.84 V
     - 2.02 V
     - 2.70 V
     - 3.60 V
     - 0.14 V
   * - Bias cell replica and follower
     - +6 dBm
     - 1.65 V
     - 2.49 V
     - 1.97 V
     - 3.60 V
     - -1.11 V
   * - 
     - +16 dBm
     - 1.67 V
     - 2.52 V
     - 1.98 V
     - 3.60 V
     - -1.08 V
   * - Bias cell capacitors
     - +6 dBm
     - 2.70 V
     - 0.00 V
     - 2.70 V
     - 0.00 V
     - 0.00 V
   * - 
     - +16 dBm
     - 2.70 V
     - 0.00 V
     - 2.70 V
     - 0.00 V
     - 0.00 V

Without RF an on switch has its gate at VDDH and its bulk on VSS, so it sees VDDH from gate to
bulk and VDDH - VB (2.52 V at VDDH 3.6 V) from gate to channel. With the channel inverted the
oxide carries the gate-to-channel voltage, and the gate-to-bulk voltage lies across the
depletion layer under the channel. An off switch sees VB. With RF the gates of the on switches
follow their channels, so the gate-bulk voltage grows by the swing while the gate-channel voltage
stays near VDDH - VB. The worst gate-channel figure of the branch switches comes from the 1.8 um
trim segment of the 24 dB branch at 50 MHz, whose gate follows least. In the level shifters the
PMOS cascodes carry the most, VDDH - VCP = 2.7 V plus what the RF couples onto the bypass
shifter's output (2.75 V at +6 dBm), and the NMOS no more than 2 V from gate to channel.

At +6 dBm every hv device stays within 3.0 V from gate to channel and within 3.0 V from drain to
source. These exceed the kit's limits:

- At +16 dBm the gate-channel voltage of the branch series switches reaches 3.45 V and of the
  branch shunt switches 3.02 V, over the model cards' 3.0 V, and the first of them over the
  process specification's 3.3 V.
- Every on RF switch sees 3.6 V from gate to bulk with no RF and more with it, over the model
  cards' VGB_MAX of 3.0 V. The process specification states no gate-bulk limit.
- The RF switch junctions and the drains of the shifter devices reach 1.8 V (+6 dBm) to 3.7 V
  of reverse bias, over the model cards' VDB_MAX and VSB_MAX of 1.6 V. These two limits are
  those of the thin-oxide model cards and lie far under the 12 V junction breakdown of the
  process specification. We list them because the kit states them.

At +16 dBm the RF junctions are forward biased by up to 0.82 V. At +6 dBm they keep at least
0.45 V of reverse bias.
