# Loop: whole transistor loop at tt on the extracted core

`make loop` (whole transistor loop, tt, 125 MHz, extracted core, C1 24 pF) started from the
calibrated lock voltage (0.868 V) with a 700 ps phase step ran the 85 cycles that the loop model
predicted, and missed: the error swung to -280 ps after 40 cycles and was still 210 ps at the
end, and the model differed from the run by 40.7% (lock and model_agreement missed). The
two-run method of CI met both rows at every corner in the same design (lock 17.2 ps at tt).

## Cause

The whole loop settles about 0.1 V below the calibrated lock voltage (vctrl 0.76 to 0.77 V at the
end of the run), so its oscillator runs about 10 MHz faster at a given vctrl than in the
calibration decks. The run therefore starts with a frequency step as well as the phase step. The
loop corrects the frequency through C1 with the time constant R·C1 (about 1 us with 24 pF), which
the model, fitted to the calibration, does not see. The settling run of the two-run method uses
the calibrated oscillator, so it has no such step. On the schematic core with C1 12 pF the same
offset was 5 to 13 MHz and the whole loop still locked (`loop-corners.md`), because that tail was
twice as fast.

## Attempt

The oscillator frequency of the open run (pump idle, vctrl held at the lock voltage) was read from
the end of the divider reset, and the whole run was started where that frequency would give the
target. The open run's oscillator ran 4.9 MHz slow, not fast, so the start moved the wrong way
and the run ended at 305 ps (model 52%). The offset appears only once the pump and the detector
run, and its source has not been found. The change was taken out.

## State

The cause was found later: the loop's transistor deck shunted every node with 1 Tohm, which
loaded the varactors' inner nodes, while the calibration decks had no shunt
(`loop-node-shunt.md`). Without the shunt the open run's oscillator is within 0.33 MHz of its
calibration at every corner tried, and the whole transistor loop at tt locks (43.8 ps after
85 cycles, model within 17.7%). `make loop` runs it, and `make loop-corners` records it at every
corner (`loop-corners.md`). CI keeps the two-run method for lock_typical: the whole loop at tt
costs about 20 CPU-minutes against about 5.5 for the two-run method, and with the crossing rows
added the CI run would pass the 150 CPU-minutes that it aims at.
