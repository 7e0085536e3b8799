# array-07: a check on a vector of another plot was not evaluated

**What failed.** readnm's check that each forced node followed its source read
`if ({$pa}.qerr > 0.002) | ...` after the second sweep. Run by hand it passed silently; under
signoff the log held "vector {dc1}.qerr is not available", which signoff counts as an ngspice
error, so the run was void.

**Cause.** ngspice checks the vectors of an `if` or `while` condition before it substitutes the
`{$pa}` variable, so a condition on another plot's vector is not evaluated at all: the check
could never fire.

**Fix.** Every vector that a condition uses is first copied into the current plot with `let`
(`let qerr_a = {$pa}.qerr`), and each check of both benches was made to fire on purpose once (a
threshold changed in a scratch copy): each printed its error and no figure.
