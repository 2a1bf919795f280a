# Comparisons in a control block

## Cause

In a `.control` block, `let x = a > b` is read as an output redirect. The first run of the stand-in deck at tt stopped with "ambiguous output redirect" and printed no figures.

## Fix

Write comparisons in control blocks as `gt`, `lt`, `ge` and `le`. Behavioural sources outside the control block keep `>` and `<`.
