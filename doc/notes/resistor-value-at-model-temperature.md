# Resistor values read at the model's own temperature

Seen in the model bench at ss_hot (125 C), extracted core. The model's bandwidth was 4.7 %
above the transistors' and its midband Zt 0.5 dB low, while at tt both agreed within 0.2 %.

## Cause

ngspice reports a resistor's `resistance` at the temperature of its model card (30 C for
the `res_high_po` body), not at the circuit temperature. The body's tc1 of 5.1e-4 and tc2 of
1.2e-6 raise Rf by about 6 % at 125 C, which the model left out.

## Fix

The model bench reads the bias resistor's dc drop and current, which gives the body's
temperature factor, and applies it to every `res_high_po` body (the heads have no
temperature coefficient). The bandwidth error is now 0.11 % or less at every corner.
`tests/test_model.py` holds the factor to a known answer and fails on a resistor with no
current or a factor out of range.
