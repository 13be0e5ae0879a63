# Characterisation: a span that starts with a band change

Seen while shortening the ring runs (hand runs of the model bench's tt and ff `ring_bands` deck from the
clean-clone CI run of 1cb2a24, cut to 9.2 ns and writing all ten ring nodes, 2026-12-23): measuring each
span on the ring node that rises first after the 0.1 ns settling, instead of on n0, read band 4 at 0.20 V
0.22 % high at tt (4.45386 against 4.44387 GHz) and bands 2 and 3 at 0.20 V 0.02 % high at ff. Every other
span agreed within 1.4e-4.

Cause: the period settles more slowly after a step of the band code than after a step of vctrl. Where
a band change turns on bit 2 (3 to 4, 11 to 12), a period that starts 0.1 ns after the step is 0.1 to
0.3 % off and one that starts 0.2 ns after it is within about 1e-4; where it turns on bit 3 (7 to 8) the
period is still 0.25 % off after 0.22 ns and comes within 1e-4 after about 0.45 ns. After the other band
changes, and after a step of vctrl within a band, 0.1 ns is enough (1e-4 or less). The first node to rise
starts its period within a tenth of a period of the settling time, while n0 started its own anywhere
within a whole period of it, so the old spans mostly read a band change later, and missed the slow part
by chance.

Fix: the first span of each band settles for 0.22 ns, 0.45 ns where bit 3 turns on, and the others for
0.1 ns. The tables of the sign-off tool's runs of 2026-12-23 then agree with those of the CI run within
5.1e-4 at tt, ss and ff, except at points that the CI run took right after a band change: band 8 at 0.20
and 0.23 V at tt (1.8e-3 and 3.5e-3 lower now), band 8 at 0.20 V at ss (4.3e-3 lower), band 4 at 0.20 V
and band 12 at 0.24 V at ff (2.3e-3 and 7.7e-4 lower). Each reads lower now, as a period read later after
the change does.

Seen too and left as it is: after the change from band 7 to band 8 the period keeps moving for about
0.45 ns, and its end value depends on what ran before. Band 8 at 0.20 V settled at 3.4634 GHz in a hand
run that held band 7 at 0.20 V from the start (tt), against 3.4436 GHz 0.45 ns after the change in the
bench's run of all bands (3.4498 GHz in the CI run), where band 7 came down from vdd - 0.20 V first. Such
points are uncertain by a few tenths of a percent, old method or new.
