# north-chop

north-chop is the I-channel downconversion interface of a PCS 1900
direct-conversion receiver on IHP SG13G2, from a 1.2 V supply (1.14 to 1.26 V,
-20 to 85 C). A double-balanced Gilbert mixer drives the virtual ground of a
transimpedance amplifier. Its DC current comes from a common-mode load whose
two PMOS sources are commuted between the outputs at 122.5 MHz (LO/16), which
moves their 1/f noise and mismatch to the chopper frequency. A 6-bit R-2R trim
beside the load nulls the output offset, and a StrongARM comparator with an
input swap senses its sign for a successive-approximation calibration.

```
              LOP/LON 1960 MHz                 CHP/CHN 122.5 MHz
                     |                                 |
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

The OTA (with its CMFB) and the chopped load are drawn (layout/ota.py,
layout/chop_load.py) and simulated from their extracted netlists in every
channel bench. The mixer, trim, comparator and bias are simulated from their
schematics.

## 1 Results

The extracted figures below come from one clean-clone CI run of commit 3bd5791
(`.ci/run` with an empty HOME, 19 minutes on 8 cores), which ran `signoff run`
on signoff/northchop.toml, signoff/ota.toml and signoff/chop_load.toml. The
schematic figures come from `signoff sim ... --schematic` of every channel
bench on the same circuits (commit 3ea7ea4). The noise figure is an estimate.
Offset figures span five fixed-seed mismatch samples at each corner, and loop
and start-up figures both temperature ends of each corner.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | >= 18 | 23.10 | 23.96 | 21.93 | extracted | met |
| Conversion gain (dB) | >= 18 | 23.10 | 23.96 | 21.93 | schematic | met |
| OTA gain in TIA loading (dB) | >= 60 | 76.8 to 81.1 | 77.1 to 81.6 | 76.4 to 81.0 | extracted | met |
| OTA gain in TIA loading (dB) | >= 60 | 76.8 to 81.1 | 77.1 to 81.6 | 76.4 to 81.0 | schematic | met |
| TIA loop phase margin (deg) | >= 55 | 75.6 to 77.6 | 77.8 to 80.3 | 73.3 to 74.3 | extracted | met |
| TIA loop phase margin (deg) | >= 55 | 76.0 to 77.9 | 78.2 to 80.6 | 73.8 to 74.6 | schematic | met |
| OTA CM loop phase margin (deg) | >= 55 | 60.8 to 62.2 | 63.0 to 64.1 | 58.0 to 59.8 | extracted | met |
| OTA CM loop phase margin (deg) | >= 55 | 63.6 to 64.8 | 65.5 to 66.3 | 61.1 to 62.7 | schematic | met |
| Load CM loop phase margin (deg) | >= 55 | 63.0 to 68.3 | 58.1 to 65.9 | 68.1 to 71.4 | extracted | met |
| Load CM loop phase margin (deg) | >= 55 | 62.7 to 68.0 | 57.9 to 65.7 | 67.8 to 71.1 | schematic | met |
| Start-up settling (us) | <= 5 | 1.28 to 1.64 | 1.81 to 1.88 | 1.16 to 1.29 | extracted | met |
| Start-up settling (us) | <= 5 | 1.28 to 1.63 | 1.80 to 1.88 | 1.16 to 1.37 | schematic | met |
| Supply current (mA) | <= 7 at tt | 3.74 | | | extracted | met |
| Input noise at 100 kHz, estimate (nV/rtHz) | <= 8 | 9.78 | 8.98 | 10.90 | extracted | open |
| Offset after trim, worst sample (mV) | <= 6 | 0.69 | 0.72 | 0.67 | extracted | met |
| Largest trim step (mV) | <= 2 | 1.68 | 1.60 | 1.80 | extracted | met |
| Trim span margin, worst sample (mV) | >= 0 | 38.5 | 33.8 | 44.2 | extracted | met |
| Offset before trim (mV) | printed | -11.4 to 5.5 | -13.5 to 5.3 | -8.1 to 4.8 | extracted | printed |

The drawn blocks alone (ota.toml and chop_load.toml, same run) show zero DRC
errors, an LVS match, and their rows met on the merged extraction at every
corner and temperature end: the OTA's open-loop gain at 10 Hz is 76.6 to
81.7 dB (ota_open_loop, at least 60 dB) and the load's common-mode loop keeps
57.5 to 73.9 degrees (load_loop, at least 55 degrees). Their planted faults
are caught: a mis-sized trim leg by trim_table_step, and input-pair dummies
tied to the pair's drain by the OTA's LVS.

The project's own rows hold the comparator's decision sense and its swap, the
trim step against 2 Rf I_ref / 64 (within 1.5%), the largest step of the code
table at DC on nominal devices (trim_table, 1.52 to 1.67 mV), and the final
common mode after start-up (within 4.9 mV of 0.63 VDD). The largest step of
each sample lies 2 to 8% above its mean step (step_ratio). At ss_cold and -20
C the common mode of OP and ON swings by 605 mV after the supply ramp before
it settles, against 604 mV on the schematic.

The noise row stays open until the model gives the chopped load's flicker, as
do the model, chop and SAR rows. `signoff/pending` lists each of them with its
best figure.

### 1.1 Drawn core

The drawn blocks are summarised in the table below (signoff/ota.toml and
signoff/chop_load.toml, run above).

| Block | Area (um2) | Fingers in Magic's netlist | Merged instances | Wiring (fF) |
|---|---|---|---|---|
| ota | 102,018 | 777 | 36 | 2,429 |
| chop_load | 32,333 | 246 | 17 | 1,258 |

![ota](layout/ota.png)
![chop_load](layout/chop_load.png)

### 1.2 CPU

The whole `.ci/run` of the run above took 18 min 37 s on 8 cores and 105.2
CPU-minutes (104 min 36 s user, 38 s system), against a budget of 30 minutes
and 200 CPU-minutes. signoff runs at most six simulations at once. Four
clean-clone runs of the last commits (7b1076b, 3bd5791, f6300a5 and 634202f)
took 13 to 20 minutes and 75 to 114 CPU-minutes. The first had its mirror load
in 12 fingers, and the others differ only in comments, documents and the layout
scripts' path handling. Their conversion transients took the same number of
time points within 0.5%, so the CPU time of a run varies by half on this
machine. The CPU of each bench in the run of 3bd5791 is given below. Command
benches print the CPU of all their ngspice runs (cpu_s); the start-up deck
prints ngspice's transient time (tran_cpu_s).

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| offset | 15 | 3844 | 272 |
| conversion | 3 | 1239 | 428 |
| startup (transient time) | 6 | 605 | 126 |
| trim_table | 3 | 4 | 1.5 |
| everything else (loops, comparator, headroom, start-up outside its transient, layout, DRC, LVS, extraction, faults, unit tests) | | about 620, by difference | |

Before the budget was set, one extracted offset sample and one extracted
start-up run at tt were timed on the loaded machine: 223 s for an offset
sample (two transients) and 127 s for start-up.

### 1.3 Accuracy of the shorter runs

Each channel transient now starts near its running offset: the mean of the
four held quad states is imposed on the operating point by a bench current
that falls to zero in the first 100 ps (ngrun.settled_start), and the trimmed
run also takes the residual that the untrimmed run measured. The offset
transients end 0.25 and 0.20 us after their start, against 0.41 us before, and
the conversion bench runs both RF phases in one 0.77 us transient, against two
of 0.49 us. Start-up stops at 4 us with a 1 ns step ceiling, against 6 us and
100 ps; its post refuses a settling time within 1 us of the end. In the
clean-clone run of f6300a5 the two half-window means of every untrimmed offset
run agreed within 0.059 mV and those of every trimmed run within 0.013 mV,
against the bench's 0.1 mV tolerance.

The checks of the shorter runs are listed below.

| Check | Old | New | Run |
|---|---|---|---|
| Offset after trim, tt sample 1 (mV), 10 ps against 40 ps ceiling | 0.1289 | 0.1268 | extracted, commit 3bd5791 |
| Offset after trim, tt sample 2 (mV), 10 ps against 40 ps ceiling | 0.6872 | 0.6859 | extracted, commit 3bd5791 |
| Conversion gain, tt (dB), old bench against new bench, 10 ps ceiling | 23.099 | 23.095 | schematic, circuits of 3ee8043 |
| Conversion gain, tt (dB), 10 ps against 40 ps ceiling (not taken) | 23.095 | 22.953 | schematic, circuits of 3ee8043 |
| Start-up settling, tt, 27 C (us), 100 ps against 1 ns ceiling | 1.555 | 1.554 | schematic, circuits of b3f2c3f |

The 40 ps ceiling moved the conversion gain by 0.14 dB, more than the 0.05 dB
that its accuracy allows, so the conversion bench keeps 10 ps
(doc/failures/conversion-step-ceiling.rst). The offset bench uses 40 ps.

## 2 Commands

```
make typ         # conversion bench at typical, through signoff sim
make layout pex  # draw ota and chop_load, DRC, LVS, extract, merge fingers
make test        # unit tests, headroom, signoff run of the three configurations, pending list
make crossings   # block benches at the crossed corners, outside CI
```

`make corners` runs the conversion and offset benches at every corner with the
fixed-seed mismatch samples. `make pex` writes the merged netlists to
build/merged/ota.spice and build/merged/chop_load.spice, from Magic's netlists
in build/extracted/. The headroom table (VDS - VDSAT of every conducting stack
device in all four quad states, at every corner and both temperature ends) is
part of `make test` and runs on the schematics, because its exemptions go by
instance name. doc/crossed_corners.rst holds the crossed-corner table.

## 3 Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, KLayout's
Python module (`PYTHON_EXE`, or python3 with the klayout package), Python 3
with pytest, and `signoff`, the sign-off command of this machine. `signoff run`
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list of open items in `signoff/pending`, which `make test` prints.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the tia and channel levels |
| layout | klayout.db scripts of the drawn blocks and the pictures they write |
| benches | ngspice decks and the Python benches that run and measure the channel |
| scripts | finger merging, headroom check, crossed-corner table |
| signoff | configurations, the locked limits and the open items |
| tests | unit tests, their cases and the planted faults |
| doc | review table, crossed corners and notes on design failures |
