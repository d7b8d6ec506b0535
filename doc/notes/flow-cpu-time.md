# CPU time of the flow bench

The stock flow on today's rtl/ (one corner, density 0.6, no cell padding) took 16 CPU-minutes on eight cores. Most of the time goes to the detailed router, and within it to two items:

- Pin access is computed twice, once by global_route.tcl and again by detailed_route. Each pass costs 55 to 95 CPU-seconds here, with 156 unique instance patterns, whatever the number of threads.
- The router's first iteration left 735 violations (met1 shorts and spacing next to the cells' pins), and three more iterations were needed to clear them.

Each run below is the whole flow with CORNERS slow fast, timed with /usr/bin/time (user plus system time of make and all it ran). These runs used an earlier SDC without the zero input delay on the three asynchronous inputs, which leaves the routed database bit for bit the same. Two runs shared the machine at a time, so the times scatter by about 10%.

| Settings | Cores | Wall | CPU | Note |
|---|---|---|---|---|
| stock placement | 2 | 306 s | 460 s | four router iterations after the first |
| PLACE_DENSITY 0.45 | 1 | 562 s | 563 s | antenna repair forced a second detailed route |
| detailed_route -no_pin_access | 1 | 370 s | 371 s | clean |
| as above, detail padding 1 | 1 | 316 s | 316 s | clean |
| as above, global padding 2 | 1 | 252 s | 253 s | **failed**: DRT-0218 |
| global padding 2, detail padding 1 | 1 | 408 s | 409 s | antenna repair forced a second detailed route |
| global padding 4, detail padding 2 | 1 | 313 s | 314 s | clean, chosen |

The failed run is the reason -no_pin_access is not used. After the first detailed route, antenna repair inserted a diode, and the second detailed route, which reuses the pin access of global routing, found no access point on it and stopped with "Guide is not connected to design" (DRT-0218). Whether a diode is needed depends on the layout, so the setting would stop the flow whenever a diode is needed. The padding alone takes the router's first iteration from 735 to 399 violations and clears them in three more iterations, with no antenna repair.

With the chosen settings the number of cores changes the wall time and hardly the CPU time:

| Cores | Wall | CPU |
|---|---|---|
| 1 (last row above) | 313 s | 314 s |
| 2 (the bench run of `doc/notes/flow.md`) | 209 s | 316 s |
| 4 (`flow/run.py --cores 4`) | 152 s | 304 s |

The bench uses two cores. Its CPU time, about 5.3 minutes, counts within the CI's budget, and its limit of 40 minutes covers a machine 2.5 times slower on one core.
