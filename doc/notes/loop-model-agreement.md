# Loop: agreement of the model with the settling run

The loop bench runs the loop model (EdgeLoop) with the parameters that its own decks measure at
the corner and compares vctrl once a reference cycle, 100 ps before each reference edge, with the
settling run of the two-run method. The figure is the largest difference over the run as a share
of the settling run's peak excursion from its final value. The first comparison at tt, 125 MHz,
gave 48.6% against a limit of 20%. Three causes were found, all on schematics.

## Kick of the preset switch

The model started from vctrl at the release of preset. The preset switch kicks vctrl down by about
30 mV as it opens (0.915 V to 0.883 V at tt), and the model kept the value from before the kick.
The model now starts just before the first reference edge after release, once the kick has passed,
with the oscillator phase integrated from the settling run's vctrl. This gave 32.7%.

## Model sampled after the wrong edge

EdgeLoop.run_until can end a call at a feedback edge that it finds inside its last segment, before
the time asked for, and leaves that edge pending. The bench read vctrl at the edge, just after the
up pulse, in place of the sample time, so every sample that followed an fb edge later than its
reference edge read high. The bench now calls run_until until the model reaches the sample time.
The same call sets the length of the whole loop run.

## Pump charge under a moving vctrl

The first up pulse of the settling run (693 ps) put 43 fC into the filter, where the steady up
current of 81.7 uA gives 56.6 fC. With vctrl held by a source, one cycle's charge grows at 77 uA;
with vctrl free on the filter it grows at 64 uA up and 61 uA down at 0.9 V. During the pulse the
pump's dump node fell to 0.81 V while vctrl rose to 1.02 V, so the dump buffer does not follow a
fast step of vctrl. The mechanism was not isolated further.

The model takes its pump currents from a deck of the detector and pump into the filter with vctrl
free (held only through 1 Mohm), from the charge of one cycle at offsets of 300 and 700 ps, the
size of the first pulses of the 700 ps step. R, C1 and C2 come from the AC run of
model/characterise.py, and C2 carries the pump's own 41 fF at vctrl.

## Varactor load as C2

Since the filter lost its own C2 to the varactors' wells, the settling run carries the oscillator's
load on vctrl (see `loop-settling-run.md`). The pump-charge deck must carry it too, or it reads the
charge on a node of 0.57 pF where the deck has 0.09 pF: at tt the effective up current read 151 uA
and the agreement 24.5%. With the same capacitor in the deck the currents read 70 uA up and 68 uA
down at 0.9 V.

## Result

| Run (schematic) | Agreement |
|---|---|
| settling run, tt, 125 MHz, loop bench | 7.36% |
| settling run, ff, 128 MHz, loop bench | 13.55% |

Before the filter change, with its own C2 of 0.29 pF, the model on the saved settling runs (sampling
fixed) read 10.2% at tt, 125 MHz, 14.6% at ss, 122 MHz and 27.1% at ff, 128 MHz. With the steady
pump currents it read 17.2% at tt and 25.8% at ff, so the loop's pulses deliver more charge than
the free-filter deck gives and less than the steady current. The pump's loss of 15 to 20% of its
charge in a pulse that moves vctrl belongs to the pump. The whole loop differs for another reason,
given in `loop-corners.md`.
