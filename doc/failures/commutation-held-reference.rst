Load commutation referred to the held load
==========================================

The chop bench first took eps, the share of a source that is not commuted, as
the running response to a DC current at D1 over the held response to the
same current. With the planted chopper fault (XMW2's drain on OP) the held
state routes both sources to OP, and the held load passed only 3% of the
current at D1 (chop bench, tt, extracted), so the bench stopped with an error
instead of reporting the attenuation. eps is now the running response over
the current added at D1 itself, which is the share that the model needs, and
the held share is printed beside it (held_share). With the fault the bench
reads eps = 0.51 and an attenuation of 5.8 dB at tt, against 4e-6 and 39.4 dB
without it.
