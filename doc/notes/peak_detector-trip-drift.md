# Peak detector: trip drift with temperature and process

The replica first ran one device at the pair's total current, twice the average density of a rectifier. The amp_detect bench (schematic) then gave a trip of 399.0 to 401.0 mV at tt, ss and ff, because the slow corner is hot and the fast corner is cold. At the crossings the trip moved to 385.7 mV (ss at -40 C) and 413.6 mV (ff at 125 C and 1.71 V).

The rectifiers conduct only near the crest of the swing, so their peak current sits well above the average one. Their output therefore carries a term close to a multiple of the thermal voltage, which a replica at the wrong density does not cancel. This gave about +0.08 mV/K of trip.

We raised the replica current to 1.5 times the rectifier current (three times a rectifier's average density) and recentred the divider. The crossings now give 389.9 mV (ss at -40 C) and 405.9 mV (ff at 125 C, 1.71 V). The remaining spread follows the MIM corner, because the coupling capacitor works against the gate capacitance of the rectifier. With resistors and capacitors opposite to the transistors the trip is 405.6 mV (ss, low) and 391.6 mV (ff, high). Four times the density removed the temperature term entirely but doubled the process term.
