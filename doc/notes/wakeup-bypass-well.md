# Filter bypass too weak at ss_cold with its well on vdd

Seen on the schematic at ss_cold, waking from settled power-down (`wakeup` deck, 2026-12-25).
`vref` reached only 0.94 V by `ready` and settled to 5 mV 2.5 us after `en` rose.

## Cause

The bypass (PMOS, w=10 um) sees about 1 V on its terminals and 0 V on its gate. With its well on
`vdd`, 0.6 V of body effect leaves it at 191 kohm per um of width and 0.5 uA per um in
saturation at ss_cold, so it charged the 2 pF at about 1.5 uA.

## Fix

The bypass and its dummy sit in a well of their own tied to `vraw`. Without the body effect the
same device gives 42 kohm per um and 2.6 uA per um at ss_cold, so `vref` is settled well before
`ready` and the wake-up from settled power-down takes 1.05 us at ss_cold.
