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

## 1 Results

The figures below come from one whole `signoff run signoff/northchop.toml`
(build/signoff/northchop, 29 minutes of benches on 8 cores). Every figure is
from the schematic with estimated wire loads, because no block is drawn yet,
and the noise figure is an estimate. Offset figures span five fixed-seed
mismatch samples at each corner, and loop figures both temperature ends of
each corner.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | >= 18 | 23.10 | 23.98 | 21.94 | conversion | met |
| Supply current (mA) | <= 7 at tt | 3.71 | 3.36 | 4.03 | conversion | met |
| Input noise at 100 kHz, estimate (nV/rtHz) | <= 8 | 9.82 | 9.01 | 10.94 | conversion | open |
| OTA gain in TIA loading (dB) | >= 60 | 76.9 to 81.1 | 77.2 to 81.6 | 76.5 to 81.0 | ota_loop | met |
| TIA loop phase margin (deg) | >= 55 | 76.0 to 77.7 | 78.1 to 80.4 | 73.8 to 74.5 | ota_loop | met |
| OTA CM loop phase margin (deg) | >= 55 | 62.4 to 63.7 | 64.3 to 65.3 | 59.8 to 61.5 | cm_loops | met |
| Load CM loop phase margin (deg) | >= 55 | 62.8 to 67.2 | 59.2 to 67.0 | 66.8 to 69.0 | cm_loops | met |
| Start-up settling (us) | <= 5 | 1.21 to 1.57 | 1.66 to 1.80 | 1.14 to 1.37 | startup | met |
| Offset after trim, worst sample (mV) | <= 6 | 0.77 | 0.62 | 0.77 | offset | met |
| Largest trim step (mV) | <= 2 | 1.70 | 1.62 | 1.77 | offset | met |
| Trim span margin, worst sample (mV) | >= 0 | 37.5 | 33.0 | 43.3 | offset | met |
| Offset before trim (mV) | printed | -10.9 to 2.2 | -12.8 to 1.8 | -7.6 to 2.8 | offset | printed |

The noise row stays open until the model gives the chopped load's flicker.
Until then the estimate takes the load's flicker unchopped, which overstates
it: the baseband term alone is 8.4 to 10.2 nV/rtHz, against 1.9 nV/rtHz
budgeted for the chopped sources. The model, the chop attenuation, the SAR
logic and its flow, and the drawn core are not built yet. `signoff/pending`
lists each of them.

The project's own rows hold the comparator's decision sense and its swap
(alone at every corner and in five samples, and inside the channel), the
trim step against 2 Rf I_ref / 64 (within 1.5%), and the final common mode
after start-up (within 4.6 mV of 0.63 VDD).

The conversion transient at tt (0.49 us, 10 ps step ceiling) took 100,913
accepted time points and 297 s of ngspice's transient time in that run.

## 2 Commands

```
make typ     # conversion bench at typical, through signoff sim
make test    # unit tests, headroom, signoff run, and the pending list
```

`make corners` runs the conversion and offset benches at every corner with the
fixed-seed mismatch samples. The headroom table (VDS - VDSAT of every
conducting stack device in all four quad states, at every corner and both
temperature ends) is part of `make test`.

## 3 Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with pytest, and `signoff`, the sign-off command of this machine. `signoff run
signoff/northchop.toml` judges every row of the specification. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list of open items in `signoff/pending`, which `make test` prints.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the tia and channel levels |
| benches | ngspice decks and the Python benches that run and measure the channel |
| signoff | configuration, the locked limits and the open items |
| tests | unit tests of the measurements, and their cases |
| doc | review table and notes on design failures |
