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
   cascode gates VCN = 0.55 and VCP = 0.25 VDDH from a decoupled rhigh divider)
   -> one rhigh gate resistor per switch (27) -> gates
```

## Results

The figures below come from one clean-clone run of `.ci/run` (`make test`, so `make
signoff`) on commit 88b5a04, on 2026-12-25, at the four locked corners. Every RF figure
simulates the branch array and the bypass from their extracted layouts (Magic,
capacitance only, the fingers of each switch merged into one device) inside the whole
core, with the bias network, VDDH bias cell, return capacitors, level shifters and decoder
from their schematics (xschem netlists with the kit's junction areas). signoff's own table
says "on the schematic" for these rows because those other blocks are not drawn. The model
rows compare the Verilog-A model, fitted at each corner from the extracted array, with the
same array on transistors in the 12 dB setting. The decoder rows come from Icarus and the
OpenROAD flow. The mismatch, quiescent-current, trim-gain and decoder rows run at tt only,
and the 50 MHz gate-voltage row at the two VDDH 3.6 V corners. The trim codes are 5, 4, 4
and 4 for the 6, 12, 18 and 24 dB branches.

| Row | Limit | tt | sf_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| S11, 50 MHz to 1.2 GHz, 0 dB setting | at most -12 dB | -12.99 | -12.86 | -12.85 | -13.23 |
| S11, 50 MHz to 1.2 GHz, 6 dB setting | at most -12 dB | -17.38 | -17.71 | -17.57 | -17.13 |
| S11, 50 MHz to 1.2 GHz, 12 dB setting | at most -12 dB | -17.93 | -18.26 | -18.10 | -17.65 |
| S11, 50 MHz to 1.2 GHz, 18 dB setting | at most -12 dB | -17.59 | -17.79 | -16.97 | -17.64 |
| S11, 50 MHz to 1.2 GHz, 24 dB setting | at most -12 dB | -16.37 | -16.50 | -15.69 | -16.52 |
| 6 dB step error at 600 MHz, absolute | at most 1 dB | 0.08 | 0.24 | 0.33 | 0.05 |
| 12 dB step error at 600 MHz, absolute | at most 1 dB | 0.07 | 0.30 | 0.37 | 0.12 |
| 18 dB step error at 600 MHz, absolute | at most 1 dB | 0.00 | 0.29 | 0.45 | 0.25 |
| 24 dB step error at 600 MHz, absolute | at most 1 dB | 0.24 | 0.59 | 0.28 | 0.08 |
| Insertion loss at 1.2 GHz, 0 dB setting | at most 2.5 dB | 1.59 | 1.39 | 2.16 | 1.74 |
| S21 flatness, 50 MHz to 1.2 GHz, worst setting (stretch, unmet) | at most 1 dB | 1.11 | 1.06 | 1.09 | 1.11 |
| IIP3 at 1 GHz, 0 dB setting | at least +20 dBm | +36.4 | +37.6 | +33.8 | +36.4 |
| IIP3 at 1 GHz, 6 dB setting | at least +20 dBm | +40.9 | +41.8 | +37.6 | +41.3 |
| IIP3 at 1 GHz, 12 dB setting | at least +20 dBm | +40.8 | +41.9 | +36.0 | +41.8 |
| IIP3 at 1 GHz, 18 dB setting | at least +20 dBm | +39.1 | +41.1 | +33.6 | +39.8 |
| IIP3 at 1 GHz, 24 dB setting | at least +20 dBm | +37.4 | +40.2 | +31.9 | +37.1 |
| IIP3 at 1.2 GHz, worst setting (stretch) | at least +26 dBm | +37.2 (1) | +39.8 (1) | +31.8 (1) | refused (1) |
| IIP3 at 1 GHz, worst lossy setting, every mismatch sample | at least +20 dBm | +37.0 | n/a | n/a | n/a |
| Input P1dB, 0 dB setting | at least +6 dBm | +16.0 | +16.0 | +16.0 (2) | +16.0 |
| Input P1dB, 6 dB setting | at least +6 dBm | +16.0 | +16.0 | +16.0 | +16.0 |
| Input P1dB, 12 dB setting | at least +6 dBm | +16.0 | +16.0 | +16.0 | +16.0 |
| Input P1dB, 18 dB setting | at least +6 dBm | +16.0 | +16.0 | +16.0 | +16.0 |
| Input P1dB, 24 dB setting | at least +6 dBm | +16.0 | +16.0 | +16.0 | +16.0 |
| Quiescent current from VDDH and VDD together, worst setting | at most 10 uA | 7.70 | n/a | n/a | n/a |
| Settings that the clocked decoder sets within 1 dB, of 5 | at least 5 | 5 | n/a | n/a | n/a |
| Worst step error of the clocked whole circuit at 600 MHz | at most 1 dB | 0.23 | 0.58 | 0.42 | 0.27 |
| Step error of the reset setting after VDDH and then VDD ramp up | at most 1 dB | 0.19 | 0.53 | 0.28 | 0.13 |
| Trimmed IIP3 above the model's worst code, 12 dB setting (unmet) | at least 6 dB | 3.94 | n/a | n/a | n/a |
| Model IIP3 against transistors, trimmed code, 12 dB setting, absolute | at most 3 dB | 1.60 | 2.72 | 1.19 | 1.03 |
| Model IIP3 against transistors, worst code, 12 dB setting, absolute | at most 3 dB | 0.79 | 0.99 | 0.72 | 0.84 |
| Mismatches of the self-checking decoder bench | at most 0 | 0 | n/a | n/a | n/a |
| Unknown decoder outputs after reset | at most 0 | 0 | n/a | n/a | n/a |
| Worst setup slack of the routed decoder, slow and fast | at least 0 ns | 14.56 | n/a | n/a | n/a |
| Worst hold slack of the routed decoder, slow and fast | at least 0 ns | 0.14 | n/a | n/a | n/a |
| Routing violations of the decoder | at most 0 | 0 | n/a | n/a | n/a |
| Largest hv gate-to-source or gate-to-drain voltage, +6 dBm at 1 GHz, every setting | at most 3 V | 2.51 | 2.71 | 2.36 | 2.73 |
| Largest hv gate-to-source or gate-to-drain voltage, +6 dBm at 50 MHz, every setting | at most 3 V | n/a | 2.75 | n/a | 2.77 |
| Least loss during each change of step, less the loss of its lower end setting | at least -1 dB | -0.02 | -0.02 | -0.02 | -0.02 |
| Largest hv gate-to-source or gate-to-drain voltage while the clocked decoder changes step | at most 3 V | 2.51 | 2.74 | 2.29 | 2.74 |
| Largest hv gate-to-source or gate-to-drain voltage during power-up, VDDH then VDD | at most 3.3 V | 2.66 | 2.90 | 2.49 | 2.86 |

(1) signoff gives this row no figure, because the reading is refused at ff_hot: at the
lower of the two levels IM5 lies 25.7 dB under the weaker IM3 product, against the 26 dB
that the reading needs. The other three figures are read from each corner's `twotone`
post log of the same run.

(2) Input P1dB is +16.0 dBm where a setting does not compress by 1 dB up to +16 dBm, the
top of the `compress` sweep, which holds each level for 20 ns, before the port bias
settles to the rectified current. With each level held until the bias has settled (`make
compress-settled` of 6627efe and, at ff_hot_low, 81d6a38, a design sweep outside CI,
schematic blocks with the extracted array and bypass, 0 and 24 dB settings at ss_hot and
at the two VDDH 3.0 V crossings ss_cold and ff_hot_low), the worst input P1dB measured is
+15.0 dBm, in the 0 dB setting at ss_hot, interpolated between +14 and +16 dBm: there the
ports' DC level rises by up to 0.75 V at +16 dBm and cuts the on switches' gate drive. The
24 dB setting settled at ss_hot only up to +12 dBm, where it is compressed by 0.144 dB, so
its settled P1dB there is known only to be at least +12 dBm. At ff_hot_low the 0 dB
setting is compressed by 0.93 dB at +16 dBm. The 6, 12 and 18 dB settings were not run
with settled bias. At +6 dBm every settled run is compressed by 0.025 dB or less. The
levels that did not settle within the bench's twelve runs stand in `signoff/pending`
(`settled_compression`).

The decoder, routed by the stock OpenROAD flow (`make
flow`) and timed with a 5 % derate on the flow's extracted parasitics, has a worst setup
slack of 14.56 ns and a worst hold slack of 0.14 ns over the slow and fast corners at a
20 ns clock, and no routing violation.

One binding row is unmet and stands in `signoff/pending` with its attempts: the trim gain
reads 3.94 dB against 6 dB, because the trim does not straddle the cancellation point on
the drawn array (`trim_span` in `signoff/pending`). Two stretch rows are unmet: S21
flatness (1.06 to 1.11 dB against 1 dB) and the 1.2 GHz IIP3, which has no figure at
ff_hot. Every other row is met at every corner. No operating point of this run came from
ngspice's transient fallback.

`signoff run signoff/ruflex.toml` also plants three faults. A decoder that completes a
change on one edge fails `logic_bench`, the bypass shunt's gate resistor moved to the
series switches' driver fails `insertion_loss` at every corner, and the 12 dB weight-4
segment's gate resistor fed from the series base driver fails `model_error_worst`.

`signoff run signoff/ruflex_branches.toml` judges the drawn array on its own: DRC in the
kit's deck, LVS against the schematic, the 24 dB branch's loss at 600 MHz between 50 Ohm
ports (25.0 to 26.1 dB) and the planted missing-unit fault. `signoff run
signoff/ruflex_bypass.toml` does the same for the drawn bypass, whose row is its on-state
loss at 1.2 GHz between 50 Ohm ports with its gates driven through their resistors (0.45
to 1.5 dB). The datasheet is `doc/datasheet.rst`. The layouts are in
`doc/ruflex_branches_layout.png` and `doc/ruflex_bypass_layout.png`, rendered by
`make layout-png`.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN, RFOUT | analog | 50 Ohm ports, biased at VB inside. Each must be AC-coupled on the board by 1 nF. The macro's figures assume 0.2 Ohm of ESR and 0.5 nH of ESL in each coupling path (`benches/board.spice`), and the 0 dB setting's S11 at 1.2 GHz relies on that inductance: without the board parts it is about 1.8 dB worse (`make breakdown` on the extracted array and the schematic bypass, before the cascoded level shifters; design notes) |
| VDDH | supply | switch drive and RF bias, 3.0 to 3.6 V, rising in 100 us or longer |
| VDD | supply | logic, 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| CLK | input | STEP and TRIM are taken on the rising edge |
| RST_N | input | asynchronous, active low: 24 dB with every trim code at 4. Hold it low while VDD rises, and again after any loss of VDD: the decoder's registers come up unknown, and without a reset a wrong switch pattern can stand until STEP changes |
| STEP[2:0] | input | 0 to 4 select 0, 6, 12, 18, 24 dB; 5 to 7 select 24 dB |
| TRIM6[2:0] to TRIM24[2:0] | input | trim segments of each branch's series switch, code 4 is nominal |

## Operation

A change of step takes two consecutive rising edges of CLK. The first edge takes STEP,
turns the new branch's shunt switches on and the old series path off. The second edge
turns the old shunt switches off and the new series path on, so the output never passes
through less loss than both end settings. Each gate sits behind an rhigh resistor sized for
at least 20 ns at ff_hot. The slowest gate, the 24 dB series base, settles with a time
constant of 58 ns at sf_cold (122 ns to within 10 % of its level), so the two edges of a
change must be at least 240 ns apart. CLK may stop once a change has completed, and must be
stopped for the quiescent current figure. A STEP that changes between the two
edges is taken after the change in progress.

VDD must rise before or with VDDH, and VDDH must take 100 us or longer to rise. VB
(0.3 VDDH) and the cascode biases of the level shifters follow VDDH, but the RF nodes reach
VB only through the bias feeds and the 1 nF board capacitors, with a time constant of about
20 us. A faster VDDH would leave an on switch with up to VDDH across its oxide. With VDDH
alone both inputs of every shifter are low, the shifters hold the state they powered up in,
and a reset held low takes effect when VDD arrives. The RF nodes settle to VB within about
150 us of the end of the VDDH ramp.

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

The clean-clone `.ci/run` above took 35 min 41 s of wall time and 166 CPU-minutes in all
(9840 s of user and 136 s of system time under `/usr/bin/time -v`, 8 jobs on 8 cores,
nothing else running): the tests, the build, the trim search at tt ahead of signoff,
46 CPU-seconds for `signoff/ruflex_branches.toml`, 18 for `signoff/ruflex_bypass.toml` and
156 CPU-minutes (9249 s user, 99 s system, 1558 s wall) for `signoff/ruflex.toml`, within
the 180 CPU-minutes that a 2-core CI machine allows. Clean-clone runs of 6627efe, 81d6a38
and f772624, with the same circuits and decks and the same figures, took 132, 149 and
145 CPU-minutes for `signoff/ruflex.toml`. On the machine of 2026-12-25 (Debian 13) the
same circuits and decks, with the same results table, took longer: 215 CPU-minutes for
`signoff/ruflex.toml` in a clean-clone run of 047a0e7 with 8 jobs (12759 s user, 128 s
system, 2050 s wall), and 234 CPU-minutes in a clean-clone run of 08fd683 held to 2 cores
by `taskset` (13875 s user, 145 s system, 7523 s wall), where the whole `.ci/run` took
2 h 16 min. Both are over the budget of 180 CPU-minutes and 120 minutes on 2 cores
(`ci_cpu_budget` in `signoff/pending`). A third clean-clone run that day, of 794cb39 with
8 jobs, took 159 CPU-minutes (9406 s user, 109 s system, 1612 s wall) and 37 min 52 s in
all, so the same work has taken 132 to 234 CPU-minutes on this machine. In the 8-job run the benches took 8 to 72 %
longer than in the table below (twotone 43.2 minutes, mismatch 28.4, compress 26.6),
while the trim search, which runs alone ahead of signoff, took 7.4 minutes as before.
The cause was not found.
`make signoff` prints the CPU of each configuration with
`/usr/bin/time`. Each bench's ngspice runs, timed from their log files and summed over
corners and samples, took the minutes below, 162 in all.

| Bench | Runs | Minutes |
|---|---|---|
| function | 4 corners | 27.5 |
| twotone | 4 corners | 26.9 |
| startup | 4 corners | 25.1 |
| compress | 4 corners | 18.0 |
| mismatch | 8 samples at tt | 16.5 |
| model | 4 corners | 14.6 |
| model, under the segment-gate fault | 4 corners | 13.4 |
| trim search (`make trim-codes`) | tt | 7.6 |
| sparam | 4 corners | 3.7 |
| quiescent | tt | 3.1 |
| sparam, under the bypass-gate fault | 4 corners | 3.0 |
| hvgate | sf_cold, ff_hot | 1.5 |
| flow (OpenROAD) | one run | 1.3 |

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
| `signoff/` | configurations of the whole circuit and the drawn array, the cells and benches that `sweeps/crossings.toml` shares with the main configuration (`ruflex.common.toml`), the locked limits and the pending list |
| `sweeps/` | configuration of the corner crossings, kept out of CI |
| `doc/` | design review table, design notes, datasheet and its plots |

Open items are listed in `signoff/pending`, which CI prints.
