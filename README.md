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

RESULTS_TABLE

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
through less loss than both end settings. The gates sit behind 20 kOhm, so the CLK period
must be at least 120 ns while a step changes. CLK may stop once a change has completed,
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

Set up and run the whole circuit at the typical corner with its results table:

    make main

Set up and run the tests (pytest on the measurements, then `signoff run` on every row):

    make test

One bench at one corner while designing: `make sim BENCH=twotone CORNER=ss_hot`.
`make logic` runs the decoder's self-checking testbench in Icarus, and `make flow` takes
the decoder through the stock OpenROAD flow and times it at the slow and fast corners.
`make trim-sweep`, `make s11-sweep` and `make im3-slope` run the design sweeps recorded in
`doc/design_notes.rst`.

SIGNOFF_TIME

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
