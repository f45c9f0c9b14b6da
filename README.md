# eqtia

Hard IP: a two-range optical receiver front end on IHP SG13G2 at 1.2 V (1.08 to
1.32 V, 0 to 100 C) for 850 nm short-reach links at 1 Gb/s. An on-chip
n-well/p-substrate photodiode feeds an inverter TIA with a switched rppd feedback
resistor (60 dBohm fast range, 74 dBohm high-gain range); a replica TIA on a
300 fF dummy sets the reference; a CTLE with two cap_cmim-trimmed zeros (a slow
and a fast RC branch across its pair's sources) that cancel the photodiode's
substrate-diffusion tail takes their difference; a resistive
post-amplifier drives the differential output; an offset loop (6-bit current
DAC, preamplified latch comparator, successive-approximation logic in
SystemVerilog) centres the output.

```
             +-----------+  vt   +------------------+  ve   +-----------+
 PD  o-------| TIA       |------>| CTLE             |------>| post-amp  |---+--o OUTP
 (300 fF)    | inverter, |       | NMOS pair, Rs||  |       | resistive |---|-+o OUTN
             | rppd RF,  |  vr   | slow RC||fast RC |       | loads     |   | |
 dummy 300fF-| replica   |------>| between sources, |       +-----^-----+   | |
             +-----^-----+       | 3-bit trim, both |             |idac    | |
                   |HG           +------^-----------+      +------+-----+  | |
 IBIAS o--[bias]--all blocks            |EQ[2:0]           | 6-bit IDAC |<-+-+-[comp]--+
 CLK o-------------------------------------------------------------------------|--------+
 CAL o---->[ SAR logic (SystemVerilog, d_cosim) ]--DAC[5:0]--> idac ; DONE o<--  decision
```

## Results

The core (TIAs and CTLE) is drawn; the sign-off simulates its **extracted
layout** (Magic's capacitance extraction, each transistor's fingers merged
into one device at the kit's pre_layout=1, layout/fingers.py) with the other
blocks as **schematics**; no figure comes from a model. signoff labels these
rows "on the schematic" because every cell but core is one. Each cell below:
extracted core, this design, from the `signoff run` of CI on a fresh clone
with an empty HOME of the design's commit (`bash .ci/run`, 1121 s on 8
cores beside another record), which ended SIGNOFF OPEN on signoff/eqtia.toml
with only model_bw open (signoff/core.toml and
signoff/blocks.toml SIGNOFF PASS). docs/datasheet.md has every figure with its run, the
schematic's beside it, the trim and both eyes at every code, the crossings and
the record on Magic's RC extraction.

| figure (bench) | row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Z(100 MHz), fast, dBohm (ac) | 58.5-61.5 | 60.08 | 61.23 | 60.94 | 58.82 |
| Z(100 MHz), high gain, dBohm (ac) | 72.5-75.5 (project) | 73.89 | 75.12 | 74.75 | 72.66 |
| bandwidth, fast, MHz (ac) | >= 700 | 1104 | 792 | 871 | 1211 |
| bandwidth, high gain, MHz (ac) | >= 150 | 236.3 | 233.1 | 217.0 | 245.7 |
| input noise, fast, uA rms (noise) | <= 0.8 | 0.451 | 0.385 | 0.446 | 0.477 |
| TIA phase margin, fast / high, deg (stb) | >= 50 | 69.4 / 99.2 | 61.2 / 90.0 | 64.2 / 96.9 | 75.3 / 100.1 |
| replica phase margin, deg (stb) | >= 50 | 68.4 | 59.6 | 62.9 | 74.6 |
| eye, PRBS7 1 Gb/s, %, no bit error (eye) | >= 55, 0 | 92.74 | 91.46 | 92.88 | 90.89 |
| eye, PRBS15 1 Gb/s, % (eye, by superposition) | >= 70 (project) | 88.25 | 85.12 | 85.74 | 84.22 |
| trim's EQ code; tail, % (eye; stretch +-3) | | 3; +4.59 | 1; +4.72 | 2; -4.55 | 4; +4.95 |
| q_eye (eye; stretch >= 7) | | 5.81 | 6.65 | 5.52 | 5.29 |
| supply current, mA (power) | <= 14 at tt | 9.61 | 3.29 | 5.53 | 19.53 |
| start-up settle, ns (power) | <= 1000 | 221 | 262 | 312 | 162 |

Offset at tt over 30 seeds after calibration (extracted): mean -0.042 mV,
-0.443 / +0.360 mV at 3 sigma, code margin 17 or more.

Open (signoff/pending): the model's bandwidth agreement (model_bw), the model
and its fault, and the stretch rows on the model (eye_2g_model, tail_model);
the trim's code within 1.5 points of both eyes' best at every corner (met for
PRBS7; PRBS15 at ss_cold 3.31 points under its best, `make eye-vs-code`); the
core's supply drop of 5 mV or less at ff_cold on Magic's RC extraction (7.57
mV, open after three recorded attempts; met at tt and ss_cold). Stretch rows
not met at any corner: q_eye (7; 5.29-6.65) and tail_trim (+-3%; the
largest residual 20-300 ns after an edge is 4.5-5.0% at the trim's code).
The trim's range is centred: tt keeps code 3, the corners 1 to 4 and the
crossings 1 to 6 (`make crossings`).

## Pins

| pin | dir | level | what |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | one supply; VSS is also the photodiode's substrate |
| PD | in | ~0.6 V | photodiode cathode (n-well); anode is the substrate |
| OUTP, OUTN | out | CM ~VDD-0.3 V | differential output, rises on OUTP with light; load 100 fF each |
| HG | in | CMOS | range: 0 = fast (60 dBohm), 1 = high gain (74 dBohm) |
| EQ2..EQ0 | in | CMOS | equalizer trim, code 0..7: scales both zeros (they fall as the code rises); the trim keeps 1 to 4 over the corners and 1 to 6 over the crossings, 3 at tt |
| CAL | in | CMOS | low for >= 4 CLK cycles: logic reset, DAC at mid code 100000, DONE 0; the rising edge starts a calibration; the code holds while CAL stays high. **Hold the light steady at the data's mean from CAL's rise until DONE, and calibrate again after any change of HG or of the mean light** (the calibration cancels the output offset that the mean light itself makes, and that offset scales with the range) |
| DONE | out | CMOS | 1 once the calibration is done, until the logic resets |
| CLK | in | CMOS | 50 MHz calibration clock; the comparator's clock stops once DONE rises |
| IBIAS | in | ~0.5 V | 100 uA into an NMOS diode |

## Use

On a fresh machine of this kind (the tools below installed), from the root:

    make eye                      # builds the netlists and the logic, runs the eye bench at tt
    python3 -m pytest -q tests    # the tests of the Python code (CI runs this command)

The datasheet is docs/datasheet.md; the design review table docs/review.md; the
design failures met, with cause and fix, docs/design-notes.md.

`make` alone builds every view from source: `make netlist` (xschem netlists of
the cells), `make rtl` (the logic, compiled for ngspice's d_cosim), `make layout`
(the core's GDS from layout/core.tcl, and its extracted netlist with the fingers merged). The
cells' schematics (xschem/*.sch) are the sources: open and edit them in
xschem. `bash .ci/run` is the whole
CI: installs the Python packages, builds, tests, and runs `signoff run` on each
configuration in signoff/. Records too long for CI are make targets, with their
results in the datasheet: `make eye-vs-code` (the PRBS7 and PRBS15 eyes at every EQ code),
`make crossings`, `make offset-light` (calibration under mean light over 30
seeds), `make eye-seeds`, `make eye-range-corners`, `make device-cap` (what
Magic's extraction carries of one drawn device's gate capacitance), `make
rc-record` (the core on Magic's RC extraction: supply drop, offset shift, ac
rows).

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of
machine (`signoff help`); it is not part of this repository. `signoff run
signoff/eqtia.toml` runs every bench at the corners of the locked limits
(signoff/eqtia.limits.toml, an equal copy of the specification's) and judges
every row. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints: each row there is a figure not yet met or a
part not yet built, with its reason.

Tools it calls: ngspice 45 (with OSDI), xschem, Magic and KLayout (with its
Python module, for the layout), Icarus Verilog, GNU make,
OpenROAD-flow-scripts at $FLOW_HOME (with Yosys and OpenROAD), Python 3 with
numpy and scipy (CI installs them with pip), and the IHP SG13G2 kit under
$PDK_ROOT.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells (tia, ctle, core, postamp, idac, comp, bias) as xschem schematics and symbols, drawn and edited in xschem |
| layout/ | core.tcl, the core drawn on the kit's Magic generators; extblock.py adds the resistors' EXTBlock layer to its GDS; fingers.py merges each transistor's fingers in Magic's extraction into one device at pre_layout=1, the netlist the benches simulate (`make layout`, into build/); devcap.tcl draws one inverter NMOS and PMOS with core.tcl's procs (`make device-cap`) |
| spice/ | eqtia.spice (the top level, hand-written) and sar.spice (the logic's d_cosim wrapper with its kit cells) |
| rtl/ | sar.sv, the calibration logic; rtl/bench/tb_sar.sv, its self-checking bench |
| flow/ | the logic through the kit's stock OpenROAD flow (run.sh, config.mk, constraint.sdc) |
| benches/ | the ngspice decks of signoff's benches, the bench photodiode, block benches, devcap.spice (`make device-cap`); crossings.toml, the crossing corners (`make crossings`, outside CI) |
| eqtia/ | Python: waveform reading, PRBS7 and PRBS15, eye, long-pattern eye by superposition of step responses (stepeye), trim tail (largest residual against fitted final levels), noise shares, the eye bench, the supply's operating-point bench (opsupply) and the RC record's table (rcrecord) |
| tests/ | pytest; tests/cases holds the inputs the tests use |
| signoff/ | eqtia.toml (the whole circuit, extracted core), eqtia.limits.toml (locked copy), core.toml (the drawn core, kind analog), blocks.toml (block rows read from device parameters, schematic), pending; long/ holds offset_light.toml (`make offset-light`), core_op.toml and core_rc.toml (`make rc-record`) and devcap.toml (`make device-cap`), all outside CI |
| docs/ | datasheet, design notes, design review table, plots (docs/plots.py draws them from a sign-off run; layout_png.py draws the core's layout from its GDS) |
