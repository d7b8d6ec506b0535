# VCO core layout

layout/vco_core.tcl draws the core in Magic from the kit's device generators and places every
wire at coordinates it computes from the sizes in circuits/vco_core.spice. `make layout` writes
build/layout/vco_core.gds, and `make extract` extracts it through signoff and merges the parallel
fingers into m instances (build/extracted_merged/vco_core.spice), which both configurations
simulate.

## Floor plan

The cell is 100.0 x 192.7 um (19,274 um2, the LVS figure of `signoff run signoff/vco_core.toml`).

- The cross pair sits at the top edge in one diffusion of 72 fingers, two-finger units in
  A B B A order, symmetric about the tank's axis. The coil ports vco_p and vco_n are labelled on
  metal5 at that edge.
- The five trim switches and the tail mirror follow below, the mirror's fingers in one diffusion
  with the drains dealt out so that every DAC device is centred on the axis. A substrate ring
  surrounds the pair and another the DAC.
- Below them, one tile a bit in binary order, then the analog pairs: each tile holds the varactor
  rows under their coupling MIMs, with the bias resistor outboard. The n half mirrors the p half,
  so both tank nodes see the same wiring.
- The tank nodes run down metal4 and metal5 spines over the MIM columns. The drive and vctrl lanes
  run down the axis.

## Extraction

The extracted wiring capacitance is 3,038 fF in all (pex figure of `signoff run
signoff/vco_core.toml`). Each tank node carries about 357 fF (vco_p 359 fF, vco_n 355 fF, read from
build/extracted/vco_core.spice), of which about 260 fF is the MIM generator's metal4 top plate
over its metal3 bottom plate, which Magic counts beside the MIM itself and so adds to every
coupling cap. The rest is about 96 fF a node, between the nodes and to vss and the tail. The vctrl
lanes and varactor wells add 466 fF to vctrl, which the loop filter counts in its C2.

The core bench (`signoff run signoff/vco_core.toml`, extracted core) gives the top of the range
(core_band_high) as 4.451 GHz at tt, 4.481 at ss and 4.414 at ff, against at least 4.10.

Magic extracts the 892 varactors one finger at a time (1,129 devices in all). In the design
review's run, a 1 ns transient of a core with separate fingers had reached 0.19 ns after 150 s of
CPU time, where the merged core ran 7 ns in 16 s. The extract target therefore merges them (69
devices) and stops the build if more than 100 remain.

## Design rules

- The kit's KLayout deck passes the cell. Magic's full rules mark licon.16 ("all taps must be
  contacted") on each of the 660 cap_var_lvt fingers. A single generator finger drawn alone gets
  the same mark, and the hvt fingers get none, so the mark belongs to the kit's generator and
  Magic's deck, not to the drawing. It stands in signoff/pending as a tool row, and
  tests/test_layout_drc.py checks that it is the only mark and that it counts exactly the lvt
  fingers.
- The lvt generator's own n-wells stop 0.015 um short of the gate poly ends, where varac.5 asks
  for 0.15 um (1,320 marks). One n-well under each bank bit clears it; both halves of a bit share
  the well net.
- The KLayout deck wants MIM bottom plates 1.2 um apart, so the plates of one bit are one sheet.

## Layout fault

tests/faults/vco_core_drive_lanes.patch drops bit 0's varactor rows onto the drive1 lane and bit
1's onto drive0. The layout still builds and passes DRC as before, and lvs fails on the swapped
sizes.
