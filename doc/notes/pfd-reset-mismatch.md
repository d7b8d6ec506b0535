# PFD reset pull-down and mismatch

With mismatch on, the pump bench gave a static phase error of up to 43 ps at tt (10 samples, 3 control voltages), against 6 to 10 ps without mismatch. Switching mismatch off block by block, and then device group by device group inside the PFD, put nearly all of the spread on the reset pull-down of the x nodes (xua3, xda3). We had made them 0.5 um wide to lengthen the reset pulse, so each x node fell slowly and the moment each side released depended on a 12 mV sigma threshold.

We made both pull-downs 2 um wide and moved the delay into the shared reset line (a nor and two inverters), where it moves up and dn alike. The worst sample at tt fell to 22 ps.

Mismatch can be switched off per device in a scratch copy by adding mult=1e8 to the kit instance, because the kit's models use mult only in the mismatch term.
