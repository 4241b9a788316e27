Mixer tail current low
======================

The first mixer drew 0.87 mA per side at ss_cold and 0.98 mA at ff_hot
against 1 mA. The tail reference was one 4 um finger at L = 0.5 um and the tail
forty 10 um fingers, so the narrow-width effect and the channel-length
modulation between the diode's VDS (about 0.45 V) and the tail's (0.22 V) both
pulled the ratio below its drawn value.

The tail and its reference now use equal 8 um fingers at L = 1 um, and the
ratio is 106 to 1. The mixer then draws 0.96 to 1.05 mA per side over the
corners (block bench with ideal virtual grounds, before the channel was
assembled).
