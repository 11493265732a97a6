# Startup bench read no common modes

## 1 Failure

The first run of the startup bench at tt printed only two of its twelve figures. ngspice reported
`case.v1p: no such variable`, so every measure on an inner node of the three copies failed.

## 2 Cause

The control loop built node names as `v(x$case.v1p)`. ngspice reads a variable name up to the next
character that cannot belong to it, and a dot can, so it looked for a variable called `case.v1p`.

## 3 Fix

The names are written `v(x{$case}.v1p)`, which ends the variable name at the brace. A failed measure now
leaves its figure unprinted, and signoff then reports the row as not measured, so the same slip cannot
pass silently.
