# Unsequenced wake-up gave no figure at ss_hot

Seen in the planted fault "wake-up unsequenced" (`signoff run signoff/tia.toml`, four extracted
leaves, 2026-12-25). Four corners read excursions far over 50 mV, but at ss_hot the run gave no
figure, so the sign-off did not count the fault as caught.

## Cause

With the bypass open from the moment `en` rose, `vref` settled through its filter alone, and
at ss_hot `out` was still 7 mV from its level 4 us after `en` rose. The light pulse came 5 us
after `en`, so `out` left the 5 mV band within the last microsecond before it, which the
measurement rightly reads as never settled.

## Fix

The light pulse comes 6 us after `en` rises. The faulted output is within 2 mV by 5 us at
ss_hot, so every corner gives its excursion, and a sound wake-up still ends near 1.3 us.
