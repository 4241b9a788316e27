# north-chop

north-chop is the I-channel downconversion interface of a PCS 1900
direct-conversion receiver on IHP SG13G2, from a 1.2 V supply (1.14 to 1.26 V,
-20 to 85 C). A double-balanced Gilbert mixer drives the virtual ground of a
transimpedance amplifier. Its DC current comes from a common-mode load whose
two PMOS sources are commuted between the outputs at 122.5 MHz (LO/16), which
moves their 1/f noise and mismatch to the chopper frequency. A 6-bit R-2R trim
beside the load nulls the output offset, and a StrongARM comparator with an
input swap senses its sign for a successive-approximation calibration.

The IP drives its own quads. lo_drive receives LIP and LIN in two matched
inverters locked complementary by cross-coupled devices, so that both LO
phases follow the pins' crossing, and overlaps them high through a
cross-coupled NOR stage, so that the gm pair keeps its headroom through every
LO crossing. chop_drive receives CIP and CIN through two identical select
gates and overlaps the chopper phases low for the PMOS switches in a
cross-coupled NAND stage. It takes the chopper from its pins (CHSEL low) or
from a divide-by-16 of the LO (CHSEL high), whose duty does not depend on the
pins. In pin mode every divider node is held at VDD and the divider's clock is
gated off.

```
 LIP/LIN 1960 MHz --> [ lo_drive ] --LOP/LON--+      +--CHP/CHN-- [ chop_drive ] <-- CIP/CIN, CHSEL
                           |                  |      |                  ^
                           +------ LOC -------|------|------------------+
                                              v      v
RFP/RFN --> [ mixer: gm pair + quad ] ==OP/ON==+== [ chop_load: PMOS sources + quad + CMFB ]
                                               |== [ trim: 6-bit rppd R-2R ] <-- T0..T5
                                               |
                                               +==> [ tia: ota, Rf || Cf ] ==> OUTP/OUTN
                                                                         |
                    CMPCLK, SWAP --> [ comparator: RC, swap, StrongARM ] <+
                                                   |
                                                   +--> CMPQ
IBIAS --> [ bias ] --> every block
```

The pins of the channel are listed below. The clock drive has its own supply
pin, VDDC, and its current is part of the supply current. The clock pins
swing to VDDC.

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFP, RFN | in | AC coupled | RF input, 1930 to 1990 MHz, from a 100 ohm differential source |
| LIP, LIN | in | 0 to VDDC | LO, 1960 MHz, complementary; the phases follow their crossing |
| CIP, CIN | in | 0 to VDDC | chopper clock, 122.5 MHz, synchronous with the LO, complementary; used with CHSEL low |
| CHSEL | in | CMOS | chopper from CIP (low) or from LO/16 (high) |
| IBIAS | in | 20 uA | reference current into the pin |
| T0 to T5 | in | CMOS | trim code, 32 at reset |
| CMPCLK, SWAP | in | CMOS | comparator strobe and input swap, from the SAR logic |
| CMPQ | out | CMOS | comparator decision, 1 for OUTP above OUTN at SWAP = 0 |
| OUTP, OUTN | out | VCM +/- 0.2 V | baseband output, each loaded by 1 pF |
| VDD, VDDC, VSS | supply | 1.14 to 1.26 V | VDDC feeds lo_drive and chop_drive |

The OTA (with its CMFB) and the chopped load are drawn (layout/ota.py,
layout/chop_load.py) and simulated from their extracted netlists in every
channel bench. The mixer, trim, comparator and bias are simulated from their
schematics. A real-number SystemVerilog model of the channel (model/) takes
its parameters from block runs at each corner. At start-up the SAR logic
(rtl/sar_trim.sv), clocked by the chopper clock, searches the trim code twice, with the
comparator inputs straight and swapped, and applies the mean code.

The datasheet, doc/datasheet.rst, is generated from the signoff runs by
`make datasheet`. The committed one was written from the runs of the
clean-clone CI run of 40155d1, copied into build/signoff with the GDS files
that run drew, from `make duty` run at tt in the working tree on the circuits
and benches of 6cc9010, and from the VDDC runs of `make crossings` in the
same working tree (section 1.7). The circuits are those of 5d06eae.

## 1 Results

The figures below come from one clean-clone CI run of commit 5d06eae
(`.ci/run` with an empty HOME), which ran `signoff run` on
signoff/northchop.toml, signoff/ota.toml and signoff/chop_load.toml. A
clean-clone run of the previous landing, 55cb9ff, ran beside it on the same
machine, so that their CPU could be compared (section 1.5), and both ran
about twice as slowly as alone. ota and chop_load ended SIGNOFF PASS.
northchop ended SIGNOFF FAIL, because one project row, lo_drive's own duty
error over the mismatch samples (0.59% against 0.5%), was missed; that row
is now in `signoff/pending` with the three rows of the Q channel, so the
same figures end SIGNOFF OPEN. The Source column says whether a figure was
simulated on transistors (the ota and chop_load extracted, the other blocks,
lo_drive and chop_drive included, schematic), computed by the model, or
estimated. Every clock figure was taken with the bench's clock defects, their
duty errors in the sense that adds to the drive cells' own (section 1.1).
Offset figures span five fixed-seed mismatch samples at each corner, and
loop, start-up and chop figures both temperature ends of each corner. The
OTA gain row alone comes from the clean-clone CI run of 40155d1, whose
ota_loop bench reads the OTA's gain in its TIA loading (below the table);
every other row of that run reads as in the run of 5d06eae (section 1.5).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | >= 18 | 23.89 | 24.77 | 22.66 | transistors | met |
| Conversion gain at typical (dB) | >= 18 | 23.89 |  |  | transistors | met |
| Supply current at typical, drive cells included (mA) | <= 7 | 6.54 |  |  | transistors | met |
| Input noise at 100 kHz (nV/rtHz) | <= 8 | 5.00 | 4.56 | 5.81 | estimate, load term from the model, OTA term with the running noise gain, quads' own 1/f left out | met |
| Model gain against transistors (dB) | <= 1 | 0.573 | 0.389 | 0.527 | model and transistors | met |
| Chopping attenuation at 100 Hz, pin mode (dB) | >= 10 | 31.64 to 31.80 | 31.80 to 31.83 | 31.62 to 31.78 | model, eps from transistors | met |
| Chopping attenuation, stretch (dB) | >= 20 (stretch) | 31.67 | 31.83 | 31.62 | model | met, stretch |
| OTA gain in TIA loading (dB) | >= 60 | 67.84 to 74.29 | 68.53 to 75.18 | 66.69 to 73.63 | transistors, loop gain over the feedback factor, run of 40155d1 | met |
| TIA loop phase margin (deg) | >= 55 | 75.55 to 77.60 | 77.77 to 80.32 | 73.27 to 74.33 | transistors | met |
| OTA CM loop phase margin (deg) | >= 55 | 60.84 to 62.24 | 62.98 to 64.09 | 57.95 to 59.83 | transistors | met |
| Load CM loop phase margin (deg) | >= 55 | 62.97 to 68.31 | 58.09 to 65.90 | 68.13 to 71.42 | transistors | met |
| Start-up settling (us) | <= 5 | 1.27 to 1.64 | 1.81 to 1.88 | 1.16 to 1.29 | transistors | met |
| Offset after trim, code from the model (mV) | <= 6 | 0.067 to 1.308 | 0.108 to 0.619 | 0.459 to 0.774 | transistors, code from the model | met |
| Largest trim step (mV) | <= 2 | 1.55 to 1.70 | 1.47 to 1.63 | 1.63 to 1.76 | transistors | met |
| Trim span margin (mV) | >= 0 | 40.25 to 48.24 | 35.14 to 46.33 | 44.21 to 50.15 | transistors | met |
| Offset before trim (mV) | printed | -7.83 to 6.60 | -9.52 to 5.59 | -5.77 to 7.50 | transistors | printed |
| SAR bench failures, Verilator and Icarus | <= 0 | 0 |  |  | RTL on the model | met |
| Outputs unknown after reset, Icarus | <= 0 | 0 |  |  | RTL | met |
| Setup slack, slow and fast, 5% derate (ns) | >= 0 | 3.071 |  |  | routed netlist | met |
| Hold slack, slow and fast, 5% derate (ns) | >= 0 | 0.123 |  |  | routed netlist | met |
| Route DRC and antenna violations | <= 0 | 0 |  |  | routed netlist | met |
| I/Q gain match (dB) | <= 0.2 | not built |  |  | not built | pending |
| I/Q phase error (deg) | <= 1 | not built |  |  | not built | pending |
| Q channel gain (dB) | >= 18 | not built |  |  | not built | pending |
| LO crossing at the quads, over VDD (project) | >= 0.89 |  | 0.923 |  | transistors | met |
| Running headroom, gm pair, tail, load sources (mV, project) | >= 0 |  | 29.08 |  | transistors | met |
| Chopping attenuation, divider mode (dB, project) | >= 30 | 38.76 to 39.15 | 38.62 to 39.40 | 39.24 to 39.72 | model, eps from transistors | met |
| Conversion gain, divider mode (dB, project) | >= 18 | 23.89 |  |  | transistors | met |
| Supply current, divider mode (mA, project) | <= 7 | 6.80 |  |  | transistors | met |
| lo_drive's own duty error, nominal devices (%, project) | <= 0.5 | 0.179 | 0.261 | 0.283 | transistors | met |
| lo_drive's own duty error, five samples, I and Q cells (%, project) | <= 0.5 |  | 0.280 to 0.590 |  | transistors | missed, pending |
| chop_drive's own duty error, pin mode (%, project) | <= 0.5 | 0.119 | 0.121 | 0.114 | transistors | met |
| Duty senses of the benches agree with the cells' residuals (project) | >= 1 | 1 | 1 | 1 | transistors | met |
| Divider period against 16 LO periods (ps, project) | <= 1 | 0.0001 | 0.0007 to 0.0015 | 0.0001 | transistors, samples at ss_cold and ff_hot | met |
| Chopper edges in 200 ns after a supply ramp and after CHSEL falls (project) | 47 to 51 |  | 49 and 49 |  | transistors | met |
| Chopper duty there, from its steady value (%, project) | <= 0.5 |  | 0.0009 and 0.0005 |  | transistors | met |

The ota_loop bench breaks the TIA loop between the OTA's outputs and the
feedback side, with the quads held, and reads the loop gain T at 10 Hz by
voltage and current injection, and the feedback factor, the share of the
feedback side's differential swing that reaches the OTA's inputs. The OTA's
gain in its TIA loading, into Rf and the mixer's output, is T over the
feedback factor. In the clean-clone CI run of 40155d1 (extracted ota and
chop_load, the other blocks schematic) T is 62.45 to 70.01 dB
at tt, 63.12 to 70.98 dB at ss_cold and 60.95 to 69.19 dB at ff_hot, and the
feedback factor 0.537 to 0.611, 0.536 to 0.616 and 0.516 to 0.600, lowest at
85 C. The ratio of the OTA's output to its input on the OTA's side of the
break holds the drop across the OTA's own output resistance, so it is the
OTA's gain at its own outputs, unloaded: 76.83 to 81.12, 77.09 to 81.61 and
76.44 to 80.98 dB in the same run, 0.06 to 0.31 dB below the OTA alone
(ota_open_loop, next paragraph) at the same corner and temperature.
Datasheet section 4.6 lists both readings at each corner.

The drawn blocks alone (ota.toml and chop_load.toml, in the runs of 5d06eae
and 40155d1 alike) show zero DRC errors, an LVS match, and their rows met on
the merged extraction at every corner and temperature end: the OTA's open-loop
gain at 10 Hz is 76.57 to 81.68 dB (ota_open_loop, at least 60 dB) and the
load's common-mode loop keeps 57.51 to 73.86 degrees (load_loop, at least 55
degrees).

Four planted faults are caught in the same run:

| Fault | Caught by |
|---|---|
| tests/faults/trim_leg_length.patch, one trim leg unit 57 um long | trim_table_step, 5.061 mV (at most 2) at ff_hot |
| tests/faults/chopper_drain_on_op.patch, XMW2's drain on OP in schematic and layout, so D1 stays on OP | chop_attenuation, 0.793 dB (at least 10) at ss_cold temp=-20, read with OP and ON joined because the load drove the TIA out of range |
| tests/faults/sar_cmpq_not_inverted.patch, the swapped pass uses CMPQ without inverting it | sar_bench, 11200 (at most 0) at tt |
| tests/faults/ota_dummy_drain.patch, input-pair dummies tied to the pair's drain | the OTA's LVS |

The project's own rows hold the comparator's decision sense and its swap, the
trim step against 2 Rf I_ref / 64, the largest step of the code table at DC on
nominal devices (trim_table), the final common mode after start-up, and the
figures of the clock drive in section 1.1. `signoff/pending` holds the three
rows of the Q channel, which is not built yet, lo_drive's own duty error over
the mismatch samples (two recorded attempts, section 1.1), and one
crossed-corner headroom miss of the OTA's input cascodes at fs, 1.14 V, 85 C
(-14.4 mV, make crossings, schematic), where the OTA's gain and every loop
margin are still met.

### 1.1 Clock drive

lo_drive and chop_drive are second-cut schematics in the IP, on their own
supply pin VDDC. lo_drive receives LIP and LIN in two matched inverters (0.2
um long, because the kit's length mismatch moved a minimum-length input's
duty by 0.17% a sigma) whose outputs a cross-coupled NMOS pair locks
complementary, then overlaps the phases high in a cross-coupled NOR stage and
drives the quad gates (20 transistors). chop_drive receives CIP and CIN
through two identical AOI22 select gates, overlaps the phases low in a
cross-coupled NAND stage, and drives the chopper's PMOS switches (76
transistors). Its divide-by-16 is four E-TSPC stages behind a clock gate; in
pin mode the gate holds the divider's clock, the divider's ground sits at VDD
and twelve small PMOS hold every divider node at VDD.

The bench drives the pins as a real clock source would. Each duty error takes
the sign of the drive cell's own residual at the corner (benches/ngrun.py,
DUTY_SENSE), so that the pins' error adds to the cell's own. The drive bench
prints each residual and the project row duty_sense holds the table to it.

| Pins | Source | Edges (0 to 100%) | Duty error | Skew |
|---|---|---|---|---|
| LIP, LIN | 50 ohm a line | 80 ps | 2%, LIP high 48% at tt, ss_cold and ff_hot | LIN 10 ps late |
| CIP, CIN | 100 ohm a line | 100 ps | 1%, CIP high 51% at tt, ss_cold and ff_hot | CIN 10 ps late |

The figures of the drive and of the running circuit in the run above are
listed below. The drive bench runs lo_drive into the mixer quad and chop_drive
into the chopped load with the pins' duty error in both senses and the skew
in both signs. A cell's own residual is the mean duty of the two senses less
50%, and its own error the largest distance of any run's duty from 50% beyond
the pins' own error. The overlap is the time per crossing that both quad
gates sit above VDD/2, and its gain cost is an estimate (the commutation's
fundamental with a dead zone of that width at each crossing). Zin is the
running differential resistance across OP/ON with the TIA loop open, and the
noise gain 1 + 2 Rf / Zin scales the OTA's noise term of the estimate.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| LO crossing at the quad gates, lowest of four runs (VDD) | 0.901 | 0.923 | 0.882 | schematic, drive bench |
| LO overlap above VDD/2 (ps) | 51.3 | 69.3 | 38.9 | schematic, drive bench |
| LO commutation duty, LIP high 52% / 48% (%) | 51.84 / 47.82 | 52.07 / 47.90 | 51.73 / 47.72 | schematic, drive bench |
| lo_drive's own residual / own error (%) | -0.172 / 0.179 | -0.015 / 0.261 | -0.277 / 0.283 | schematic, drive bench |
| Delay from LIP, nominal / five samples (ps) | 161.2 / 164.2 to 167.1 | 200.8 / 203.0 to 206.5 | 132.7 / 136.4 to 138.7 | schematic, drive bench |
| Phase between an I and a Q cell, five samples (deg) | 0.20 to 3.27 | 0.18 to 3.52 | 0.19 to 2.96 | schematic, drive bench |
| Chopper crossing (VDD) | 0.174 | 0.162 | 0.194 | schematic, drive bench |
| Chopper overlap below VDD/2 (ps) | 51.1 | 64.1 | 42.4 | schematic, drive bench |
| Chopper duty, 50% pins (%) | 50.00 | 50.00 | 50.00 | schematic, drive bench |
| chop_drive's own residual / own error (%) | 0.119 / 0.119 | 0.121 / 0.121 | 0.114 / 0.114 | schematic, drive bench |
| Chopper duty, divider mode, nominal / five samples (%) | 50.03 | 50.03 / 49.79 to 50.15 | 49.98 / 49.80 to 50.14 | schematic, drive bench |
| LIP, LIN, CIP, CIN, CHSEL input capacitance (fF) | 73.7/73.7/17.3/17.3/6.5 | 72.1/72.1/16.9/16.9/6.4 | 75.2/75.2/17.6/17.6/6.6 | schematic, drive bench |
| LO commutation duty in the channel (%) | 47.86 | 47.92 | 47.73 | transistors, conversion |
| Drive current, in the supply current (mA) | 2.80 | 2.55 | 3.13 | transistors, conversion |
| Supply current, pin mode (mA) | 6.54 | 5.95 | 7.18 | transistors, conversion |
| Overlap in the channel (ps) | 51.1 | 69.0 | 38.8 | transistors, conversion |
| Gain cost of the overlap (dB) | -0.44 | -0.81 | -0.25 | estimate, conversion |
| Running headroom, gm pair (mV) | 88.8 | 29.1 | 155.8 | transistors, conversion |
| Running headroom, tail (mV) | 81.7 | 86.1 | 67.3 | transistors, conversion |
| Running headroom, load sources (mV) | 99.2 | 84.8 | 91.0 | transistors, conversion |
| eps, pin mode, over the temperature ends | 0.0235 to 0.0238 | 0.0231 to 0.0233 | 0.0237 to 0.0240 | model from transistors, chop |
| eps, divider mode, over the temperature ends | 0.0035 to 0.0037 | 0.0006 to 0.0030 | 0.0022 to 0.0023 | model from transistors, chop |
| Zin across OP/ON, running / held (ohm) | 2667 / 6395 | 3670 / 8021 | 1595 / 4412 | transistors, conversion |
| Noise gain of the OTA, running / held | 2.65 / 1.69 | 2.31 / 1.60 | 3.51 / 1.91 | transistors, conversion |
| OTA noise term (nV/rtHz) | 1.54 | 1.12 | 2.56 | estimate, conversion |
| Pair flicker leak, from the duty above (nV/rtHz) | 0.88 | 0.80 | 1.01 | estimate, conversion |

lo_drive's own duty error holds within 0.5% on nominal devices at every
corner, with the pins' skew in both signs. Over the mismatch samples at
ss_cold its I cells read 0.12 to 0.33% and its Q cells 0.15 to 0.59%, so the
sampled row is missed and stands in `signoff/pending`. Two attempts are
recorded in doc/failures/lo-drive-second-cut.rst: the first locked receiver
read 0.51 to 0.96% over the samples, and the second, with 0.2 um input
devices, lighter drivers and a wider NOR pull-up, 0.28 to 0.59%. The spread
is the input devices' mismatch, about 0.2% a sigma. The cell's delay spreads
by 2.3 to 3.5 ps over the samples, against 5.9 and 8.1 ps for the first cut
at tt and ss_cold, and two cells on the same pins differ by up to 3.5 degrees
(at 0.71 degree a picosecond), against the Q channel's 1 degree. The rms
difference of the two cells' delays over these samples is 2.4 to 3.0 ps, so
a delay trim in the Q cell would need a range of about +/-9 ps (three
standard deviations) in steps of at most 0.5 ps (0.35 degree), about six
bits.

chop_drive's own duty error is 0.11 to 0.12% at every corner, almost all of
it CIN's 10 ps skew, which starts one output edge. In divider mode the
chopper period is 16 LO periods within 0.002 ps over the samples at ss_cold
and ff_hot, with a duty of 49.8 to 50.2%. At tt in divider mode the gain is
23.89 dB and the supply current 6.80 mA, of which the drive cells take 3.06
mA, against 7 mA.

With the chopper pins' 1% in the sense that adds to chop_drive's own error,
eps is 0.023 to 0.024 and the attenuation 31.6 to 31.8 dB at every corner,
where the first cut read 26.7 to 29.4 dB at tt and 23.8 to 26.1 dB at
ss_cold in the same sense. The attenuation and eps against the pins' duty
error from -5 to +5% in both modes, and the LO's commutation duty against
the LO pins' duty error, are in the datasheet (make duty, tt).

In pin mode the divider's clock is gated and every divider node is held at
VDD, so the chopper starts cleanly. In the CI run at ss_cold the chopper
made 49 edges with its steady duty (within 0.001%) in the 200 ns that began
one chopper period after a 0.3 us ramp of VDDC, and the same after CHSEL fell
at divider state 6. A mode change switches between two unrelated chopper
phases, so the period that holds it can carry one stretched pulse or a runt:
35 ps at state 6 at ss_cold. `make drive-modes` steps CHSEL at each of the 16
divider states at tt and ss_cold; its results are in section 1.7.

VDDC may sit apart from VDD. At ss, -20 C with VDD at 1.26 V and VDDC at
1.14 V, and the other way round, `make crossings` runs the conversion bench
(section 1.7).

### 1.2 Model

The model holds one module a block and reads like the equations of the
architecture: the mixer's i_d = G_c v_rf, the load's white and flicker noise
with the chopped spectrum, the trim current from the sample's own code table,
the TIA's R_f T / (1 + T) with one pole at 1 / (2 pi R_f C_f), and the
comparator's decision with its offset. Every bench that uses it runs the block
runs that set its parameters at the corner being judged, and shares no result
with another bench. The tt values below come from the CI run of 5d06eae. The
block run's G_c lies about 0.4 to 0.6 dB below what the channel's own
transients give, which is the model's gain error in section 1; the cause was
not traced.

| Parameter | Block run | tt value |
|---|---|---|
| G_c | mixer through lo_drive, 20 LO cycles at each of four RF phases, OP/ON held at VCM; the angle of G_c aligns the channel's RF phase 0 with the quads' commutation | 6.676 mS at -93.4 degrees from the pins |
| R_f, C_f | operating point of the channel and of one Cf unit | 2197 ohm, 18.19 pF |
| T | TIA loop gain at 10 Hz by double injection, quads held | 66.9 dB |
| S_w, S_f | .noise of the load alone, chopper held, at 100 Hz to 100 kHz | 17.9 and 1683 pA/rtHz (at 100 Hz) |
| eps | load through chop_drive into the channel's own TIA, chopper pins with their defects, a DC current at D1 stepped on with both signs | 2.4e-02 |
| code table | 64-code DC sweep of the sample | offset bench |
| v_cmp | the comparator's own block run | offset bench |

`make spectrum` runs a 1 MHz baseband tone through the model in time at tt and
writes build/spectrum.png. `make cal CORNER=ss_cold` runs the whole
calibration on the model with that corner's block runs and prints the codes of
both passes, the mean code and the residual. Their last runs, in the working
tree of 5551aa4 (the circuits and benches of c32e4d9, with the first-cut
drive cells), are summarised below, with `make rtl` from commit a8856ff, whose
logic and flow have not changed since. make spectrum and make cal were not
run again on the second-cut drive cells. The model is linear and noiseless in time, so the spectrum's largest
spur is its numerical floor. On nominal devices the running offset at code 32
is small, and both passes end one code below 32, because the search keeps a
code only where the output lies below zero.

| Target | Figures |
|---|---|
| make spectrum | fundamental -16.65 dBV (10 mV EMF), largest spur -207 dBc, 11 CPU seconds |
| make cal CORNER=ss_cold | offset before trim 0.61 mV, codes 31 (straight) and 31 (swapped), mean code 31, residual -0.70 mV in the model, comparator offset -0.015 mV (its own block run), 161 CPU seconds |
| make rtl | sar_rtl 0 failures in 700 cases a simulator, 0 unknown outputs, first strobe at cycle 1026; sar_flow setup slack 3.071 ns, hold slack 0.123 ns, no violation, 195 CPU seconds |

### 1.3 Calibration logic

rtl/sar_trim.sv waits 1024 chopper cycles after reset, then runs six bits a pass,
64 cycles from each code change to its strobe, the straight pass, the swapped
pass with CMPQ inverted, and applies the mean code rounded half up. The
sar_rtl bench closes it on the model in Verilator and Icarus over 700 cases a
simulator (offsets across the trim range and about 3 LSB beyond each end,
comparator offsets of both signs, a linear table and one with a 1.45 LSB carry
step) against a reference search, and runs an Icarus reset test and the
hold-off case (first strobe at cycle 1026 after reset release). The
sar_flow bench runs the stock OpenROAD flow on ihp-sg13g2 (flow/config.mk,
CORNERS = slow fast) and times the routed design at each Liberty corner with a
5% derate and the 8.16 ns clock: 244 cells, setup slack 3.071 ns
(slow) and 4.148 ns (fast), hold slack 0.293 ns (slow) and
0.123 ns (fast), no route DRC or antenna violation.

### 1.4 Drawn core

The drawn blocks are summarised in the table below (signoff/ota.toml and
signoff/chop_load.toml, run above).

| Block | Area (um2) | Fingers in Magic's netlist | Merged instances | Wiring (fF) |
|---|---|---|---|---|
| ota | 102,018 | 777 | 36 | 2,429 |
| chop_load | 32,333 | 246 | 17 | 1,258 |

![ota](layout/ota.png)
![chop_load](layout/chop_load.png)

### 1.5 CPU

The whole `.ci/run` of 5d06eae took 71 min 38 s and 245.5 CPU-minutes (243
min 22 s user, 1 min 46 s system) on 8 cores of an Intel Xeon at 2.0 GHz,
while a clean-clone run of 55cb9ff ran beside it on the same machine. That
run took 59 min 30 s and 177.2 CPU-minutes and ended SIGNOFF FAIL, because
its 10- and 15-minute time-outs (tripled by signoff's patience) stopped all
six start-up runs and one offset sample on the shared machine, so its CPU
leaves out what those runs would still have taken. With both runs on the
machine, every simulation took about twice its CPU of a quiet machine. The
CPU of each bench of the run of 5d06eae is given below, with that of 55cb9ff
beside it. Command benches print the CPU of all their child processes
(cpu_s); the start-up deck prints ngspice's transient time (tran_cpu_s).

| Bench | Runs | CPU (s) | Longest run (s) | 55cb9ff beside it, CPU (s) |
|---|---|---|---|---|
| offset | 15 | 6274 | 455 | 4869 over 14 runs, one stopped |
| startup (transient time) | 6 | 3464 | 674 | all six stopped by their time-out |
| conversion | 3 | 3319 | 1627 | 1966 |
| drive | 18 | 922 | 113 | 56 over 3 runs |
| chop | 9 | 646 | 79 | 489 |
| drive_modes_ci | 1 | 357 | 357 | not a bench |
| sar_flow | 1 | 119 | 119 | 91 |
| sar_rtl | 1 | 19 | 19 | 15 |
| trim_table | 3 | 12 | 6 | 11 |

A later clean-clone run of c62e663 (the same benches and circuits, with the
sampled row in `signoff/pending`) alone on the machine took 39 min 11 s and
231.2 CPU-minutes and exited 0, with northchop SIGNOFF OPEN and ota and
chop_load SIGNOFF PASS; its offset bench took 5793 s, conversion 3085 s,
start-up 1269 s, drive 984 s, chop 700 s and drive_modes_ci 319 s. The CPU of
this landing grew against 55cb9ff, so the condition that new benches pay for
themselves is not met, and the 30-minute and 200 CPU-minute budget is missed. The changed benches were run again at
tt, both commits at once, from the clean clones of the two runs above (one
simulation a core, four at a time):

| Bench at tt | 55cb9ff (s) | 5d06eae (s) | Ratio |
|---|---|---|---|
| offset, two mismatch samples | 354.5 and 414.8 | 477.1 and 450.1 | 1.21 |
| conversion, pin and divider mode | 919 | 1659, both pin-mode phases run twice | 1.81 |
| start-up transient, both temperatures, 55cb9ff's deck against it with the new checkpoints alone | 593 | 414 | 0.70 |

Three things raised the CPU. The second-cut cells make every channel
transient slower (an offset sample by about a fifth). The conversion bench's
first window missed its 0.3 mV settling tolerance by a few hundredths of a
millivolt at tt and ss_cold, because the model's gain now lies 0.4 to 0.6 dB
from the transistors', so those phases ran again from the output they had
reached. The drive bench now runs five mismatch samples at every corner with
an I and a Q cell, and drive_modes_ci runs a ramp and a mode change at
ss_cold. The start-up check on chopper-period means saved 30% of the start-up
transient (section 1.6) and the divider-mode runs start from their pin-mode
twins, which is far from enough. The levers that remain are the offset
bench's windows and starts, a start of each conversion phase from a measured
rather than a modelled output, the drive bench's samples at tt and ff_hot,
and the LO runs' length.

Three later clean-clone runs, each alone on the machine, ran on slow days:
9b8192f (the OTA gain read in its TIA loading), and 07d4413 and 40155d1, which
raised time-outs only; 2b3dd68 raised three time-outs again after them and was
not run. Each run exited 0, with northchop SIGNOFF OPEN on the same four
pending rows, ota and chop_load SIGNOFF PASS, 4 of 4 planted faults caught and
412 unit tests passed, and each printed the same values.csv for all three
configurations. They took 61 min 41 s and 371.5 CPU-minutes, 60 min 47 s and
363.1, and 68 min 20 s and 389.9, about 1.6 times the 231.2 CPU-minutes of
c62e663 for the same benches. The CPU of each bench in those runs is given
below; the time-outs in signoff/northchop.toml are at least four times the
slowest run of the three.

| Bench | Runs | 9b8192f CPU / longest (s) | 07d4413 CPU / longest (s) | 40155d1 CPU / longest (s) | c62e663 CPU (s) |
|---|---|---|---|---|---|
| offset | 15 | 9533 / 706 | 9390 / 674 | 9776 / 746 | 5793 |
| conversion | 3 | 5172 / 2492 | 4922 / 2439 | 5382 / 2591 | 3085 |
| startup (transient time) | 6 | 2259 / 440 | 2040 / 399 | 2271 / 438 | 1269 |
| drive | 18 | 1217 / 144 | 1315 / 161 | 1371 / 165 | 984 |
| chop | 9 | 1046 / 121 | 1064 / 129 | 1056 / 130 | 700 |
| drive_modes_ci | 1 | 448 | 453 | 639 | 319 |
| sar_flow | 1 | 158 | 198 | 191 | 122 |
| sar_rtl | 1 | 26 | 32 | 32 | 20 |
| trim_table | 3 | 18 / 10 | 22 / 10 | 19 / 9 | 12 |

### 1.6 Accuracy of the shorter runs

Each channel transient starts near its running offset: the mean of the four
held quad states is imposed on the operating point by a bench current that
falls to zero in the first 100 ps (ngrun.settled_start). The trimmed run also
takes the residual that the untrimmed run measured, and each conversion run
the output that the model predicts for its RF phase. The offset windows are
20 to 26 chopper periods untrimmed and 6 to 12 trimmed, and a window whose
half-window means differ by more than 0.1 mV is followed by the next one, at
most twice. The conversion bench runs each RF phase in a 0.21 us transient.
A conversion run whose half-window means differ by more than 0.3 mV runs
once more from the output it reached, and each divider-mode run starts from
its pin-mode twin's settled output. Start-up stops at the first checkpoint,
every 0.2 us from 2.2 us, at which the chopper-period means of every
common-mode node have stayed within 10 mV of the last one for 1.2 us, the
post's own measure of settling, else at 4 us, with a 1 ns step ceiling; its
post refuses a settling time within 1 us of the end. In the CI run of 5d06eae
the runs stopped at 2.4 to 3.2 us. Every transient runs with trtol = 100
against ngspice's default of 7.

The checks of the shorter runs are listed below.

| Check | Old | New | Run |
|---|---|---|---|
| Offset after trim, tt sample 1 (mV), 10 ps against 40 ps ceiling | 0.1289 | 0.1268 | extracted, commit 3bd5791 |
| Offset after trim, tt sample 2 (mV), 10 ps against 40 ps ceiling | 0.6872 | 0.6859 | extracted, commit 3bd5791 |
| Conversion gain, tt (dB), old bench against new bench, 10 ps ceiling | 23.099 | 23.095 | schematic, circuits of 3ee8043 |
| Conversion gain, tt (dB), 10 ps against 40 ps ceiling (not taken) | 23.095 | 22.953 | schematic, circuits of 3ee8043 |
| Start-up settling, tt, 27 C (us), 100 ps against 1 ns ceiling | 1.555 | 1.554 | schematic, circuits of b3f2c3f |
| Offset after trim, largest change over the 15 samples (mV), trimmed window 18 to 24 against 12 to 18 chopper periods | | 0.031 | extracted, clean-clone runs of 0977128 and a8856ff |
| Conversion gain, tt (dB), both phases in one 0.77 us run against a run a phase from the model's output | 23.0956 | 23.0999 | extracted, clean-clone runs of d18bd9b and a8856ff |
| Conversion gain, ss_cold (dB), the same | 23.9636 | 23.9827 | extracted, clean-clone runs of d18bd9b and a8856ff |
| Conversion gain, ff_hot (dB), the same | 21.9332 | 21.9322 | extracted, clean-clone runs of d18bd9b and a8856ff |
| Conversion gain, tt (dB), trtol 40 against 7, same decks | 23.823 | 23.835 | extracted, first drive cells, working tree of this change |
| Conversion gain, tt (dB), trtol 100 against 40, same decks | 23.842 | 23.834 | extracted, working tree of this change |
| Untrimmed offset, tt sample 1 (mV), trtol 100 against 40, same deck | 4.337 | 4.323 | extracted, working tree of this change |
| Offset before trim, largest change over the 15 samples (mV), windows 24 to 30 and 12 to 18 against 20 to 26 and 10 to 16 periods | | 0.087 | extracted, clean-clone runs of a3ca27a and c32e4d9 |
| Offset after trim, largest change over the 15 samples (mV), the same | | 0.015 | extracted, clean-clone runs of a3ca27a and c32e4d9 |
| Offset after trim, largest change over the 15 samples (mV), trimmed window 10 to 16 against 6 to 12 periods, codes unchanged | | 0.050 | extracted, clean-clone runs of c32e4d9 and dd3cb1a |
| Start-up settling, tt, -20 C and 85 C (us), checkpoints on chopper-period means against raw values | 1.6436 and 1.2718 | 1.6436 and 1.2718 | schematic, start-up deck of 55cb9ff and the same deck with the new checkpoints, run side by side |
| Start-up final common mode, tt, -20 C and 85 C (mV), the same | 2.752 and 2.983 | 2.751 and 2.979 | the same runs |
| Start-up transient time, tt, both temperatures (s), the same | 593 | 414 | the same runs, the old deck stopping at 4 us |
The 40 ps ceiling moved the conversion gain by 0.14 dB when the bench drove
the quads with 40 ps edges, so the conversion bench keeps 10 ps
(doc/failures/conversion-step-ceiling.rst); with the drive cells the average
step is near 2.6 ps and the ceiling no longer binds. The offset bench uses
40 ps. trtol = 40 halved the transient time of a conversion phase and 100 took
a further quarter (doc/failures/drive-cells-cpu.rst).

### 1.7 Runs outside CI

The make targets below were run in the working tree on the circuits of
5d06eae, each on the extracted core where the bench uses it. `make duty` and
the VDDC runs of `make crossings` were run again for the datasheet in the
working tree on the circuits and benches of 6cc9010, and printed the same
figures.

`make duty` (tt) gives the datasheet's table of the chopping attenuation
against the pins' duty error from -5 to +5%. In pin mode it peaks near -0.25%,
where chop_drive's own +0.12% is cancelled (38.9 dB at 0% and 34.3 dB at
-1%), and falls to 31.7 dB at +1%, the sense that CI judges, and to 19.7 and
20.3 dB at +5 and -5%. In divider mode it stays at 38.96 to 39.01 dB whatever
the LO pins' duty error. The LO's commutation duty follows the LO pins' duty
error with a gain of 1.004 and an offset of -0.17 points (44.81% at -5% and
54.85% at +5%). The run took 653 CPU seconds.

The VDDC runs of `make crossings` (benches/vddc_split.toml, its conversion
line run alone) put VDD and VDDC at opposite ends of the supply range at ss,
-20 C. With VDD at 1.26 V and VDDC at 1.14 V the gain is 24.91 dB and the
running headroom of the gm pair 2.89 mV (the first cut left 1.4 mV there);
with VDD at 1.14 V and VDDC at 1.26 V, 25.01 dB and 83.2 mV. VDDC may
therefore sit anywhere in the supply range whatever VDD is, with the least
margin when it sits 120 mV below VDD. The drive bench ran at the 13 crossed
corners and the two VDDC corners to set their duty senses: lo_drive's own
residual is -0.39 to -0.01% at every one but ss, 1.14 V, 85 C (+0.05%), and
chop_drive's +0.115 to +0.121% everywhere. lo_drive's own error is 0.10 to
0.41%, and the LO crossing 0.870 to 0.929 VDD at the crossed corners, lowest
at fs, 1.26 V, 85 C (0.835 and 1.008 of VDD at the two VDDC corners, where
the gates swing to VDDC).

`make drive-modes` ran on the same circuits at tt and ss_cold (2434 CPU
seconds at tt, 120 to 260 s a case). The judged span is the 200 ns from one
chopper period after the ramp or the step. At tt the ramp and all 16 divider
states gave 49 chopper edges with the duty within 0.005 points of its steady
51.12%, and the shortest half period after a step was 1.40 to 2.74 ns. At
ss_cold the ramp and states 0 to 12 gave 49 edges within 0.001 points of
51.12%; states 6 and 7, where CHSEL falls as the divider's output falls, left
runts of 35 and 64 ps, and the others none shorter than 3.99 ns. State 13
stopped at 24.6 ns with a time step too small at the fixture's tail-current
source (Vtl), so the bench ended there and states 14 and 15 did not run; the
figures of states 0 to 12 were read from their records with the bench's own
functions. CI keeps the ramp and state 6 at ss_cold.

## 2 Commands

```
make typ                 # conversion bench at typical, through signoff sim
make corners             # conversion and offset at every corner, mismatch samples
make layout pex          # draw ota and chop_load, DRC, LVS, extract, merge fingers
make cal CORNER=ss_cold  # start-up calibration on the model at one corner
make rtl                 # the SAR logic's bench and its OpenROAD flow
make spectrum            # 1 MHz baseband tone through the model, build/spectrum.png
make datasheet           # doc/datasheet.rst and doc/plots from build/signoff
make test                # unit tests, headroom, signoff run of the three configurations, pending list
make crossings           # block benches and the conversion bench at the crossed corners, outside CI
make duty                # chop attenuation against the pins' duty error, -5 to +5 %, both modes, at tt
make drive-modes         # chopper after a supply ramp and after CHSEL falls at each divider state, tt and ss_cold
```

`make pex` writes the merged netlists to build/merged/ota.spice and
build/merged/chop_load.spice, from Magic's netlists in build/extracted/. The
headroom table (VDS - VDSAT of every conducting stack device in all four quad
states, at every corner and both temperature ends) is part of `make test` and
runs on the schematics, because its exemptions go by instance name.
doc/crossed_corners.rst holds the crossed-corner table. `make datasheet` reads
the last `signoff run` of each configuration, so `make test` comes first.

## 3 Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, KLayout's
Python module (`PYTHON_EXE`, or python3 with the klayout package), Magic,
Icarus Verilog 13, Verilator 5, Yosys and OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME` (platform ihp-sg13g2), Python 3 with pytest, NumPy and
matplotlib, and `signoff`, the sign-off command of this machine.
`signoff run` judges every row of the specification. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the list of open items in `signoff/pending`, which `make test` prints.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the tia and channel levels |
| layout | klayout.db scripts of the drawn blocks and the pictures they write |
| model | the real-number SystemVerilog model, one module a block |
| rtl | the SAR calibration logic |
| flow | OpenROAD-flow-scripts settings and timing script of the logic |
| benches | ngspice decks, the Python benches, the model's testbenches (benches/model) and the logic's (benches/rtl) |
| scripts | finger merging, headroom check, crossed-corner table, datasheet |
| signoff | configurations, the locked limits and the open items |
| tests | unit tests, their cases and the planted faults |
| doc | datasheet, review table, crossed corners and notes on design failures |
