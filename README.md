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
schematics. A real-number SystemVerilog model of the channel (model/) takes
its parameters from block runs at each corner. At start-up the SAR logic
(rtl/sar_trim.sv), clocked by CHP, searches the trim code twice, with the
comparator inputs straight and swapped, and applies the mean code.

The datasheet, doc/datasheet.rst, is generated from the signoff runs by
`make datasheet`.

## 1 Results

The figures below come from one clean-clone CI run of commit @COMMIT@
(`.ci/run` with an empty HOME), which ran `signoff run` on
signoff/northchop.toml, signoff/ota.toml and signoff/chop_load.toml. All three
ended SIGNOFF PASS. The Source column says whether a figure was simulated on
transistors (the ota and chop_load extracted, the other blocks schematic),
computed by the model, or estimated. Offset figures span five fixed-seed
mismatch samples at each corner, and loop, start-up and chop figures both
temperature ends of each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
@ROWS@

The drawn blocks alone (ota.toml and chop_load.toml, same run) show zero DRC
errors, an LVS match, and their rows met on the merged extraction at every
corner and temperature end: the OTA's open-loop gain at 10 Hz is @OTA_GAIN@ dB
(ota_open_loop, at least 60 dB) and the load's common-mode loop keeps
@LOAD_PM@ degrees (load_loop, at least 55 degrees).

Four planted faults are caught in the same run:

| Fault | Caught by |
|---|---|
| tests/faults/trim_leg_length.patch, one trim leg unit 57 um long | trim_table_step, @F_TRIM@ |
| tests/faults/chopper_drain_on_op.patch, XMW2's drain on OP in schematic and layout, so D1 stays on OP | chop_attenuation, @F_CHOP@ |
| tests/faults/sar_cmpq_not_inverted.patch, the swapped pass uses CMPQ without inverting it | sar_bench, @F_SAR@ |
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
| G_c | mixer transient, 20 LO cycles at each RF phase, OP/ON held at VCM | @GC@ mS |
| R_f, C_f | operating point of the channel and of one Cf unit | @RF@ ohm, @CF@ pF |
| T | TIA loop gain at 10 Hz by double injection, quads held | @T@ dB |
| S_w, S_f | .noise of the load alone, chopper held, at 100 Hz to 100 kHz | @SW@ and @SF@ pA/rtHz (at 100 Hz) |
| eps | load transient with the chopper running and a DC current at D1 | @EPS@ |
| code table | 64-code DC sweep of the sample | offset bench |
| v_cmp | the comparator's own block run | offset bench |

`make spectrum` runs a 1 MHz baseband tone through the model in time at tt
and writes build/spectrum.png. `make cal CORNER=ss_cold` runs the whole
calibration on the model with that corner's block runs and prints the codes
of both passes, the mean code and the residual. Their last figures are in
section 1.4.

### 1.2 Calibration logic

rtl/sar_trim.sv waits 1024 CHP cycles after reset, then runs six bits a pass,
64 cycles from each code change to its strobe, the straight pass, the swapped
pass with CMPQ inverted, and applies the mean code rounded half up. The
sar_rtl bench closes it on the model in Verilator and Icarus over 700 cases a
simulator (offsets across the trim range and about 3 LSB beyond each end,
comparator offsets of both signs, a linear table and one with a 1.45 LSB carry
step) against a reference search, and runs an Icarus reset test and the
hold-off case (first strobe at cycle @STROBE@ after reset release). The
sar_flow bench runs the stock OpenROAD flow on ihp-sg13g2 (flow/config.mk,
CORNERS = slow fast) and times the routed design at each Liberty corner with a
5% derate and the 8.16 ns clock: @CELLS@ cells, setup slack @SETUP_SLOW@ ns
(slow) and @SETUP_FAST@ ns (fast), hold slack @HOLD_SLOW@ ns (slow) and
@HOLD_FAST@ ns (fast), no route DRC or antenna violation.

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

@CPU@

### 1.5 Accuracy of the shorter runs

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
make typ                 # conversion bench at typical, through signoff sim
make corners             # conversion and offset at every corner, mismatch samples
make layout pex          # draw ota and chop_load, DRC, LVS, extract, merge fingers
make cal CORNER=ss_cold  # start-up calibration on the model at one corner
make rtl                 # the SAR logic's bench and its OpenROAD flow
make spectrum            # 1 MHz baseband tone through the model, build/spectrum.png
make datasheet           # doc/datasheet.rst and doc/plots from build/signoff
make test                # unit tests, headroom, signoff run of the three configurations, pending list
make crossings           # block benches at the crossed corners, outside CI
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
