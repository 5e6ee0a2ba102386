# signoff refuses a parameter used at the end of an expression

Seen when the `wakeup` bench was first run with `--at tlow=200n`. signoff stopped with "the
deck of bench wakeup never uses {tlow}, which this row or its corners set", although the deck
used it in `.param trise={tfall + tedge + tlow}`.

## Cause

signoff's check that a deck uses each parameter a row sets did not see `tlow` as the last term
of a brace expression. It accepted `thigh`, which stood elsewhere in its expressions. This was
seen on this machine only and was not traced inside signoff, which the project does not edit.

## Fix

The expression was reordered to `{tlow + tfall + tedge}`, which gives the same value and which
the check accepts. Every row of the `wakeup` bench now runs with the parameters it sets.
