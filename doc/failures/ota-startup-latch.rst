TIA latch-up at ss_cold
=======================

The first OTA, in a block bench with 30 kohm to VCM at each input, came up
latched at ss_cold: both the operating point and a supply-ramp transient left
the outputs at 5 mV and the inputs at 58 mV. The input common mode follows the
outputs through Rf, so a pair that starts off keeps the second stage off.

The fixed first-stage loads are now fed through two small devices gated by
INP and INN, so they switch off with the pair, and 2 uA pull-downs on the
first-stage outputs turn the second stage on. The block then starts within
1.1 us at every corner and temperature end (block bench, schematic).
