# Logic bench: a loop that never rails in the model

The first railed case ramped the oscillator offset after lock until the band's frequency at 1.5 V sat 0.1% below the target, and expected locked to clear. Locked held for 40 µs after the ramp. The disturbance case had the same cause: after a −150 MHz step the model loop simply followed, so lock was lost only through the transient.

The design table extrapolates each band's tuning curve linearly beyond its 0.3 to 1.5 V points, and the design pump has the same current at every vctrl. With no limit on either, the model loop moves vctrl as far as it must (2.2 V for the step) and never rails. We first tapered the pump current to zero from 1.3 to 1.5 V, but the resistor's drop during each up pulse still carried vctrl past 1.5 V, so the loop reached the target on average.

Fix: the railed and disturbance cases hold each band's curve flat outside the table's range (`SaturatingVco` in `tests/logic/variants.py`), as a varactor behaves past its C-V transition. The oscillator then cannot pass the band's top, the railed loop drifts by exactly 0.1%, and locked clears 15.8 µs after the ramp. The other cases keep the design table as it is.
