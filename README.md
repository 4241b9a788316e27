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

The table below gives the figures of the channel as it stands. Every figure is
from the schematic with estimated wire loads (no block is drawn yet) and names
the bench of `signoff/northchop.toml` that made it. The full record of the last
whole run is in section 4.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain (dB) | >= 18 | 23.10 | | | conversion |
| Supply current (mA) | <= 7 at tt | 3.71 | | | conversion |
| Input noise at 100 kHz, estimate (nV/rtHz) | <= 8 | 9.83 | | | conversion |
| Comparator decisions in the channel | 4 | 4 | | | conversion |

## 2 Commands

```
make typ     # conversion bench at typical, through signoff sim
make test    # unit tests, headroom, signoff run, and the pending list
```

`make corners` runs the conversion and offset benches at every corner with the
fixed-seed mismatch samples.

## 3 Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with pytest, and `signoff`, the sign-off command of this machine. `signoff run
signoff/northchop.toml` judges every row of the specification. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list of open items in `signoff/pending`, which `make test` prints.
