# north-chop

north-chop is the I-channel downconversion interface of a PCS 1900
direct-conversion receiver on IHP SG13G2, from a 1.2 V supply (1.14 to 1.26 V,
-20 to 85 C). A double-balanced Gilbert mixer drives the virtual ground of a
transimpedance amplifier. Its DC current comes from a common-mode load whose
two PMOS sources are commuted between the outputs at 122.5 MHz (LO/16), which
moves their 1/f noise and mismatch to the chopper frequency. A 6-bit R-2R trim
beside the load nulls the output offset, and a StrongARM comparator with an
input swap senses its sign for a successive-approximation calibration.

The IP drives its own quads. lo_drive takes both LO phases from the LIP edge
and overlaps them high through a cross-coupled NOR stage, so that the gm pair
keeps its headroom through every LO crossing. chop_drive overlaps the chopper
phases low for the PMOS switches, and takes the chopper from its CIP pin
(CHSEL low) or from a divide-by-16 of the LO (CHSEL high), whose duty does not
depend on the pins.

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
pin, VDDC, at the level of VDD, and its current is part of the supply current.

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFP, RFN | in | AC coupled | RF input, 1930 to 1990 MHz, from a 100 ohm differential source |
| LIP, LIN | in | 0 to VDD | LO, 1960 MHz; the phases are taken from the LIP edge, LIN carries a matched load |
| CIP, CIN | in | 0 to VDD | chopper clock, 122.5 MHz, synchronous with the LO; CIN carries a matched load |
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
clean-clone CI run of a8856ff, copied into build/signoff.

## 1 Results

The figures below come from one clean-clone CI run of commit a8856ff
(`.ci/run` with an empty HOME), which ran `signoff run` on
signoff/northchop.toml, signoff/ota.toml and signoff/chop_load.toml. All three
ended SIGNOFF PASS. The Source column says whether a figure was simulated on
transistors (the ota and chop_load extracted, the other blocks schematic),
computed by the model, or estimated. Offset figures span five fixed-seed
mismatch samples at each corner, and loop, start-up and chop figures both
temperature ends of each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | >= 18 | 23.10 | 23.98 | 21.93 | transistors | met |
| Conversion gain at typical (dB) | >= 18 | 23.10 |  |  | transistors | met |
| Supply current at typical (mA) | <= 7 | 3.74 |  |  | transistors | met |
| Input noise at 100 kHz (nV/rtHz) | <= 8 | 5.12 | 4.73 | 5.64 | estimate, load term from the model | met |
| Model gain against transistors (dB) | <= 1 | 0.056 | 0.055 | 0.045 | model and transistors | met |
| Chopping attenuation at 100 Hz (dB) | >= 10 | 39.18 to 39.66 | 38.91 to 39.41 | 39.43 to 39.92 | model | met |
| Chopping attenuation, stretch (dB) | >= 20 (stretch) | 39.43 | 39.41 | 39.43 | model | met, stretch |
| OTA gain in TIA loading (dB) | >= 60 | 76.83 to 81.12 | 77.09 to 81.61 | 76.44 to 80.98 | transistors | met |
| TIA loop phase margin (deg) | >= 55 | 75.55 to 77.60 | 77.77 to 80.32 | 73.27 to 74.33 | transistors | met |
| OTA CM loop phase margin (deg) | >= 55 | 60.84 to 62.24 | 62.98 to 64.09 | 57.95 to 59.83 | transistors | met |
| Load CM loop phase margin (deg) | >= 55 | 62.96 to 68.31 | 58.09 to 65.90 | 68.13 to 71.42 | transistors | met |
| Start-up settling (us) | <= 5 | 1.28 to 1.64 | 1.81 to 1.88 | 1.16 to 1.29 | transistors | met |
| Offset after trim, code from the model (mV) | <= 6 | 0.036 to 0.937 | 0.104 to 0.822 | 0.295 to 1.38 | transistors, code from the model | met |
| Largest trim step (mV) | <= 2 | 1.61 to 1.68 | 1.54 to 1.60 | 1.69 to 1.80 | transistors | met |
| Trim span margin (mV) | >= 0 | 38.54 to 49.02 | 33.81 to 47.39 | 44.23 to 51.77 | transistors | met |
| Offset before trim (mV) | printed | -11.35 to 5.47 | -13.54 to 5.28 | -8.09 to 4.80 | transistors | printed |
| SAR bench failures, Verilator and Icarus | <= 0 | 0 |  |  | RTL on the model | met |
| Outputs unknown after reset, Icarus | <= 0 | 0 |  |  | RTL | met |
| Setup slack, slow and fast, 5% derate (ns) | >= 0 | 3.07 |  |  | routed netlist | met |
| Hold slack, slow and fast, 5% derate (ns) | >= 0 | 0.123 |  |  | routed netlist | met |
| Route DRC and antenna violations | <= 0 | 0 |  |  | routed netlist | met |

The drawn blocks alone (ota.toml and chop_load.toml, same run) show zero DRC
errors, an LVS match, and their rows met on the merged extraction at every
corner and temperature end: the OTA's open-loop gain at 10 Hz is 76.57 to 81.68 dB
(ota_open_loop, at least 60 dB) and the load's common-mode loop keeps
57.51 to 73.86 degrees (load_loop, at least 55 degrees).

Four planted faults are caught in the same run:

| Fault | Caught by |
|---|---|
| tests/faults/trim_leg_length.patch, one trim leg unit 57 um long | trim_table_step, 5.061 mV (at most 2) at ff_hot |
| tests/faults/chopper_drain_on_op.patch, XMW2's drain on OP in schematic and layout, so D1 stays on OP | chop_attenuation, 5.65 dB (at least 10) at ff_hot temp=-20 |
| tests/faults/sar_cmpq_not_inverted.patch, the swapped pass uses CMPQ without inverting it | sar_bench, 11200 (at most 0) at tt |
| tests/faults/ota_dummy_drain.patch, input-pair dummies tied to the pair's drain | the OTA's LVS |

The project's own rows hold the comparator's decision sense and its swap, the
trim step against 2 Rf I_ref / 64 (within 1.5%), the largest step of the code
table at DC on nominal devices (trim_table), and the final common mode after
start-up (within 5 mV of 0.63 VDD). `signoff/pending` holds one item, a
crossed-corner headroom miss of the OTA's input cascodes at fs, 1.14 V, 85 C
(-14.4 mV, make crossings, schematic), where the OTA's gain and every loop
margin are still met.

### 1.1 Model

The model holds one module a block and reads like the equations of the
architecture: the mixer's i_d = G_c v_rf, the load's white and flicker noise
with the chopped spectrum, the trim current from the sample's own code table,
the TIA's R_f T / (1 + T) with one pole at 1 / (2 pi R_f C_f), and the
comparator's decision with its offset. Every bench that uses it runs the block
runs that set its parameters at the corner being judged, and shares no result
with another bench.

| Parameter | Block run | tt value |
|---|---|---|
| G_c | mixer transient, 20 LO cycles at each RF phase, OP/ON held at VCM | 6.465 mS |
| R_f, C_f | operating point of the channel and of one Cf unit | 2197 ohm, 18.18 pF |
| T | TIA loop gain at 10 Hz by double injection, quads held | 66.9 dB |
| S_w, S_f | .noise of the load alone, chopper held, at 100 Hz to 100 kHz | 17.9 and 1683 pA/rtHz (at 100 Hz) |
| eps | load transient with the chopper running and a DC current at D1 | 4.2e-06 |
| code table | 64-code DC sweep of the sample | offset bench |
| v_cmp | the comparator's own block run | offset bench |

`make spectrum` runs a 1 MHz baseband tone through the model in time at tt
and writes build/spectrum.png. `make cal CORNER=ss_cold` runs the whole
calibration on the model with that corner's block runs and prints the codes
of both passes, the mean code and the residual. Their last runs, on commit
a8856ff, are summarised below. The model is linear and noiseless in time, so
the spectrum's largest spur is its numerical floor. On nominal devices the
running offset at code 32 is small, and both passes end one code below 32,
because the search keeps a code only where the output lies below zero.

| Target | Figures |
|---|---|
| make spectrum | fundamental -17.22 dBV (10 mV EMF), largest spur -209 dBc |
| make cal CORNER=ss_cold | offset before trim 0.044 mV, codes 31 (straight) and 31 (swapped), mean code 31, residual -1.26 mV in the model, comparator offset -0.015 mV (its own block run), 255 CPU seconds |
| make rtl | sar_rtl 0 failures in 700 cases a simulator, 0 unknown outputs, first strobe at cycle 1026; sar_flow setup slack 3.071 ns, hold slack 0.123 ns, no violation, 195 CPU seconds |

### 1.2 Calibration logic

rtl/sar_trim.sv waits 1024 CHP cycles after reset, then runs six bits a pass,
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

### 1.3 Drawn core

The drawn blocks are summarised in the table below (signoff/ota.toml and
signoff/chop_load.toml, run above).

| Block | Area (um2) | Fingers in Magic's netlist | Merged instances | Wiring (fF) |
|---|---|---|---|---|
| ota | 102,018 | 777 | 36 | 2,429 |
| chop_load | 32,333 | 246 | 17 | 1,258 |

![ota](layout/ota.png)
![chop_load](layout/chop_load.png)

### 1.4 CPU

The whole `.ci/run` of the run above took 25 min 39 s on 8 cores and 174.2
CPU-minutes (172 min 36 s user, 1 min 38 s system), against a budget of 30
minutes and 200 CPU-minutes. signoff runs one simulation a core. The machine
of this run (8 cores of an Intel Xeon at 2.0 GHz) takes about 1.9 times the
CPU of the machine that set the budget for the same transient: the start-up
runs, which did not change, took 1626 s against 605 s. The CPU of each bench
in this run is given below. Command benches print the CPU of all their child
processes (cpu_s); the start-up deck prints ngspice's transient time
(tran_cpu_s).

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| offset | 15 | 5951 | 426 |
| startup (transient time) | 6 | 1626 | 291 |
| conversion | 3 | 1485 | 509 |
| sar_flow | 1 | 181 | 181 |
| chop | 9 | 78 | 10 |
| sar_rtl | 1 | 27 | 27 |
| trim_table | 3 | 6 | 2 |
| everything else (loops, comparator, headroom, start-up outside its transient, layout, DRC, LVS, extraction, faults, unit tests) | | about 1100, by difference | |

Two earlier clean-clone runs on this machine missed the budget. With six
simulations at once and each conversion transient taking both RF phases from
the held start (0.77 us), a run took 34 min 36 s and 191.6 CPU-minutes. With
eight at once it took 31 min 40 s and 210.8 CPU-minutes, because each
simulation ran about 15% slower beside seven others. The conversion bench now
starts each phase at the model's predicted output
(doc/failures/ci-budget-slower-machine.rst).

### 1.5 Accuracy of the shorter runs

Each channel transient starts near its running offset: the mean of the four
held quad states is imposed on the operating point by a bench current that
falls to zero in the first 100 ps (ngrun.settled_start). The trimmed run also
takes the residual that the untrimmed run measured, and each conversion run
the output that the model predicts for its RF phase. The offset transients
end 0.25 and 0.15 us after their start, against 0.41 us at first, and the
conversion bench runs each RF phase in a 0.21 us transient, against one of
0.77 us for both phases before and two of 0.49 us at first. Start-up stops at
4 us with a 1 ns step ceiling, against 6 us and 100 ps; its post refuses a
settling time within 1 us of the end. In the clean-clone run of f6300a5 the
two half-window means of every untrimmed offset run agreed within 0.059 mV,
against the bench's 0.1 mV tolerance, and in the run of a8856ff those of every
conversion run within 0.051 mV, against 0.3 mV.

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

The 40 ps ceiling moved the conversion gain by 0.14 dB, more than the 0.05 dB
that its accuracy allows, and a 20 ps ceiling moved it by 0.075 dB (23.021
against 23.096 dB at tt, on the circuits of d18bd9b), so the conversion bench
keeps 10 ps (doc/failures/conversion-step-ceiling.rst). The offset bench uses
40 ps. An 80 ps ceiling left its transient CPU where it was at ss_cold,
because the LO edges set the step, and moved no offset by more than 0.02 mV.
An untrimmed window of 20 to 26 periods failed the 0.1 mV check in one sample
at ss_cold (0.12 mV), so the untrimmed run keeps 24 to 30.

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
make duty                # chop attenuation against the chopper pins' duty error, both modes, at tt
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
