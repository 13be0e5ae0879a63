# osc: bias settling deck stopped at ff and -40 C

The osc bench measures the bias settling time for the model's tables with a 600 ns run of bias, pump and
filter from a bias_en step. With trapezoidal integration it stopped at ff and -40 C with "timestep too
small" at node xbias.enable_n 1 ns after the enable edge (osc bench, scratch configuration, 2026-12-22),
though it ran at the other five conditions. The preset bench met the same edge earlier and uses backward
Euler for its bias wait. Fix: the settling deck runs backward Euler (gear, maxord 1) with chgtol at 1e-17.
