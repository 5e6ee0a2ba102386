# Bias current of the extracted leaf differs at the slow and fast corners

Seen in the block start-up bench, on the schematic and on the extracted `tia_bias`. The bias
current at the end of the run agrees at tt and moves by 2 to 3 % at the other corners.

| Corner | Schematic (uA) | Extracted (uA) | Change |
|---|---|---|---|
| tt | 10.163 | 10.163 | 0.0 % |
| ss_cold | 7.100 | 6.870 | -3.2 % |
| ss_hot | 10.442 | 10.219 | -2.1 % |
| ff_cold | 10.423 | 10.751 | +3.1 % |
| ff_hot | 15.273 | 15.593 | +2.1 % |

## Cause

The schematic writes `xmk` as one instance with w=16 and nf=8, while Magic extracts eight
separate 2 um devices. With `xmk` written as eight w=2 instances and the same junction areas,
the schematic reads exactly the extracted figure (6.8697 uA at ss_cold), so the difference lies
in how the kit's models treat one instance with nf=8 at the ss and ff corners. The mechanism
inside the model files was not traced further.

## Fix

None in the block. The extracted netlist is what the rows are signed off on, and the start-up row
holds on it at every corner. Every current in the IP copies this bias, so rows run on four
extracted leaves will see these shifts against the schematic runs, and any other instance written
with nf may show the same.
