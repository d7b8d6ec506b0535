# CPU time of the vco benches

The oscillator is measured by two decks on one circuit, benches/vco_fixture.spice, which holds the supplies, the control voltage through the real loop filter, the logic inputs, the oscillator, its loads and the start kick. benches/vco.sp (bench vco) takes the tuning figures, and benches/vco_amplitude.sp (bench amplitude) takes the top-code amplitude against the trip and the stress in bypass. The band fault is judged on band_overlap_typical, so it reruns the tuning deck alone at tt.

## Tuning deck

One run is two operating points and 58 transients of 9.5 to 10.5 ns: the trim estimate, 16 bands at three control voltages, six gain points and two pushing steps. The steps are 1/52 of a period, and every run restarts from the operating point and counts 20 cycles from 3.5 ns. The count started at 5 ns until the CI run grew past its CPU aim. One scratch run of band 7 at the top code (tt, schematic) shows why 3.5 ns is enough: the amplitude is within 0.05% of its final value from 3.5 ns, and the 20-cycle frequency from 3.5 ns reads 0.25 MHz above the one from 5 ns, while the frequency still drifts by about 1 MHz between 5 and 13 ns. At tt the deck from 3.5 ns took 228 s of user CPU and moved band_high from 4.4921 to 4.4925 GHz, band_overlap from 103.87 to 103.99%, band_reach from 1.0076 to 1.0056 steps, kvco_ratio from 1.1312 to 1.1329 and push_bank from 0.903 to 0.822 MHz/V (push_bank is the difference of two runs 50 mV apart, about 0.04 MHz in 4 GHz, so it is the figure that the start of the count moves most).

## Amplitude deck

The deck finds its own trim code, lock band and band 15 frequency, because benches share no results. It repeats the trim estimate (two runs), walks from band 7 toward 4.0 GHz until the frequency crosses it (three runs at each corner), and runs band 15 at 0.5 V for 9 ns to set the step of the top-code runs. These runs use a step of 1/52 of a 4.8 GHz period. Then come the top-code run (30 ns) and the two trip runs (20 ns) at nominal vreg and again at the rail, the lock band at trim_table (11 ns) and the stress run (16 ns). The step of the stress run on band 0 at 1.3 V comes from a 5.2 GHz bound.

The split was checked against the single deck at tt, ss and ff. Every tuning figure is the same to the last digit. The trim code, lock band and stress code are the same, the amplitudes and trips agree to within 0.1 mV and the stress voltages to within 1 mV.

## CPU

signoff sim, user CPU, schematic, two runs side by side on a machine shared with other simulations:

| Corner | vco | amplitude | Both | Single deck before the split |
|---|---|---|---|---|
| tt | 290 s | 102 s | 392 s | 344 s |
| ss | 257 s | 91 s | 348 s | 326 s |
| ff | 267 s | 91 s | 358 s | 359 s |

The two decks together take up to 50 s a corner more than the single deck, for the runs that the amplitude deck repeats. The band fault saves 54 to 92 s a corner, and the amplitude bench can run beside the tuning bench.

With the extracted core (CI run of the commit that drew the core) the deck takes 4.4 to 4.5
minutes a corner, from about 3.3 on the schematic. The two AC runs of the start-up margin add about
a second.

## Bank-rail pushing at the fast, hot, low crossing

The own row push_bank_fast_hot_low needs push_bank alone at ff, 125 C and 1.71 V. Taken from the
tuning deck it cost a whole tuning run, about 5 to 6 CPU-minutes with the extracted core (CI run of
693b362, machine shared). benches/vco_push.sp (bench push) takes the tuning deck's trim code in
the same two runs, finds the lock band by a binary search at 0.9 V (five runs), and makes the same
two pushing runs at one shared step.

| Run (signoff sim push, ff, 125 C, 1.71 V, extracted core) | push deck | tuning deck (CI run of 693b362) |
|---|---|---|
| trim code | 6 | 6 |
| lock band | 7 | 7 |
| lock band at 0.9 V | 3.99152 GHz | 3.99143 GHz |
| push_bank | 1.976 MHz/V | 1.991 MHz/V |
| CPU | 50 s | the whole tuning run |

The push deck's step is 1/52 of a period 6% above the lock band's frequency, where the tuning deck
takes 4% above the band below's; that moved the lock band's frequency by 0.09 MHz and push_bank
by 0.016 MHz/V.
