# Fault build stopped by a shared PCell file

## 1 Failure

A clean-clone run of `.ci/run` (commit d5a519e, 2026-12-25) ended SIGNOFF FAIL in the faults check of
`signoff/phalf.toml`. The copy of the damping fault stopped while drawing integrator 2:
`FileNotFoundError: [Errno 2] No such file or directory: '/tmp/rfnmos_code_pre.py'` in the kit's PCell
library, followed by a missing PCell in layout/capacitor_array.py. Every row of the run had passed, and
the same commit's layout had drawn without error before the faults started.

## 2 Cause

When KLayout starts, the kit's PCell library writes each preprocessed PCell module to the temporary
folder under a fixed name (`rfnmos_code_pre.py` and the like), loads it and deletes it. The faults check
builds several copies at once, each running `make layout`, so two KLayout runs wrote, loaded and deleted
the same file, and one lost it. Which fault is hit depends on timing, so the run before had passed.

## 3 Fix

The Makefile gives each KLayout run a temporary folder of its own under build/tmp/, named after the
drawn block, through TMPDIR. A fault copy builds in its own tree, so no two runs share a folder. The
clean-clone runs since then passed their faults checks.
