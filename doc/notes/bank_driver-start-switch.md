# Bank driver: rail filter at start-up

The bank rail vbank is vdd18 through 200 kohm onto 20 pF, a time constant of 3.4 to 6.1 us over
the corners. When the rail and en come up together, vbank reaches only about 0.68 V at ss by the
end of the 3.07 us start wait. A band bit set to minimum capacitance then drives its varactors
to a well voltage inside their transition, so the first band decisions of the search are made on
the wrong frequencies.

A PMOS switch (W 4 um) from vdd18 to vbank is closed while start is high, through an inverter
on vdd18. It charges the 20 pF in tens of ns, and once it opens the filter only has to hold the
rail, which carries no DC current. The startup bench ramps vdd18 in the first 50 ns so that the
filter starts empty at en, and vbank is within 1% of the rail 0.12 us after en at tt
(schematic).
