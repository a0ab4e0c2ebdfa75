# Case statement on a string took the first branch in Icarus

## What failed

After the `manual` and `auto` lines were added to the signs files, three cases of `tests/cases/filter_tb.sv` failed. The main case stayed held after its `free` line, the hold case stayed held after its first `free` line, and the restart case stayed in acquisition after its `manual` line.

## Cause

The bench chose the CTRL bit with `case (token)` on a `string`. Icarus Verilog 13 compiles a case on a string as a comparison of zero-width vectors, so every token matched the first item (`"hold"`), and `vvp` printed `%cmp/u operand width mismatch` on a small test.

## Fix

The bench compares the token with `==` in an `if` chain, which Icarus handles. A bench must not use `case` on a `string` in Icarus.
