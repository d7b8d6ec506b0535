# PFD output skew and steering overlap

The first output stages made up_b and dn_b about 50 ps earlier than up and dn, because the pass-gate path was faster than the inverter path. On the nmos side the dump switch opened before the vctrl switch closed, the sink pulled pd down in the gap, and pd then refilled from vctrl. The static error at tt was 57 ps with no mismatch.

We now build each pair from two paths that a weak cross-coupled pair forces to cross together, and shape the last stage of each pair. The up pair falls fast and rises slowly, so both pmos switches are on through every crossing. The dn pair rises fast and falls slowly, for the same reason on the nmos switches. The steering switches are all 4 um, so the gate kicks of up_b and dn on vctrl are alike and of opposite sign.
