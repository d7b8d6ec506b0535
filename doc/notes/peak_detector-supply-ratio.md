# Peak detector: trip follows vreg

The replica gate sits a fixed fraction of vreg above the rectifier bias, so the trip amplitude scales with vreg. The detector alone at tt (schematic, steady 4 GHz tank) trips at 385.0, 399.6 and 414.1 mV for vreg of 1.30, 1.35 and 1.40 V, about 0.29 mV per mV of vreg.

Within the regulator's window of 1.35 V ±4% this moves the trip by ±16 mV. With the regulator bypassed, vreg is the 1.8 V rail and the trip would rise to between 510 and 560 mV, so the tail-current trim would leave the tank well above the 0.40 V that keeps the core below 1.98 V in bypass.

Feeding the divider from vbg instead of vreg removes the dependence. In a scratch copy with the divider on an ideal 1.2 V (top and middle resistors 49.7k and 148k, bottom unchanged) the detector trips at 399.7 mV with vreg at 1.35 V and 399.5 mV with vreg at 1.89 V. The block's port list has no vbg yet, so circuits/peak_detector.spice still uses vreg.
