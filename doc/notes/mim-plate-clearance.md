# Metal3 too close to a MIM bottom plate

Seen in the first DRC of the assembled core: KLayout's capm.2b_a (1 error) and Magic's capm.11
(16 errors) at the upper head of Rf, next to Cc2.

## Cause

The via stack that takes `cout` from Rf's upper head to metal4 carries metal3. It sat 0.5 um from
Cc2's bottom plate, and metal3 of another net must stay 1.2 um (KLayout) or 1.34 um (Magic) from
a MIM's bottom plate.

## Fix

The MIM column starts 1.4 um right of Rf's implant outline. The core grew by 1.1 um in width.
