# PFD pulse of the later input

The charge per cycle rose about 3.5 times faster with the phase offset than Icp alone explains, for offsets within about 30 ps of zero. The pulse of the later input was 8 to 15 ps shorter than that of the earlier one. Its y node keeper was still turning on when the reset came, while the earlier side's keeper was fully on and slowed the release of y.

We made the y keepers weak with a long series device whose gate is tied off, so the keeper no longer loads the output, and gave the y pull-up 2 um. The charge now follows the offset at about 95 uA at tt, close to Icp.
