# Ring noise: the held ring's operating point failed at ss and −40 °C

Seen in the crossings run of the model bench at ss, 0.665 V, −40 °C (`make crossings`, 2026-12-22): the
ring noise bench's `.noise` deck, every ring node held at a bias point of the cycle, found no operating point
at one point ("Dynamic gmin stepping failed", singular matrix at the internal nodes of the phase buffers'
dummy divider loads and the band lines of the off load units, then "timestep too small" in the transient
operating point). The bench stopped, and the model bench printed nothing.

Cause: the nodes behind off devices float at that temperature, where leakage is lowest, and the deck's
`rshunt` of 10 GΩ left gmin stepping nothing to hold them by.

Fix: the noise deck takes `rshunt=1e9`. The same deck then finds every point at ss, −40 °C, and at tt the
noise currents at 1 kHz, 794 kHz and 794 MHz at three of the twelve points agree with the 10 GΩ run to
within 1e-6 of their value (runs outside CI in the model runs' folders, 2026-12-22).
