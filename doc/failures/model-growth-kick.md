# Model: growth from FIRE too fast, the kick too large for the bench resonator

The model_rise row (FIRE to 90% of the settled D - DREF swing, model against transistors, at most
15%) was first run with the kick as the open-circuit estimate, abs(sum of dV exp(-j w t)) /
(w L_eff) over XTAL's step at FIRE with the shunt and no crystal, and the negative resistance on
from FIRE. Each attempt below is the model bench on the extracted core (`signoff sim
signoff/iriwake.toml model --corner C --samples 0`), the first two on the way to revision a9fbc8d
and the third on it, as typical / slow / fast.

| Attempt | Change | rise_err_pct | swing_err_pct |
|---|---|---|---|
| 1 | tanh limiter, kick and negative resistance at the midpoint of the pin's step (0.41 us after FIRE at typical) | 12.5 / 13.1 / 7.3 | 6.6 / 13.2 / 1.7 |
| 2 | knee from the swing run's running amplitude | 14.3 / 15.5 / 8.1 | 0.04 / 0.77 / 0.48 |
| 3 | the bench resonator's kick from its own motional current in the ring run | 6.5 / 6.1 / 0.04 | 0.04 / 0.76 / 0.48 |

Attempt 2 missed the row at slow. The model ran ahead of the transistors by a nearly constant
0.3 to 0.45 us from the first periods after the step on, with the same growth rate, so the start
was too high. An offline model run with the slow parameters and half the kick gave 4.90 against
the transistors' 4.99 us. The cause was not isolated further. The pin's step at FIRE takes
about one period (6.07 to 6.32 us at typical, the same in the sequence run and in the whole
circuit), where the fundamental of a step is most sensitive to its shape, and the estimate treats
the pin as a linear source while the core is still turning on.

The ring run (benches/model/ring.sp) enables the core with the bench resonator on XTAL and reads
its motional current over the period that starts half a period after the step's midpoint, taken
back to the midpoint at the small-signal growth rate. It gives 18.6, 5.7 and 34.1 uA against the
open-circuit 24.9, 9.1 and 42.4 uA. The real crystal keeps the open-circuit estimate, since at
199 mH the pin's impedance is negligible beside the crystal's.
