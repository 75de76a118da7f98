# Fit file not read by the model under Icarus

## What failed

The first model read its fit file into a `string` inside an automatic task and picked each entry
with `case (name)`. Icarus 13 compiled it, but at run time every comparison failed with
`%cmp/u operand width mismatch` and the file descriptor was reported invalid, so no entry was
taken. Passing the gain curves to a function as unpacked arrays did not compile at all
("Subroutine ports with unpacked dimensions are not yet supported").

## Fix

The loader is a static task, and the entry name is read with `%s` into a 320-bit packed vector,
which `case` compares with the string literals as it should. The curves live in module-level
arrays indexed by integrator, and the gain function takes the integrator's index. The model's
tests load an ideal fit file and must reproduce the ideal loop bit for bit, and a fit file with a
missing, unknown or garbled entry must stop the run.
