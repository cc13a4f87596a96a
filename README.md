# Ruflex

Ruflex is a step attenuator hard macro in IHP SG13G2 for an automotive broadcast tuner. It
sits between the antenna input and the LNA and sets 0, 6, 12, 18 or 24 dB of loss in a
50 Ohm system from 50 MHz to 1.2 GHz. Each lossy step is its own Pi branch of rppd
resistors and sg13_hv_nmos switches, sized so that the third-order distortion current of
the series switch cancels that of the two shunt switches. The 0 dB step is a T bypass. A
small SystemVerilog decoder in sg13g2_stdcell drives the switches through cascoded level
shifters to the 3.3 V domain. The branch array and the bypass are drawn by KLayout scripts
and every bench simulates them extracted; the other blocks are schematics.

```
            +---- S1 ---- MID ---- S3 ----+            bypass (0 dB)
            |              |              |
            |             S2 -> SRI       |
 RFIN ------+-----------------------------+------ RFOUT
            |  R2+M2 -> SRI   R1/2+M1+R1/2   R3+M3 -> SRO     branch 6
            |  (same for branches 12, 18 and 24)
 SRI, SRO: shunt return nodes, each a return capacitor to VSS
 VB = 0.3 VDDH from an rhigh divider and follower, fed by rhigh to RFIN, RFOUT, MID, SRI and SRO
 CLK RST_N STEP[2:0] TRIMn[2:0] -> decoder (1.2 V) -> 21 cascoded level shifters (VDDH,
   cascode gates at 0.55 and 0.25 VDDH)
   -> one rhigh gate resistor per switch (27) -> gates
```

## Results

The figures below come from one `make signoff` of commit d3f3b8b in the working tree on
2026-12-23 at the four locked corners (SIGNOFF OPEN, with the trim-gain and model-error
rows open). Every RF figure simulates the branch array from its extracted layout (Magic,
capacitance only, the fingers of each switch merged into one device) inside the whole
core, with the bypass, bias network, return capacitors, level shifters and decoder from
their schematics (xschem netlists with the kit's junction areas and drawn wire-load
estimates). signoff's own table says "on the schematic" for these rows because the other
blocks are not drawn. The model rows compare the Verilog-A model, fitted at each corner
from that extracted array, with the same array on transistors in the 12 dB setting. The
decoder rows come from Icarus and the OpenROAD flow. The mismatch, quiescent-current,
trim-gain and decoder rows run at tt only. The trim codes are 6, 5, 4 and 4 for the 6, 12,
18 and 24 dB branches.

| Figure | Limit | tt | sf_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| S11, 0 dB, 50 MHz to 1.2 GHz | at most -12 dB | -12.7 | -12.4 | -13.3 | -12.8 |
| S11, 6 dB | at most -12 dB | -16.7 | -16.7 | -16.4 | -16.1 |
| S11, 12 dB | at most -12 dB | -17.4 | -17.3 | -16.1 | -16.7 |
| S11, 18 dB | at most -12 dB | -17.4 | -17.3 | -15.1 | -16.8 |
| S11, 24 dB | at most -12 dB | -16.6 | -16.5 | -14.1 | -16.4 |
| Step error at 600 MHz, 6 dB | at most 1 dB | 0.12 | 0.26 | 0.33 | 0.10 |
| Step error, 12 dB | at most 1 dB | 0.07 | 0.30 | 0.46 | 0.00 |
| Step error, 18 dB | at most 1 dB | 0.05 | 0.34 | 0.47 | 0.06 |
| Step error, 24 dB | at most 1 dB | 0.27 | 0.63 | 0.37 | 0.12 |
| Insertion loss at 1.2 GHz, 0 dB | at most 2.5 dB | 1.72 | 1.57 | 2.40 | 1.78 |
| IIP3 at 1 GHz, 0 dB | at least +20 dBm | +39.1 | +39.8 | +34.4 | +38.4 |
| IIP3, 6 dB | at least +20 dBm | +41.0 | +41.7 | +33.3 | +40.9 |
| IIP3, 12 dB | at least +20 dBm | +40.3 | +42.0 | +29.5 | +41.5 |
| IIP3, 18 dB | at least +20 dBm | +37.0 | +41.1 | +25.9 | +40.2 |
| IIP3, 24 dB | at least +20 dBm | +35.1 | +40.1 | +24.5 | +37.6 |
| IIP3, 12 and 24 dB, 8 mismatch samples | at least +20 dBm | +34.9 worst | | | |
| Input P1dB, 0 dB | at least +6 dBm | +16.0 | +16.0 | +16.0 | +16.0 |
| Input P1dB, 6 dB | at least +6 dBm | +16.0 | +16.0 | +16.0 | +16.0 |
| Input P1dB, 12 dB | at least +6 dBm | +16.0 | +16.0 | +16.0 | +16.0 |
| Input P1dB, 18 dB | at least +6 dBm | +16.0 | +16.0 | +15.9 | +16.0 |
| Input P1dB, 24 dB | at least +6 dBm | +16.0 | +16.0 | +15.3 | +16.0 |
| Quiescent current, CLK stopped | at most 10 uA | 0.78 | | | |
| Settings set by the clocked decoder | 5 of 5 | 5 | | | |
| Step error of the clocked whole circuit | at most 1 dB | 0.21 | 0.69 | 0.51 | 0.14 |
| Least loss during a change, less the lower end setting | at least -1 dB | -0.02 | -0.06 | -0.02 | -0.03 |
| Step error of the reset setting after power-up | at most 1 dB | 0.27 | 0.63 | 0.37 | 0.12 |
| Decoder testbench mismatches, unknown outputs | 0, 0 | 0, 0 | | | |
| Model IIP3 against transistors, 12 dB, committed code (unmet) | at most 3 dB | 0.40 | 3.55 | 0.13 | 2.28 |
| Model IIP3 against transistors, 12 dB, model's worst code | at most 3 dB | 0.48 | 1.04 | 0.78 | 1.19 |
| Trim gain, 12 dB (unmet) | at least 6 dB | 5.76 | | | |
| Flatness of S21 (stretch) | at most 1 dB | 1.21 | 1.20 | 1.30 | 1.28 |
| IIP3 at 1.2 GHz, 24 dB (stretch) | at least +26 dBm | +35.0 | +39.6 | +24.3 | - (1) |

(1) The reading refused it: at the lower of the two levels IM5 lies 24.0 dB under the
weaker IM3 product, against the 26 dB that the reading needs.

Input P1dB is +16.0 dBm where no setting compresses by 1 dB up to +16 dBm, the top of the
sweep. With the bias network settled (`make compress-settled`, sf_cold, 0 and 24 dB, every
branch at trim code 4) the gain at +16 dBm has fallen by 0.040 and 0.035 dB, so input
P1dB lies above +16 dBm. The decoder, routed by the stock OpenROAD flow (`make flow`) and timed with a 5 %
derate on the flow's extracted parasitics, has a worst setup slack of 14.56 ns and a worst
hold slack of 0.14 ns over the slow and fast corners at a 20 ns clock, and no routing
violation.

Two rows are unmet and stand in `signoff/pending` with their attempts. The trim gain
reads 5.76 dB against 6 dB, because the array's trim span is 7.2 dB on transistors and the
trim search, held to the trim code's 0.1 dB share of the step budget, picks code 5 (code
7 gives 7.2 dB but leaves the 18 and 24 dB IIP3 readings refused). At sf_cold the model
reads 3.55 dB over the transistors at the committed code, against 3 dB, while its worst
code agrees within 1.2 dB at every corner. The design notes keep the three trim rules
and four model attempts.

`signoff run signoff/ruflex.toml` also plants three faults. A decoder that completes a
change on one edge fails `logic_bench`, the bypass shunt's gate resistor moved to the
series switches' driver fails `insertion_loss` at every corner, and the 12 dB weight-4
segment's gate resistor fed from the series base driver fails `model_error_worst`.

`signoff run signoff/ruflex_branches.toml` judges the drawn array on its own: DRC in the
kit's deck, LVS against the schematic, the 24 dB branch's loss at 600 MHz between 50 Ohm
ports (25.0 to 26.1 dB) and the planted missing-unit fault. `signoff run
signoff/ruflex_bypass.toml` does the same for the drawn bypass, whose row is its on-state
loss at 1.2 GHz between 50 Ohm ports (0.4 to 1.2 dB). The datasheet is
`doc/datasheet.rst`. The layouts are in `doc/ruflex_branches_layout.png` and
`doc/ruflex_bypass_layout.png`, rendered by `make layout-png`.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN, RFOUT | analog | 50 Ohm ports, AC-coupled on the board (1 nF), biased at VB inside |
| VDDH | supply | switch drive and RF bias, 3.0 to 3.6 V, rising in 100 us or longer |
| VDD | supply | logic, 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| CLK | input | STEP and TRIM are taken on the rising edge |
| RST_N | input | asynchronous, active low: 24 dB with every trim code at 4 |
| STEP[2:0] | input | 0 to 4 select 0, 6, 12, 18, 24 dB; 5 to 7 select 24 dB |
| TRIM6[2:0] to TRIM24[2:0] | input | trim segments of each branch's series switch, code 4 is nominal |

## Operation

A change of step takes two consecutive rising edges of CLK. The first edge takes STEP,
turns the new branch's shunt switches on and the old series path off. The second edge
turns the old shunt switches off and the new series path on, so the output never passes
through less loss than both end settings. Each gate sits behind an rhigh resistor sized for
about 21 ns at ff_hot, and the slowest gate reaches within 10 % of its level 92 ns after
its shifter flips at sf_cold, so the two edges of a change must be at least 210 ns apart. CLK may stop once a change has completed,
and must be stopped for the quiescent current figure. A STEP that changes between the two
edges is taken after the change in progress.

VDD must rise before or with VDDH, and VDDH must take 100 us or longer to rise. VB
(0.3 VDDH) and the cascode biases of the level shifters follow VDDH, but the RF nodes reach
VB only through the bias feeds and the 1 nF board capacitors, with a time constant of about
20 us. A faster VDDH would leave an on switch with up to VDDH across its oxide. With VDDH
alone both inputs of every shifter are low, the shifters hold the state they powered up in,
and reset takes effect when VDD arrives. The RF nodes settle to VB within about 150 us of
the end of the VDDH ramp.

The series switch of each branch is a fixed base of 3/4 of its nominal width plus three
segments of 1/16, 2/16 and 4/16, set by the TRIM pins. Reset sets code 4. The trim codes
are chosen once at tt and 27 C from a two-tone test of the Verilog-A arm model at 1 GHz
with the tones 3.2 MHz apart, as a production tester would, and held at every corner
(`ruflex/trim.py`). The chosen codes are in `trim/codes.toml`, which the model bench
writes and every bench reads: 5 for the 6 dB branch and 4 for the 12, 18 and 24 dB branches.

## Running it

The project needs the `signoff` command, which is this project's sign-off: it runs the
benches at every corner and judges each figure against the locked limits. Only its last
line SIGNOFF PASS means signed off. It also needs ngspice, xschem, Yosys (with read_slang),
Icarus Verilog, KLayout, Magic, Netgen, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`,
and Python 3.11 with the packages in `requirements.txt`.

Set up and run the whole circuit at the typical corner with its results table (about 10
minutes on 8 cores, estimated from the CPU table below; the table lands in `build/main/spec/table.md`):

    make main

Set up and run the tests (pytest on the measurements, the trim search, then `signoff run`
on every row):

    make test

One bench at one corner while designing: `make sim BENCH=twotone CORNER=ss_hot`.
`make logic` runs the decoder's self-checking testbench in Icarus, and `make flow` takes
the decoder through the stock OpenROAD flow and times it at the slow and fast corners.
`make layout` draws the branch array and the bypass, extracts them and merges each
switch's fingers into the netlists that every bench simulates, and `make layout-png`
renders both PNGs. `make trim-sweep`, `make trim-iip3`, `make s11-sweep`,
`make im3-slope`, `make iip3-band`, `make gate-follow`, `make crossings`, `make im3-levels`,
`make hv-stress`, `make vddh-alone`, `make breakdown`, `make bypass-vb`, `make iip3-vb`,
`make compress-vb`, `make bypass-pick`, `make noise-figure` and `make compress-settled` run the design sweeps
recorded in `doc/design_notes.rst`; none of them gates CI. `make trim-codes` runs the
trim search on the model at tt and writes `build/trim/codes.toml`, which signoff's
`[[rebuilt]]` check compares with `trim/codes.toml`.

The datasheet, with the specification table of one signoff run, the main curves, the noise
figure and the voltages across the hv devices, is `doc/datasheet.rst`; `make datasheet`
regenerates its table and plots.

`make signoff` above took 133 CPU-minutes in all (7999 s of user time, 1789 s of wall time
with 7 jobs on 8 cores): the trim search at tt ahead of signoff, 13 s for
`signoff/ruflex_branches.toml` and 128 CPU-minutes (7700 s) for `signoff/ruflex.toml`,
within the 180 CPU-minutes that a 2-core CI machine allows. `make signoff` prints the CPU
of each configuration with `/usr/bin/time`. Each bench's ngspice runs, timed from their
log files and summed over corners and samples, took the minutes below; each run holds one
core, so these are close to its CPU.

| Bench | Runs | Minutes |
|---|---|---|
| function | 4 corners | 35.2 |
| startup | 4 corners | 29.1 |
| twotone | 4 corners | 16.0 |
| compress | 4 corners | 15.8 |
| mismatch | 8 samples at tt | 10.8 |
| model | 4 corners | 9.1 |
| model, under the segment-gate fault | 4 corners | 9.0 |
| trim search (`make trim-codes`) | tt | 4.6 |
| quiescent | tt | 1.7 |
| sparam | 4 corners | 0.5 |

The decoder on transistors sets the cost of the function and startup benches. Every bench
uses KLU, because Sparse 1.3 factored the matrix five times slower at sf_cold.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bypass, branch array, bias network, return capacitors, level shifter, VDDH bias cell |
| `layout/` | KLayout scripts of the branch array and the bypass, their PNG renderer and the finger merge |
| `spice/` | top levels `ruflex_core` (analog) and `ruflex` (core and decoder), joined in SPICE |
| `rtl/`, `synth/`, `tb/` | decoder RTL, Yosys script and SPICE writer, Icarus testbench |
| `benches/` | ngspice decks, one per bench |
| `model/` | Verilog-A arm and node models, compiled by OpenVAF |
| `ruflex/` | Python measurements (S-parameters, two-tone IIP3, compression), the model bench and its fits, the trim search, the datasheet table and plots |
| `trim/` | the trim codes, written by the trim search |
| `tests/` | pytest cases of the measurements and the finger merge; `tests/cases/` holds the inputs they read, `tests/faults/` the planted faults |
| `signoff/` | configurations of the whole circuit and the drawn array, the locked limits and the pending list |
| `sweeps/` | configuration of the corner crossings, kept out of CI |
| `doc/` | design review table, design notes, datasheet and its plots |

Open items are listed in `signoff/pending`, which CI prints.
