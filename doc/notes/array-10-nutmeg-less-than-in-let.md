# array-10: '<' in a `let` is a file redirection in ngspice's control language

**What failed.** holdnm took the curves after a settling time with
`let i0 = mean(time < 200n)*nt`. ngspice read `< 200n)*nt` as input redirection ("No such file
or directory"), left i0 undefined, and every later vector built on it failed; the figure line
`print vgnd_mv` still ran, because an `if` whose vector is undefined is skipped, and the check
that should have stopped the print was one such `if`.

**Cause.** In a control-language command line, `<` and `>` redirect input and output, also
inside `let`. (`if` and `while` conditions are not affected.) readnm's mask
`(wb >= wa[0]) & (wb <= wa[na-1])` had worked only by luck of the spacing.

**Fix.** Comparisons inside `let` use `lt`, `gt`, `le`, `ge`. The final print of each bench is
gated by `okp = ok*(abs(figure) lt 1e4)*(npts ge 200)`: a figure left undefined by any error makes
okp undefined and the gate false, so nothing is printed (tried on purpose in a scratch copy with
the margin set to an undefined vector: no figure).
