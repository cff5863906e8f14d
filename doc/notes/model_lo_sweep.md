# LO sweep of the model bench at slow_cold and fast_hot

The first runs of the model bench on the extracted core passed at tt and stopped at both other corners.

- At slow_cold the DC sweep of the LO started at -0.6 V, far off balance. Its first point needed gmin stepping, and ngspice printed "singular matrix" at the middle node of the lift resistor in mlm_transconductor, which the bench takes as a failed run. The sweep now runs in two halves, each starting at balance, where the operating point converges directly.
- At fast_hot the LO termination is at its bcs value, so the pins saw only 0.953 of the swept voltage and the sweep reached +-0.574 V, short of the +-0.6 V that the fit needs. The open-circuit sweep now reaches +-0.75 V per side, which gives at least +-0.71 V at the pins at every corner.

Figures are from `signoff sim signoff/mixer.toml model --corner slow_cold` and `--corner fast_hot`, extracted.
