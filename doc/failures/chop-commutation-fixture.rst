Chopper commutation read with OP and ON apart
=============================================

The chop bench took eps from a DC current at D1 with the chopper running and
OP and ON joined by a 0 V source. With the load driven through chop_drive,
the fixture was changed to hold OP and ON apart, each with Rf and Cf to a held
output common mode, and eps was read from ammeters at the load's outputs. At
tt with a 1% duty error on the chopper pins it read 0.0009 over chopper
periods 1 to 4, where the switches' conduction times (51.5% against 49.4%)
give about 0.02, and over later three-period blocks it rose slowly through
0.0078 and 0.011 to 0.0116. The load's differential output conductance and the
fixture's own Rf, Cf and mixer resistance shared the current while OP - ON
settled, so the reading belonged to the fixture, not to the load. Joined by a
source, the same drive read 0.0208.

The fix puts the load into the channel's own TIA (the tia level with the
extracted OTA), whose inputs hold OP and ON as two separate virtual grounds,
each through its own Rf and Cf. The virtual grounds settle within the OTA's
bandwidth, so the ammeters read eps = 0.0225 in pin mode at tt over the same
three periods, and the held share is 0.994.
