# Ruflex

Ruflex is a step attenuator hard macro in IHP SG13G2 for an automotive broadcast tuner. It
sits between the antenna input and the LNA and sets 0, 6, 12, 18 or 24 dB of loss in a
50 Ohm system from 50 MHz to 1.2 GHz. Each lossy step is its own Pi branch of rppd
resistors and sg13_hv_nmos switches, sized so that the third-order distortion current of
the series switch cancels that of the two shunt switches. The 0 dB step is a T bypass. A
small SystemVerilog decoder in sg13g2_stdcell drives the switches through level shifters
to the 3.3 V domain.

```
            +---- S1 ---- MID ---- S3 ----+            bypass (0 dB)
            |              |              |
            |             S2 -> SRI       |
 RFIN ------+-----------------------------+------ RFOUT
            |  R2+M2 -> SRI   R1/2+M1+R1/2   R3+M3 -> SRO     branch 6
            |  (same for branches 12, 18 and 24)
 SRI, SRO: shunt return nodes, each a return capacitor to VSS
 VB = VDD through an rhigh low-pass, fed by rhigh to RFIN, RFOUT, MID, SRI and SRO
 CLK RST_N STEP[2:0] TRIMn[2:0] -> decoder (1.2 V) -> 21 level shifters (VDDH)
   -> one rhigh gate resistor per switch (27) -> gates
```

## Results

The table below is from the first landing (schematic, first-cut gate networks, 40 dB IM5
rule). It has not been regenerated since the gate networks were resized and the branch array
was drawn; the last signoff run and its open rows are in `doc/design_notes.rst` and
`signoff/pending`.

All figures are from the schematic (xschem netlists with the kit's junction areas and
drawn wire-load estimates, no layout yet), taken from one `signoff run signoff/ruflex.toml`
on 2026-12-23 at the four locked corners. The decoder figures come from Icarus and the
OpenROAD flow. A dash marks a figure that the run did not produce.

| Figure | Limit | tt | sf_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| S11, 0 dB, 50 MHz to 1.2 GHz | at most -12 dB | -15.1 | -14.6 | -15.6 | -15.0 |
| S11, 6 dB | at most -12 dB | -18.9 | -19.0 | -18.7 | -17.8 |
| S11, 12 dB | at most -12 dB | -19.5 | -19.4 | -17.0 | -18.2 |
| S11, 18 dB | at most -12 dB | -18.0 | -17.8 | -15.3 | -17.5 |
| S11, 24 dB | at most -12 dB | -16.7 | -16.5 | -14.4 | -16.4 |
| Step error at 600 MHz, 6 dB | at most 1 dB | 0.07 | 0.15 | 0.33 | 0.06 |
| Step error, 12 dB | at most 1 dB | 0.04 | 0.12 | 0.54 | 0.09 |
| Step error, 18 dB | at most 1 dB | 0.11 | 0.15 | 0.55 | 0.18 |
| Step error, 24 dB | at most 1 dB | 0.13 | 0.17 | 0.55 | 0.21 |
| Insertion loss at 1.2 GHz, 0 dB | at most 2.5 dB | 1.60 | 1.43 | 2.26 | 1.67 |
| IIP3 at 1 GHz, 0 dB | at least +20 dBm | +38.4 | +39.0 | +34.3 | +37.9 |
| IIP3, 6 dB | at least +20 dBm | +41.0 | +41.4 | +32.6 | +40.9 |
| IIP3, 12 dB | at least +20 dBm | +41.6 | +42.4 | +29.3 | +42.6 |
| IIP3, 18 dB | at least +20 dBm | +40.8 | +43.9 | +27.9 | - (1) |
| IIP3, 24 dB | at least +20 dBm | +37.2 | - (1) | +26.0 | +38.4 |
| IIP3, 12 and 24 dB, 8 mismatch samples | at least +20 dBm | +36.8 worst | | | |
| Input P1dB, every setting | at least +6 dBm | +16 (2) | +16 (2) | +16 (2) | +16 (2) |
| Quiescent current, CLK stopped | at most 10 uA | 0.78 | | | |
| Settings set by the clocked decoder | 5 of 5 | 5 | | | |
| Step error of the clocked whole circuit | at most 1 dB | 0.16 | 0.13 | 0.61 | 0.22 |
| Step error of the reset setting after power-up | at most 1 dB | 0.13 | 0.16 | 0.56 | 0.21 |
| Decoder testbench mismatches, unknown outputs | 0, 0 | 0, 0 | | | |
| Flatness of S21 (stretch) | at most 1 dB | 1.41 | 1.35 | 1.56 | 1.56 |
| IIP3 at 1.2 GHz, 24 dB (stretch) | at least +26 dBm | +37.5 | - (1) | +25.9 | - (1) |

(1) The IM5 rule refused the figure: fifth-order products lay less than 40 dB under the
IM3 products, so the IM3 reading is not taken as third order. Read as third order it gives
+43.9 dBm (18 dB at ff_hot) and +42.3 dBm (24 dB at sf_cold). These rows stand in
`signoff/pending`, and `doc/design_notes.rst` records the attempts.

(2) No setting compresses by 1 dB up to +16 dBm, the top of the sweep.

The decoder, routed by the stock OpenROAD flow (`make flow`) and timed with a 5 % derate
on the flow's extracted parasitics, has a worst setup slack of 14.56 ns and a worst hold
slack of 0.14 ns over the slow and fast corners at a 20 ns clock, and no routing
violation. The model and trim rows are not built yet and stand in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN, RFOUT | analog | 50 Ohm ports, AC-coupled on the board (1 nF), biased at VB inside |
| VDDH | supply | switch drive, 3.0 to 3.6 V |
| VDD | supply | logic and RF bias, 1.08 to 1.32 V |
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
about 21 ns at ff_hot, and the slowest gate network has 51 ns at sf_cold, so the two edges of
a change must be at least 210 ns apart. CLK may stop once a change has completed,
and must be stopped for the quiescent current figure. A STEP that changes between the two
edges is taken after the change in progress.

VDD must rise before or with VDDH. With VDDH alone the level shifters hold whatever state
they power up in, and reset takes effect when VDD arrives. The RF nodes settle to VB
through the bias feeds and the 1 nF board capacitors within about 250 us of power-up.

The series switch of each branch is a fixed base of 3/4 of its nominal width plus three
segments of 1/16, 2/16 and 4/16, set by the TRIM pins. The committed codes in
`trim/codes.toml` are read by every bench.

## Running it

The project needs the `signoff` command, which is this project's sign-off: it runs the
benches at every corner and judges each figure against the locked limits. Only its last
line SIGNOFF PASS means signed off. It also needs ngspice, xschem, Yosys (with read_slang),
Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with the packages
in `requirements.txt`.

Set up and run the whole circuit at the typical corner with its results table (about 20
minutes on 8 cores; the table lands in `build/main/spec/table.md`):

    make main

Set up and run the tests (pytest on the measurements, then `signoff run` on every row):

    make test

One bench at one corner while designing: `make sim BENCH=twotone CORNER=ss_hot`.
`make logic` runs the decoder's self-checking testbench in Icarus, and `make flow` takes
the decoder through the stock OpenROAD flow and times it at the slow and fast corners.
`make trim-sweep`, `make s11-sweep` and `make im3-slope` run the design sweeps recorded in
`doc/design_notes.rst`.

The whole `.ci/run` (pytest, build and `signoff run`) took 33 minutes of wall time and
254 minutes of CPU on an 8-core machine on 2026-12-23, against an aim of 30 minutes. The two-tone runs (about 20 minutes of
CPU a corner) and the whole-circuit and start-up benches with the decoder on transistors
(about 10 minutes each a corner) take most of it. A 2-core machine needs well over an
hour and a half.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bypass, branch array, bias network, return capacitors, level shifter |
| `spice/` | top levels `ruflex_core` (analog) and `ruflex` (core and decoder), joined in SPICE |
| `rtl/`, `synth/`, `tb/` | decoder RTL, Yosys script and SPICE writer, Icarus testbench |
| `benches/` | ngspice decks, one per bench |
| `ruflex/` | Python measurements (S-parameters, two-tone IIP3, compression) and the trim file reader |
| `tests/` | pytest cases of the measurements; `tests/cases/` holds ngspice output they read |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

Open items are listed in `signoff/pending`, which CI prints.
