# VCO: frequency moves with amplitude

The oscillator's frequency falls as its amplitude grows, by about 280 MHz per volt of single-ended amplitude at tt. Most of it comes from the cross pair, whose gate-drain capacitance grows as each device goes deeper into triode. Removing the analog varactors or putting every bank pair in one state changes it by less than a fifth (scratch runs at tt, schematic).

The calibration searches the bands at the top trim code and trims afterwards. At the top code the amplitude is 0.7 to 0.85 V over the bands, and after the trim it is near 0.45 V, so the band that the search picks runs 46 to 95 MHz (1.0 to 2.1 steps) higher once trimmed. The vco bench prints this as f_search_shift_mhz for band 7:

| Corner | f_search_shift_mhz | Step at 4 GHz |
|---|---|---|
| tt | 68 | 45 MHz |
| ss | 46 | 44 MHz |
| ff | 95 | 49 MHz |

A band reaches about one step either side of its 0.9 V frequency, so the loop will rail instead of locking after such a search. The top code also puts up to 0.85 V on the tank during the search, above the 0.55 V amplitude limit for the thin-oxide devices.

We found no sizing of the core that takes out more than a small part of this. The fix belongs to the sequence: trim first on a middle band, search the bands at that code, then trim again. At a code that gives 0.45 V on band 7 the amplitude runs from about 0.43 V on band 15 to 0.60 V on band 0, so the search then sees the band table's frequencies to within about half a step at the ends of the range and much less near 4 GHz. This is not changed here, because the sequencer is not part of these blocks.
