# Charge pump: sources turned on at the release of preset

With the real filter, vctrl fell after the release of preset although the reference led by
700 ps. The up pulses delivered almost no charge while each dn pulse took its full share.

## Cause

The enable logic switched the pump sources off whenever preset was high. Their gates (about 6 pF
each, 16 devices of 14 x 2.8 um and 8 x 4 um) are charged from 10 uA bias masters through minimum
pass gates, so they took about 0.5 us to come back after preset fell. The pump bench holds preset
low and en high, so it never saw the turn-on.

## Fix

The sources now run whenever en is high. While preset is high their pulses go into vctrl, which
the dump buffer holds at 0.9 V through the preset switch. en must be high at least 1 us before preset
falls, so the sequencer must raise the pump's en at START, not at SETTLE as the plan had it.

With the sources running under preset, a long up pulse (the reference running while the dividers
are held in reset, or a large frequency error during the band search) pushed its whole current
through the preset switch, which dropped 0.36 V, so vctrl sat at 1.27 V instead of 0.9 V. The
switch was widened from 2 to 16 um, which holds vctrl within 40 mV of 0.9 V with up stuck high
(pump alone, tt), and kicks vctrl by 28 mV at the release.

In the first sign-off run after the change the worst static phase error was 40.4 ps (ss, vctrl
1.3 V, mismatch sample 4), against 24.9 ps in the pump bench's runs before it. The preset switch
is not the cause: with it at 2 um or removed, the same sample gives 40.46 ps. The error comes from
the mismatch of the steering switches and the dump buffer (see the note on the static offset
against the 1.8 V rail). The row held with 9.6 ps to spare, and with the dump buffer's
larger first stage the worst is 32.1 ps (same sample and point).
