# cp: first preset fault was too weak to catch

The first planted fault turned only the UP driver into vctrl to the wrong preset polarity, so under preset
both UP switches conducted and about half the UP current reached vctrl. In the preset check with the
detector outputs held low (bias, pump and filter, tt, 2026-12-21) it gave 3.98 mV, under the 5 mV limit,
because vmid's buffer and the preset switch together show only about 80 ohm at tt. The fault now also turns
the UP dummy driver, so the whole UP current flows into vmid: 14.0 mV at tt, 25.1 mV at ss, 9.8 mV at ff and
10.6 mV at ss and -40 C, against under 0.0001 mV without it.
