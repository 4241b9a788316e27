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
clean-clone CI run of c32e4d9, copied into build/signoff, and from `make duty`
run in the working tree at tt on the same circuits.

## 1 Results

The figures below come from one clean-clone CI run of commit c32e4d9
(`.ci/run` with an empty HOME), which ran `signoff run` on
signoff/northchop.toml, signoff/ota.toml and signoff/chop_load.toml. ota and
chop_load ended SIGNOFF PASS. northchop ended SIGNOFF OPEN, with the three
rows of the Q channel as its only open items (signoff/pending). The Source
column says whether a figure was simulated on transistors (the ota and
chop_load extracted, the other blocks, lo_drive and chop_drive included,
schematic), computed by the model, or estimated. Every clock figure was taken
with the bench's clock defects (section 1.1). Offset figures span five
fixed-seed mismatch samples at each corner, and loop, start-up and chop
figures both temperature ends of each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | >= 18 | 23.90 | 24.78 | 22.69 | transistors | met |
| Conversion gain at typical (dB) | >= 18 | 23.90 |  |  | transistors | met |
| Supply current at typical, drive cells included (mA) | <= 7 | 6.63 |  |  | transistors | met |
| Input noise at 100 kHz (nV/rtHz) | <= 8 | 5.00 | 4.55 | 5.77 | estimate, load term from the model, OTA term with the running noise gain | met |
| Model gain against transistors (dB) | <= 1 | 0.291 | 0.182 | 0.290 | model and transistors | met |
| Chopping attenuation at 100 Hz, pin mode (dB) | >= 10 | 37.47 to 38.83 | 31.69 to 36.86 | 35.50 to 39.57 | model, eps from transistors | met |
| Chopping attenuation, stretch (dB) | >= 20 (stretch) | 39.42 | 31.69 | 35.50 | model | met, stretch |
| OTA gain in TIA loading (dB) | >= 60 | 76.83 to 81.12 | 77.09 to 81.61 | 76.44 to 80.98 | transistors | met |
| TIA loop phase margin (deg) | >= 55 | 75.55 to 77.60 | 77.77 to 80.32 | 73.27 to 74.33 | transistors | met |
| OTA CM loop phase margin (deg) | >= 55 | 60.84 to 62.24 | 62.98 to 64.09 | 57.95 to 59.83 | transistors | met |
| Load CM loop phase margin (deg) | >= 55 | 62.97 to 68.31 | 58.09 to 65.90 | 68.13 to 71.42 | transistors | met |
| Start-up settling (us) | <= 5 | 1.27 to 1.64 | 1.81 to 1.88 | 1.16 to 1.29 | transistors | met |
| Offset after trim, code from the model (mV) | <= 6 | 0.263 to 1.592 | 0.003 to 0.486 | 0.087 to 1.230 | transistors, code from the model | met |
| Largest trim step (mV) | <= 2 | 1.56 to 1.70 | 1.49 to 1.63 | 1.64 to 1.77 | transistors | met |
| Trim span margin (mV) | >= 0 | 21.22 to 47.25 | 15.47 to 45.93 | 31.77 to 49.55 | transistors | met |
| Offset before trim (mV) | printed | -6.19 to 29.51 | -8.46 to 32.77 | -5.06 to 21.28 | transistors | printed |
| SAR bench failures, Verilator and Icarus | <= 0 | 0 |  |  | RTL on the model | met |
| Outputs unknown after reset, Icarus | <= 0 | 0 |  |  | RTL | met |
| Setup slack, slow and fast, 5% derate (ns) | >= 0 | 3.071 |  |  | routed netlist | met |
| Hold slack, slow and fast, 5% derate (ns) | >= 0 | 0.123 |  |  | routed netlist | met |
| Route DRC and antenna violations | <= 0 | 0 |  |  | routed netlist | met |
| I/Q gain match (dB) | <= 0.2 | not built |  |  | not built | pending |
| I/Q phase error (deg) | <= 1 | not built |  |  | not built | pending |
| Q channel gain (dB) | >= 18 | not built |  |  | not built | pending |
| LO crossing at the quads, over VDD (project) | >= 0.89 |  | 0.922 |  | transistors | met |
| Running headroom, gm pair, tail, load sources (mV, project) | >= 0 |  | 27.49 |  | transistors | met |
| Chopping attenuation, divider mode (dB, project) | >= 30 | 35.85 to 38.77 | 34.13 to 34.70 | 38.40 to 39.29 | model, eps from transistors | met |
| Conversion gain, divider mode (dB, project) | >= 18 | 23.90 |  |  | transistors | met |

The drawn blocks alone (ota.toml and chop_load.toml, same run) show zero DRC
errors, an LVS match, and their rows met on the merged extraction at every
corner and temperature end: the OTA's open-loop gain at 10 Hz is 76.57 to
81.68 dB (ota_open_loop, at least 60 dB) and the load's common-mode loop keeps
57.51 to 73.86 degrees (load_loop, at least 55 degrees).

Four planted faults are caught in the same run:

| Fault | Caught by |
|---|---|
| tests/faults/trim_leg_length.patch, one trim leg unit 57 um long | trim_table_step, 5.061 mV (at most 2) at ff_hot |
| tests/faults/chopper_drain_on_op.patch, XMW2's drain on OP in schematic and layout, so D1 stays on OP | chop_attenuation, 0.79 dB (at least 10) at tt temp=-20, read with OP and ON joined because the load drove the TIA out of range |
| tests/faults/sar_cmpq_not_inverted.patch, the swapped pass uses CMPQ without inverting it | sar_bench, 11200 (at most 0) at tt |
| tests/faults/ota_dummy_drain.patch, input-pair dummies tied to the pair's drain | the OTA's LVS |

The project's own rows hold the comparator's decision sense and its swap, the
trim step against 2 Rf I_ref / 64, the largest step of the code table at DC on
nominal devices (trim_table), the final common mode after start-up, and the
figures of the clock drive in section 1.1. `signoff/pending` holds the three
rows of the Q channel, which is not built yet, and one crossed-corner
headroom miss of the OTA's input cascodes at fs, 1.14 V, 85 C (-14.4 mV, make
crossings, schematic), where the OTA's gain and every loop margin are still
met.

### 1.1 Clock drive

lo_drive and chop_drive are first-cut schematics in the IP, on their own
supply pin VDDC. The bench drives their pins as a real clock source would, and
every figure of this README that depends on a clock was taken with these
defects, each in the sense that the bench states.

| Pins | Source | Edges (0 to 100%) | Duty error | Skew |
|---|---|---|---|---|
| LIP, LIN | 50 ohm a line | 80 ps | LIP high 52% | LIN 10 ps late |
| CIP, CIN | 100 ohm a line | 100 ps | CIP high 51% | CIN 10 ps late |

The figures of the drive and of the running circuit in the run above are
listed below. The overlap is the time per crossing that both quad gates sit
above VDD/2, and its gain cost is an estimate (the commutation's fundamental
with a dead zone of that width at each crossing). Zin is the running
differential resistance across OP/ON with the TIA loop open, and the noise
gain 1 + 2 Rf / Zin scales the OTA's noise term of the estimate.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| LO crossing at the quad gates (VDD) | 0.892 | 0.922 | 0.859 | schematic, drive bench |
| LO overlap above VDD/2 (ps) | 53.3 | 73.8 | 38.3 | schematic, drive bench |
| LO commutation duty, pin at 52% (%) | 49.4 | 48.4 | 49.4 | schematic, drive bench |
| Chopper crossing (VDD) | 0.156 | 0.121 | 0.202 | schematic, drive bench |
| Chopper duty, pin at 51% (%) | 50.0 | 48.7 | 50.7 | schematic, drive bench |
| Chopper duty, divider mode (%) | 50.45 | 50.58 | 50.32 | schematic, drive bench |
| LIP, LIN, CIP, CIN, CHSEL input capacitance (fF) | 80/79/18/17/25 | 79/87/17/19/24 | 82/71/18/16/25 | schematic, drive bench |
| Drive current, in the supply current (mA) | 2.89 | 2.60 | 3.24 | transistors, conversion |
| Overlap in the channel (ps) | 53.2 | 74.2 | 38.5 | transistors, conversion |
| Gain cost of the overlap (dB) | -0.47 | -0.94 | -0.25 | estimate, conversion |
| Running headroom, gm pair (mV) | 81.8 | 27.5 | 147.6 | transistors, conversion |
| Running headroom, tail (mV) | 81.0 | 86.1 | 66.6 | transistors, conversion |
| Running headroom, load sources (mV) | 90.7 | 86.1 | 85.2 | transistors, conversion |
| Zin across OP/ON, running (ohm) | 2574 | 3504 | 1591 | transistors, conversion |
| Zin across OP/ON, quads held (ohm) | 6395 | 8021 | 4412 | transistors, conversion |
| Noise gain of the OTA, running | 2.71 | 2.37 | 3.51 | transistors, conversion |
| OTA noise term (nV/rtHz) | 1.57 | 1.15 | 2.55 | estimate, conversion |

In divider mode (CHSEL high) the chopper is LO/16, whose duty does not depend
on the pins. At tt it gives 23.90 dB of gain at 6.92 mA, of which the drive
cells take 3.17 mA with the divider toggling, and its chopping attenuation is
35.85 to 38.77 dB at tt, 34.13 to 34.70 dB at ss_cold and 38.40 to 39.29 dB at
ff_hot over the temperature ends. The attenuation against the chopper pins'
duty error in both modes is in the datasheet (make duty, tt). In pin mode
chop_drive adds a duty error of its own, about -1% at tt, so there the
attenuation peaks at a 1% pin error (39.4 dB) and falls to 33.0 dB at 0% and
21.8 dB at 5%; in divider mode it stays at 39.4 dB whatever the pins do.

### 1.2 Model

The model holds one module a block and reads like the equations of the
architecture: the mixer's i_d = G_c v_rf, the load's white and flicker noise
with the chopped spectrum, the trim current from the sample's own code table,
the TIA's R_f T / (1 + T) with one pole at 1 / (2 pi R_f C_f), and the
comparator's decision with its offset. Every bench that uses it runs the block
runs that set its parameters at the corner being judged, and shares no result
with another bench.

| Parameter | Block run | tt value |
|---|---|---|
| G_c | mixer through lo_drive, 20 LO cycles at each of four RF phases, OP/ON held at VCM; the angle of G_c aligns the channel's RF phase 0 with the quads' commutation | 6.902 mS at -112.7 degrees from the pins |
| R_f, C_f | operating point of the channel and of one Cf unit | 2197 ohm, 18.19 pF |
| T | TIA loop gain at 10 Hz by double injection, quads held | 66.9 dB |
| S_w, S_f | .noise of the load alone, chopper held, at 100 Hz to 100 kHz | 17.9 and 1683 pA/rtHz (at 100 Hz) |
| eps | load through chop_drive into the channel's own TIA, chopper pins with their defects, a DC current at D1 stepped on with both signs | 5.0e-04 |
| code table | 64-code DC sweep of the sample | offset bench |
| v_cmp | the comparator's own block run | offset bench |

`make spectrum` runs a 1 MHz baseband tone through the model in time at tt and
writes build/spectrum.png. `make cal CORNER=ss_cold` runs the whole
calibration on the model with that corner's block runs and prints the codes of
both passes, the mean code and the residual. Their last runs, in the working
tree of 5551aa4 (the circuits and benches of c32e4d9), are summarised below,
with `make rtl` from commit a8856ff, whose logic and flow have not changed
since. The model is linear and noiseless in time, so the spectrum's largest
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

The whole `.ci/run` of the run above took 27 min 19 s on 8 cores and 148.4
CPU-minutes (147 min 4 s user, 1 min 17 s system), against a budget of 30
minutes and 200 CPU-minutes. signoff runs one simulation a core, on 8 cores of
an Intel Xeon at 2.0 GHz. The CPU of each bench in this run is given below.
Command benches print the CPU of all their child processes (cpu_s); the
start-up deck prints ngspice's transient time (tran_cpu_s).

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| offset | 15 | 4319 | 316 |
| startup (transient time) | 6 | 1222 | 208 |
| conversion | 3 | 1210 | 426 |
| chop | 9 | 401 | 55 |
| divider | 1 | 337 | 337 |
| sar_flow | 1 | 104 | 104 |
| drive | 3 | 52 | 17 |
| sar_rtl | 1 | 19 | 19 |
| trim_table | 3 | 9 | 5 |
| everything else (loops, comparator, headroom, start-up outside its transient, layout, DRC, LVS, extraction, faults, unit tests) | | about 1230, by difference | |

The drive cells first doubled the CPU of every LO-rate transient (528 s
against about 250 s for a conversion phase at tt), because every transistor
adds to every step and lo_drive's staggered edges add steps. The levers that
paid for them and for the new benches are a slimmer chop_drive (39 transistors
against 77) and lo_drive (18 against 28), trtol = 100, and offset windows
four and six periods shorter, with extensions for a sample that needs them
(doc/failures/drive-cells-cpu.rst). signoff dispatches benches in the order of
their rows, the locked rows first, so the divider-mode transients run inside
the conversion bench at tt, which starts at once, and not in a bench of their
own behind every locked bench. The start-up runs stop at checkpoints, but
their check uses raw values, which the chopper's spikes on OP/ON keep about 20
mV from their means, so every run went on to 4 us and the checkpoints saved
nothing. Earlier clean-clone runs on this machine took 30 min 16 s and 170.7
CPU-minutes (a3ca27a, windows of 24 to 30 and 12 to 18 periods, the divider in
a bench of its own), 27 min 19 s and 148.4 CPU-minutes (c32e4d9, windows of 20
to 26 and 10 to 16), and 32 min 48 s and 189.4 CPU-minutes (a37c485, the same
code as c32e4d9), whose benches all took 16 to 60% more CPU for the same
simulations. A clean-clone run of dd3cb1a (the divider transients inside the
conversion bench, trimmed window 6 to 12) ran while the machine was as slow as
for a37c485: its spec stage took 1509 s against 1206 s and 1546 s, with
10,259 s of bench CPU. The 30-minute budget was met in one of these runs and
missed by 16 s to about 3 minutes in the others, while the CPU stayed within
200 CPU-minutes in each. A start-up check on chopper-period means, in place of
raw values, is the next lever.

### 1.6 Accuracy of the shorter runs

Each channel transient starts near its running offset: the mean of the four
held quad states is imposed on the operating point by a bench current that
falls to zero in the first 100 ps (ngrun.settled_start). The trimmed run also
takes the residual that the untrimmed run measured, and each conversion run
the output that the model predicts for its RF phase. The offset windows are
20 to 26 chopper periods untrimmed and 6 to 12 trimmed, and a window whose
half-window means differ by more than 0.1 mV is followed by the next one, at
most twice. The conversion bench runs each RF phase in a 0.21 us transient.
Start-up stops at the first checkpoint from 2.4 us at which every
common-mode node has stayed within 10 mV of its last chopper-period mean for
1.2 us, else at 4 us, with a 1 ns step ceiling; its post refuses a settling
time within 1 us of the end. Every transient runs with trtol = 100 against
ngspice's default of 7.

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
The 40 ps ceiling moved the conversion gain by 0.14 dB when the bench drove
the quads with 40 ps edges, so the conversion bench keeps 10 ps
(doc/failures/conversion-step-ceiling.rst); with the drive cells the average
step is near 2.6 ps and the ceiling no longer binds. The offset bench uses
40 ps. trtol = 40 halved the transient time of a conversion phase and 100 took
a further quarter (doc/failures/drive-cells-cpu.rst).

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
